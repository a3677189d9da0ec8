# ---------------------------------------------------------------------------
# transfer.py -- model transfer of codes 0 to 7 across storage voltage
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import sys

import numpy as np

from benches import characterise, measure, sim, trim
from records import characterise_all
from benches.model import model_trim, same_conditions
from model import charge

STORE_POINTS = (3.5, 4.0, 4.5)
STORE_GRID = (3.5, 3.75, 4.0, 4.25, 4.5)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parallel", type=int, default=3, help="pair runs at once")
    args = parser.parse_args(argv)
    try:
        corner = sim.corner_conditions()
        points = {f"store{v:g}": sim.Conditions(corner.vdd, v, corner.temp) for v in STORE_POINTS}
        conditions = dict(points)
        if not any(same_conditions(value, trim.PRODUCTION) for value in points.values()):
            conditions["production"] = trim.PRODUCTION
        blocks = characterise_all(conditions, args.parallel)
        production = blocks.get("production") or next(
            blocks[tag] for tag, value in points.items() if same_conditions(value, trim.PRODUCTION))
        code, _ = model_trim(production)
        merged = charge.merge([blocks[tag] for tag in points])
        print(f"trim_code = {code}")

        # Transfer at each storage voltage, codes 0 to 7
        print("storage V  code  cathodic nC  anodic nC")
        for v_store in sorted(set(STORE_GRID) | {corner.vstore}):
            at_store = dataclasses.replace(merged, pump_volt=v_store)
            charges = []
            for steps in range(8):
                cathodic, anodic = charge.pair_charges(at_store, steps, code, v_store)
                charges.append((cathodic.charge * 1e9, anodic.charge * 1e9))
                print(f"{v_store:9.2f}  {steps:4d}  {charges[-1][0]:11.4f}  {charges[-1][1]:9.4f}")
            codes = np.arange(1, 8)
            for phase, name in ((0, "cathodic"), (1, "anodic")):
                values = np.array([charges[c][phase] for c in codes])
                step = (values[-1] - values[0]) / 6
                inl = np.max(np.abs(values - (values[0] + (codes - 1) * step))) / step
                label = f"{v_store:g}".replace(".", "p")
                print(f"store{label}_{name}_c7_nc = {values[-1]:.4f}")
                print(f"store{label}_{name}_inl_steps = {inl:.4f}")
            print(f"store{f'{v_store:g}'.replace('.', 'p')}_balance_nc = "
                  f"{abs(charges[7][0] - charges[7][1]):.4f}")
    except (sim.SimulationError, measure.MeasureError, characterise.CharacteriseError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        print(sim.cpu_summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
