# ---------------------------------------------------------------------------
# temperature.py -- production trim held from 0 C to 70 C on the model
# ---------------------------------------------------------------------------

import argparse
import sys

from benches import characterise, measure, sim, trim
from records import characterise_all
from benches.model import model_pair_nc, model_trim
from benches.model_mc import worst_error_pct

TEMPERATURES = (0.0, 35.0, 70.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parallel", type=int, default=3, help="pair runs at once")
    args = parser.parse_args(argv)
    try:
        production = trim.PRODUCTION
        conditions = {"production": production}
        for temp in TEMPERATURES:
            conditions[f"temp{temp:g}"] = sim.Conditions(production.vdd, production.vstore, temp)
        blocks = characterise_all(conditions, args.parallel)
        code, _ = model_trim(blocks["production"])
        print(f"trim_code = {code}")
        for tag in ["production"] + [f"temp{temp:g}" for temp in TEMPERATURES]:
            value = conditions[tag]
            cathodic, anodic = model_pair_nc(blocks[tag], code, value)
            error = worst_error_pct([cathodic, anodic])
            print(f"{value.temp:g} C: cathodic {cathodic:.4f} nC, anodic {anodic:.4f} nC, "
                  f"ratio {blocks[tag].ratio[0]:.1f}, "
                  f"C(16) {blocks[tag].capacitance(16) * 1e15:.2f} fF")
            if tag != "production":
                print(f"error_{value.temp:g}c_pct = {error:.3f}")
    except (sim.SimulationError, measure.MeasureError, characterise.CharacteriseError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        print(sim.cpu_summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
