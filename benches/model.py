# ---------------------------------------------------------------------------
# model.py -- error model against the transistors at one corner
# ---------------------------------------------------------------------------

import argparse
import sys

from benches import characterise, measure, sim, trim
from model import charge

CODE = trim.TRIM_CODE


def same_conditions(first, second):
    return (abs(first.vdd - second.vdd) < 1e-9 and abs(first.vstore - second.vstore) < 1e-9
            and abs(first.temp - second.temp) < 1e-9)


def model_trim(blocks, conditions=trim.PRODUCTION):
    """Production search on the model: code-7 cathodic charge at the production conditions."""
    def cathodic_nc(code):
        return charge.phase_charge(blocks, CODE, code, conditions.vstore).charge * 1e9
    return trim.search_trim(cathodic_nc)


def model_pair_nc(blocks, code, conditions, steps=CODE):
    return [phase.charge * 1e9 for phase in
            charge.pair_charges(blocks, steps, code, conditions.vstore)]


def characterise_corner(corner):
    """Blocks at the corner and at the production conditions, run side by side."""
    jobs = characterise.jobs(corner, "corner")
    separate = not same_conditions(corner, trim.PRODUCTION)
    if separate:
        jobs |= characterise.jobs(trim.PRODUCTION, "production")
    results = sim.run_pairs(jobs)

    def blocks(tag, conditions):
        phases = {(code, code_trim): characterise.run_phase(waves, conditions)
                  for (key_tag, code, code_trim), (_, waves) in results.items()
                  if key_tag == tag}
        return characterise.blocks_from_phases(phases, conditions), phases

    at_corner = blocks("corner", corner)
    at_production = blocks("production", trim.PRODUCTION) if separate else at_corner
    return at_corner, at_production


def print_blocks(label, blocks):
    print(f"{label}: I {blocks.currents[0] * 1e9:.1f} nA, N {blocks.ratio[0]:.1f}, "
          f"C {blocks.node_fixed * 1e15:.2f} fF + {blocks.node_unit * 1e15:.3f} fF/code, "
          f"trip {blocks.threshold[0] * 1e3:.2f} mV + {blocks.delay[0] * 1e6:.3f} us x ramp, "
          f"start {blocks.start_level[0] * 1e3:.3f} mV, "
          f"pulse {blocks.pulse_delay[0] * 1e6:.3f} us, "
          f"dead {blocks.dead[0] * 1e6:.3f} us, wake {blocks.wake[0] * 1e6:.3f} us, "
          f"stop {blocks.stop[0] * 1e6:.3f} us")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-noise", action="store_true", help="skip the block .noise runs")
    args = parser.parse_args(argv)
    try:
        corner = sim.corner_conditions()
        (blocks, _), (production, _) = characterise_corner(corner)
        print_blocks("corner", blocks)
        if production is not blocks:
            print_blocks("production", production)

        code, measured = model_trim(production)
        searched = ", ".join(f"{c} {q:.4f}" for c, q in sorted(measured.items()))
        print(f"model trim search: {searched}")

        pair, _ = sim.run_pair(CODE, code, corner, name=f"pair_c{CODE}_t{code}")
        if len(pair.phases) != 2 or any(phase.steps != CODE for phase in pair.phases):
            raise measure.MeasureError(f"code-{CODE} pair gave "
                                       f"{[phase.steps for phase in pair.phases]} steps")
        transistor = [phase.charge_nc for phase in pair.phases]
        modelled = model_pair_nc(blocks, code, corner)
        errors = [100 * (m - t) / t for m, t in zip(modelled, transistor)]

        print(f"trim_code = {code}")
        print(f"model_cathodic_nc = {modelled[0]:.4f}")
        print(f"model_anodic_nc = {modelled[1]:.4f}")
        print(f"transistor_cathodic_nc = {transistor[0]:.4f}")
        print(f"transistor_anodic_nc = {transistor[1]:.4f}")
        print(f"agreement_pct = {max(abs(error) for error in errors):.3f}")

        if not args.no_noise:
            sigma = characterise.noise_estimate(corner)
            step_nc = charge.charge_sigma(blocks, sigma, 1, code, blocks.currents[0]) * 1e9
            print("noise, estimates from .noise runs of the comparator and the reset switch:")
            print(f"noise_reset_uv = {sigma.reset_volt * 1e6:.2f}")
            print(f"noise_comparator_uv = {sigma.comparator_volt * 1e6:.2f}")
            print(f"noise_step_pc = {step_nc * 1e3:.3f}")
            print(f"noise_phase_pc = {step_nc * CODE ** 0.5 * 1e3:.3f}")
    except (sim.SimulationError, measure.MeasureError, characterise.CharacteriseError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        print(sim.cpu_summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
