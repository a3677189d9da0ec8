# ---------------------------------------------------------------------------
# first_pair.py -- first code-7 pair after both supplies rise
# ---------------------------------------------------------------------------

import argparse
import sys

from benches import measure, sim, trim, wakeup

CODE = 7
RAMP_US = 5.0
RSTN_AFTER_US = 2.0
VDD_READY = 1.45

# START in the first REST cycle after RST_N. The internal reset is released
# on the second rising CLK edge after RST_N, and REST begins on the third.
AT_ONCE_US = 23.0

# Least wait from VDD at 1.45 V to the first START, as the datasheet gives it
WAIT_US = 250.0

# The first phase after a fast ramp settles for up to about 20 us, so the
# final value is taken later than in the wake-up bench, still before the
# phase's first STEP
FINAL_FROM_US = 40.0
FINAL_TO_US = 50.0


def ready_us(vdd, ramp_us=RAMP_US, level=VDD_READY):
    """Time at which a linear ramp from 0 to vdd passes level."""
    return ramp_us * min(level / vdd, 1.0)


def timing(vdd, at_once=False, wait_us=WAIT_US):
    """RST_N released after the ramp, START at once or after the wait."""
    start = RAMP_US + AT_ONCE_US if at_once else ready_us(vdd) + wait_us
    return sim.Timing(rstn_us=RAMP_US + RSTN_AFTER_US, start_us=start, ramp_us=RAMP_US)


def first_step(time, v_step, phase, vdd):
    """Time of the first STEP of the phase."""
    edges = measure.crossings(time, v_step, vdd / 2)
    edges = edges[(edges >= phase.start) & (edges <= phase.end)]
    if edges.size == 0:
        raise measure.MeasureError("the phase has no STEP")
    return float(edges[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--at-once", action="store_true",
                        help="START in the first REST cycle after RST_N")
    parser.add_argument("--wait-us", type=float, default=WAIT_US,
                        help="wait from VDD at 1.45 V to START")
    args = parser.parse_args(argv)

    try:
        conditions = sim.corner_conditions()
        code = trim.listed_trim()
        when = timing(conditions.vdd, args.at_once, args.wait_us)
        probes = {label: sim.core_net(path) for label, path in wakeup.NETS.items()}
        pair, waves = sim.run_pair(CODE, code, conditions, name="first_pair",
                                   probes=list(probes.values()), timing=when)
        if len(pair.phases) != 2:
            raise measure.MeasureError(f"code-7 pair gave {len(pair.phases)} phases")
        cathodic, anodic = pair.phases
        print(f"supplies up at {RAMP_US:g} us, RST_N at {when.rstn_us:g} us, "
              f"START at {when.start_us:g} us, {when.start_us - ready_us(conditions.vdd):.3f} us "
              f"after VDD reached {VDD_READY:g} V, trim {code}")

        # First phase from the power-up state
        time = waves["time"]
        final_from, final_to = FINAL_FROM_US * 1e-6, FINAL_TO_US * 1e-6
        step = first_step(time, waves["v(xdut.step)"], cathodic, conditions.vdd)
        if step < cathodic.start + final_to:
            raise measure.MeasureError(f"first STEP {(step - cathodic.start) * 1e6:.1f} us "
                                       "into the phase, inside the final-value window")
        tolerance = wakeup.gate_tolerance(conditions.temp)
        gate = waves[probes[wakeup.GATE]]
        held, error = wakeup.start_state(time, gate, cathodic.start)
        print(f"gate held at {held:.5f} V before the first phase")
        print(f"start_error_mv = {error * 1e3:.3f}")
        worst = 0.0
        for label, probe in probes.items():
            seconds = wakeup.settle_time(time, waves[probe], cathodic.start, tolerance,
                                         final_from, final_to)
            print(f"first phase: {label} settled after {seconds * 1e6:.3f} us")
            worst = max(worst, seconds)
        print(f"wakeup_us = {worst * 1e6:.3f}")

        # Charge of both phases
        for name, phase in (("cathodic", cathodic), ("anodic", anodic)):
            print(f"{name}: {phase.steps} steps, {phase.charge_nc:.4f} nC, "
                  f"{(phase.end - phase.start) * 1e6:.1f} us enabled")
        print(f"balance_nc = {measure.balance_nc({CODE: pair}):.4f}")
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        print(sim.cpu_summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
