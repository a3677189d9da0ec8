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
GATE = "mirror stage-2 gate"
FRACTION = 0.02
FINAL_FROM_US = 20.0
FINAL_TO_US = 30.0
HELD_BEFORE_US = 0.1
BOLTZMANN_OVER_Q = 8.617333e-5

# The run ends once the anodic final-value window is over. START at 10 us
# and the logic put the cathodic phase at about 40 us; one step at the
# slowest legal rate, HOLD and interphase (10 cycles) and the flag's two
# synchronizer cycles follow, then the anodic window and some margin.
CYCLE_US = 1e6 / sim.CLOCK_HZ
STOP_US = 40.0 + sim.STEP_US_MAX + 12 * CYCLE_US + FINAL_TO_US + 10.0


def gate_tolerance(temp_c, fraction=FRACTION):
    """Gate step that moves a subthreshold current by fraction, with n = 1.

    The slope factor n is above 1 in the kit's devices, so n = 1 is the
    strictest reading of the 2% definition.
    """
    return BOLTZMANN_OVER_Q * (temp_c + 273.15) * float(np.log(1 + fraction))


def final_value(time, signal, start, final_from=FINAL_FROM_US * 1e-6,
                final_to=FINAL_TO_US * 1e-6):
    """Mean of signal over [start + final_from, start + final_to]."""
    time, signal = measure._check(time, signal)
    if start + final_to > time[-1]:
        raise measure.MeasureError("the run ends before the final-value window")
    return measure.integrate(time, signal, start + final_from, start + final_to) \
        / (final_to - final_from)


def settle_time(time, signal, start, tolerance,
                final_from=FINAL_FROM_US * 1e-6, final_to=FINAL_TO_US * 1e-6):
    """Seconds from start until signal stays within tolerance (volts) of its final value.

    The final value is the mean over [start + final_from, start + final_to],
    which must come before the first reset of the monitor node.
    """
    time, signal = measure._check(time, signal)
    final = final_value(time, signal, start, final_from, final_to)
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


def start_state(time, signal, start, before=HELD_BEFORE_US * 1e-6):
    """Held level just before start and its error against the final value, volts."""
    time, signal = measure._check(time, signal)
    if not time[0] <= start - before:
        raise measure.MeasureError("the run starts after the held level")
    held = float(np.interp(start - before, time, signal))
    return held, held - final_value(time, signal, start)


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        conditions = sim.corner_conditions()
        probes = {label: sim.core_net(path) for label, path in NETS.items()}
        pair, waves = sim.run_pair(1, 16, conditions, name="wakeup_pair",
                                   probes=list(probes.values()), until="end",
                                   stop_us=STOP_US)
        if len(pair.phases) != 2:
            raise measure.MeasureError(f"code-1 pair gave {len(pair.phases)} phases")

        tolerance = gate_tolerance(conditions.temp)
        print(f"tolerance {tolerance * 1e3:.3f} mV at {conditions.temp:g} C")
        worst = 0.0
        held = {}
        for phase, state in zip(pair.phases, ("rest", "interphase")):
            level, error = start_state(waves["time"], waves[probes[GATE]], phase.start)
            held[state] = level
            print(f"from {state}: gate held at {level:.5f} V")
            print(f"start_error_{state}_mv = {error * 1e3:.3f}")
            for label, probe in probes.items():
                seconds = settle_time(waves["time"], waves[probe], phase.start, tolerance)
                print(f"from {state}: {label} settled after {seconds * 1e6:.3f} us")
                worst = max(worst, seconds)
        print(f"held_difference_mv = {(held['interphase'] - held['rest']) * 1e3:.3f}")
        print(f"wakeup_us = {worst * 1e6:.3f}")
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        print(sim.cpu_summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
