# ---------------------------------------------------------------------------
# wakeup.py -- monitor wake-up from rest and from interphase
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from benches import measure, sim

NETS = {
    "mirror stage-2 gate": "xmirror.gate",
    "comparator bias": "xcomp.pb",
}
FRACTION = 0.02
FINAL_FROM_US = 20.0
FINAL_TO_US = 30.0
BOLTZMANN_OVER_Q = 8.617333e-5


def gate_tolerance(temp_c, fraction=FRACTION):
    """Gate step that moves a subthreshold current by fraction, with n = 1.

    The slope factor n is above 1 in the kit's devices, so n = 1 is the
    strictest reading of the 2% definition.
    """
    return BOLTZMANN_OVER_Q * (temp_c + 273.15) * float(np.log(1 + fraction))


def settle_time(time, signal, start, tolerance,
                final_from=FINAL_FROM_US * 1e-6, final_to=FINAL_TO_US * 1e-6):
    """Seconds from start until signal stays within tolerance (volts) of its final value.

    The final value is the mean over [start + final_from, start + final_to],
    which must come before the first reset of the monitor node.
    """
    time, signal = measure._check(time, signal)
    if start + final_to > time[-1]:
        raise measure.MeasureError("the run ends before the final-value window")
    final = measure.integrate(time, signal, start + final_from, start + final_to) \
        / (final_to - final_from)
    if not tolerance > 0:
        raise measure.MeasureError(f"tolerance of {tolerance} V")

    inside = (time >= start) & (time <= start + final_from)
    outside = np.abs(signal - final) > tolerance
    late = np.nonzero(inside & outside)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    if last + 1 >= time.size or time[last + 1] > start + final_from:
        raise measure.MeasureError("signal is not settled by the final-value window")
    return float(time[last + 1] - start)


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        conditions = sim.corner_conditions()
        probes = {label: sim.core_net(path) for label, path in NETS.items()}
        pair, waves = sim.run_pair(1, 16, conditions, name="wakeup_pair",
                                   probes=list(probes.values()))
        if len(pair.phases) != 2:
            raise measure.MeasureError(f"code-1 pair gave {len(pair.phases)} phases")

        tolerance = gate_tolerance(conditions.temp)
        print(f"tolerance {tolerance * 1e3:.3f} mV at {conditions.temp:g} C")
        worst = 0.0
        for phase, state in zip(pair.phases, ("rest", "interphase")):
            for label, probe in probes.items():
                seconds = settle_time(waves["time"], waves[probe], phase.start, tolerance)
                print(f"from {state}: {label} settled after {seconds * 1e6:.3f} us")
                worst = max(worst, seconds)
        print(f"wakeup_us = {worst * 1e6:.3f}")
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        print(sim.cpu_summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
