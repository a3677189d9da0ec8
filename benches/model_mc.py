# ---------------------------------------------------------------------------
# model_mc.py -- production trim on the model for one mismatch sample
# ---------------------------------------------------------------------------

import argparse
import os
import sys

from benches import characterise, measure, sim, trim
from benches.model import model_pair_nc, model_trim, same_conditions
from model import charge

TARGET_NC = trim.TARGET_NC
HELD_TEMPERATURES = (0.0, 70.0)


def require_sample_netlist():
    """A seeded run must simulate the sample's own header and netlist."""
    if "SIGNOFF_SEED" in os.environ:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(name)]
        if missing:
            raise sim.SimulationError(f"SIGNOFF_SEED is set without {' and '.join(missing)}; "
                                      f"a sample is only defined by signoff's header and netlist")


def worst_error_pct(charges_nc, target=TARGET_NC):
    errors = [100 * (value - target) / target for value in charges_nc]
    return max(errors, key=abs)


def offset_mv(blocks):
    return (blocks.threshold[0] - characterise.VREF) * 1e3


def identity_line(blocks):
    seed = os.environ.get("SIGNOFF_SEED", "none")
    return f"sample seed {seed}: ratio {blocks.ratio[0]:.2f}, offset_mv {offset_mv(blocks):.3f}"


def sample_identity(conditions=trim.PRODUCTION, tag="identity"):
    """In-situ ratio and offset of the simulated chip, printed as model_mc prints them.

    For a transistor bench that reruns one sample: the same pair runs at the
    production conditions, so the line matches that of model_mc's sample.
    """
    require_sample_netlist()
    blocks, _ = characterise.characterise(conditions, tag=tag)
    line = identity_line(blocks)
    print(line)
    return blocks.ratio[0], offset_mv(blocks), line


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--production-only", action="store_true",
                        help="characterise at the production conditions only")
    parser.add_argument("--temperatures", action="store_true",
                        help="also hold the trim at 0 C and 70 C, in situ")
    args = parser.parse_args(argv)
    try:
        require_sample_netlist()
        corner = sim.corner_conditions()
        production = trim.PRODUCTION
        conditions = {"production": production}
        if not args.production_only and not same_conditions(corner, production):
            conditions["corner"] = corner
        if args.temperatures:
            for temp in HELD_TEMPERATURES:
                conditions[f"temp{temp:g}"] = sim.Conditions(production.vdd, production.vstore,
                                                             temp)
        jobs = {}
        for tag, value in conditions.items():
            jobs |= characterise.jobs(value, tag)
        results = sim.run_pairs(jobs)

        blocks = {}
        for tag, value in conditions.items():
            phases = {(code, code_trim): characterise.run_phase(waves, value)
                      for (key, code, code_trim), (_, waves) in results.items() if key == tag}
            blocks[tag] = characterise.blocks_from_phases(phases, value)
        blocks.setdefault("corner", blocks["production"])

        code, measured = model_trim(blocks["production"])
        untrimmed = charge.phase_charge(blocks["production"], trim.TRIM_CODE, trim.MID_CODE,
                                        production.vstore).charge * 1e9
        at_production = model_pair_nc(blocks["production"], code, production)

        print(identity_line(blocks["production"]))
        print(f"trim_code = {code}")
        print(f"trim_margin_codes = {min(code, (1 << trim.TRIM_BITS) - 1 - code)}")
        print(f"untrimmed_nc = {untrimmed:.4f}")
        print(f"ratio = {blocks['production'].ratio[0]:.2f}")
        print(f"offset_mv = {offset_mv(blocks['production']):.3f}")
        print(f"production_error_pct = {worst_error_pct(at_production):.3f}")
        if not args.production_only or same_conditions(corner, production):
            held = model_pair_nc(blocks["corner"], code, corner)
            print(f"error_pct = {worst_error_pct(held):.3f}")
        for temp in HELD_TEMPERATURES if args.temperatures else ():
            tag = f"temp{temp:g}"
            held = model_pair_nc(blocks[tag], code, conditions[tag])
            print(f"error_{temp:g}c_pct = {worst_error_pct(held):.3f}")
    except (sim.SimulationError, measure.MeasureError, characterise.CharacteriseError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        print(sim.cpu_summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
