# ---------------------------------------------------------------------------
# codes.py -- stimulation pairs over codes, function, balance and INL
# ---------------------------------------------------------------------------

import argparse
import sys

from benches import measure, sim

MID_TRIM = 16


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", default="1,2,4,7", help="comma-separated codes")
    parser.add_argument("--trim", type=int, default=MID_TRIM)
    parser.add_argument("--balance", action="store_true", help="print balance and INL")
    args = parser.parse_args(argv)
    codes = [int(code) for code in args.codes.split(",")]

    try:
        conditions = sim.corner_conditions()
        # V_m is kept for the datasheet's pair plot
        probes = (sim.core_net("vm"),)
        results = sim.run_pairs({code: dict(code=code, trim=args.trim, conditions=conditions,
                                            probes=probes)
                                 for code in codes})
        pairs = {code: results[code][0] for code in codes}
        for code in codes:
            pair = pairs[code]
            for name, phase in zip(("cathodic", "anodic"), pair.phases):
                print(f"code {code} {name}: {phase.steps} steps, {phase.charge_nc:.4f} nC, "
                      f"{'E2 to E1' if phase.cathodic else 'E1 to E2'}, "
                      f"{(phase.end - phase.start) * 1e6:.1f} us enabled")
            if not pair.phases:
                print(f"code {code}: no phase")

        failures = measure.failed_codes(pairs)
        for code, reasons in failures.items():
            print(f"code {code} failed: {'; '.join(reasons)}")
        print(f"failed_codes = {len(failures)}")
        if 7 in pairs and len(pairs[7].phases) == 2:
            print(f"code7_cathodic_nc = {pairs[7].phases[0].charge_nc:.4f}")
            print(f"code7_anodic_nc = {pairs[7].phases[1].charge_nc:.4f}")
        if args.balance:
            print(f"balance_nc = {measure.balance_nc(pairs):.4f}")
            print(f"inl_steps = {measure.inl_steps(pairs):.4f}")
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        print(sim.cpu_summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
