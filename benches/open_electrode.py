# ---------------------------------------------------------------------------
# open_electrode.py -- step watchdog with no electrode current
# ---------------------------------------------------------------------------

import argparse
import sys

from benches import measure, sim

OPEN_OHM = 1e9
CODE = 7
# The watchdog ends the cathodic phase near 340 us; a wrong anodic phase
# would start 10 cycles (67 us) later, well inside the run.
STOP_US = 550.0


def watchdog_figures(time, v_p1, v_p2, v_fault, vdd):
    """FAULT at the end, length of the cathodic drive, count of anodic drives.

    P2 drives the cathodic phase and P1 the anodic one, both active high at
    the logic side.
    """
    cathodic = measure.high_windows(time, v_p2, vdd / 2)
    if not cathodic:
        raise measure.MeasureError("no cathodic phase started")
    if len(cathodic) > 1:
        raise measure.MeasureError(f"{len(cathodic)} cathodic phases, one expected")
    start, end = cathodic[0]
    anodic = measure.high_windows(time, v_p1, vdd / 2)
    fault = int(v_fault[-1] > vdd / 2)
    return fault, (end - start) * 1e6, len(anodic)


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        conditions = sim.corner_conditions()
        _, waves = sim.run_pair(CODE, 16, conditions, name="open_electrode", until="end",
                                probes=["v(xdut.p2)"], electrode_ohm=OPEN_OHM,
                                stop_us=STOP_US)
        fault, cathodic_us, anodic = watchdog_figures(
            waves["time"], waves["v(xdut.p1)"], waves["v(xdut.p2)"], waves["v(fault)"],
            conditions.vdd)
        print(f"electrode {OPEN_OHM:g} Ohm, code {CODE}, run of {STOP_US:g} us")
        print(f"fault = {fault}")
        print(f"cathodic_us = {cathodic_us:.2f}")
        print(f"anodic_phases = {anodic}")
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        print(sim.cpu_summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
