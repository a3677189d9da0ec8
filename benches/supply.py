# ---------------------------------------------------------------------------
# supply.py -- core current over a 50 Hz cycle at code 7
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import measure, sim

CYCLE_S = 20e-3
START_S = 10e-6
IDLE_SPAN_S = 400e-6


def pair_supply(time, current, busy, vdd):
    """Charge over the pair window and the idle current after it.

    current is the core supply current (positive into the macro).
    Returns (window seconds, window charge, idle amperes).
    """
    falls = measure.crossings(time, busy, vdd / 2, rising=False)
    if len(falls) != 1:
        raise measure.MeasureError(f"BUSY fell {len(falls)} times, once expected")
    end = falls[0] + 10e-6
    idle_start = time[-1] - IDLE_SPAN_S
    if idle_start < end:
        raise measure.MeasureError("the run leaves no idle span after the pair")
    charge = measure.integrate(time, current, START_S, end)
    idle = measure.integrate(time, current, idle_start, time[-1]) / IDLE_SPAN_S
    return end - START_S, charge, idle


def cycle_average(window_s, window_charge, idle_a, cycle_s=CYCLE_S):
    if not 0 < window_s < cycle_s:
        raise measure.MeasureError(f"pair window of {window_s * 1e3:.3f} ms")
    return (window_charge + idle_a * (cycle_s - window_s)) / cycle_s


def report_power_watts(text):
    """Total power from OpenSTA's report_power."""
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise measure.MeasureError("report_power has no Total line")
    return float(match.group(4))


def library_volts(text):
    match = re.search(r"nom_voltage\s*:\s*([0-9.]+)", text)
    if not match:
        raise measure.MeasureError("the library has no nom_voltage")
    return float(match.group(1))


def logic_current(folder):
    """Run synthesis, the activity run and OpenSTA in folder; amperes."""
    result = subprocess.run(["make", "-s", "logic-power", f"LOGIC={folder}"],
                            cwd=sim.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise sim.SimulationError(f"logic power failed: {result.stdout}{result.stderr}")
    watts = report_power_watts((Path(folder) / "power.rpt").read_text())
    library = subprocess.run(["make", "-s", "print-hd-lib"], cwd=sim.ROOT,
                             capture_output=True, text=True).stdout.strip()
    volts = library_volts(Path(library).read_text(errors="replace")[:200000])
    return watts, volts


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        conditions = sim.corner_conditions()
        pair, waves = sim.run_pair(7, 16, conditions, name="supply_pair", until="end")
        if len(pair.phases) != 2:
            raise measure.MeasureError(f"code-7 pair gave {len(pair.phases)} phases")
        # The bias input is fed from VDD inside the deck, as the mote's bias
        # source is, so the VDD current already holds it; it is read apart too.
        current = -waves["i(vvdd)"]
        window, charge, idle = pair_supply(waves["time"], current, waves["v(busy)"],
                                           conditions.vdd)
        total = cycle_average(window, charge, idle)
        bias_window, bias_charge, bias_idle = pair_supply(waves["time"], waves["i(vbias)"],
                                                          waves["v(busy)"], conditions.vdd)
        bias = cycle_average(bias_window, bias_charge, bias_idle)
        if bias <= 0:
            raise measure.MeasureError(f"bias input current of {bias * 1e9:.3f} nA")

        watts, volts = logic_current(sim.work_dir() / "logic")
        logic = watts / volts

        print(f"pair window {window * 1e6:.1f} us, {charge * 1e9:.4f} nC from VDD")
        print(f"analog_na = {(total - bias) * 1e9:.3f}")
        print(f"bias_na = {bias * 1e9:.3f}")
        print(f"idle_na = {idle * 1e9:.3f}")
        print(f"logic_nw = {watts * 1e9:.3f}")
        print(f"library_volts = {volts:.3f}")
        print(f"logic_na = {logic * 1e9:.3f}")
        print(f"core_na = {(total + logic) * 1e9:.3f}")
    except (sim.SimulationError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        print(sim.cpu_summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
