# ---------------------------------------------------------------------------
# worst_sample.py -- transistor rerun of the model's worst sample
# ---------------------------------------------------------------------------

"""Compare the transistor trim of one mismatch sample with model_mc's.

Reads model_mc's sample logs of a sign-off run, names the sample with the
largest error, and, given the trim bench's rerun of that sample, checks by
the printed ratio and offset that both ran the same chip.
"""

import argparse
import re
import sys
from pathlib import Path

IDENTITY = re.compile(r"^sample seed (\d+): ratio ([-\d.]+), offset_mv ([-\d.]+)$", re.MULTILINE)


class RecordError(RuntimeError):
    pass


def figure(text, name, path):
    match = re.search(rf"^{name} = ([-+\d.eE]+)$", text, re.MULTILINE)
    if not match:
        raise RecordError(f"{path}: no '{name} = number' line")
    return float(match.group(1))


def identity(text, path):
    found = IDENTITY.findall(text)
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} sample identity lines, one expected")
    seed, ratio, offset = found[0]
    return int(seed), float(ratio), float(offset)


def model_samples(folder):
    """{seed: (error_pct, identity)} of model_mc's samples at tt."""
    samples = {}
    for path in sorted(Path(folder).glob("tt_sample_*/command.log")):
        text = path.read_text()
        samples[int(path.parent.name.rsplit("_", 1)[1])] = (figure(text, "error_pct", path),
                                                            identity(text, path))
    if not samples:
        raise RecordError(f"{folder}: no model_mc sample logs")
    return samples


def worst(samples):
    """Seed of the largest error magnitude; the lower seed on a tie."""
    return min(samples, key=lambda seed: (-abs(samples[seed][0]), seed))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="model_mc folder of a sign-off run")
    parser.add_argument("--rerun", help="trim folder of the transistor rerun")
    args = parser.parse_args(argv)
    try:
        samples = model_samples(args.model)
        seed = worst(samples)
        error, (_, ratio, offset) = samples[seed]
        print(f"worst model sample {seed}: error {error:+.3f} %, ratio {ratio:.2f}, "
              f"offset {offset:.3f} mV")
        print(f"worst_sample = {seed}")
        if not args.rerun:
            return 0
        path = Path(args.rerun) / f"tt_sample_{seed}" / "command.log"
        if not path.is_file():
            raise RecordError(f"{path} is missing")
        text = path.read_text()
        rerun_seed, rerun_ratio, rerun_offset = identity(text, path)
        same = (rerun_seed, rerun_ratio, rerun_offset) == (seed, ratio, offset)
        transistor = figure(text, "error_pct", path)
        print(f"transistor rerun: ratio {rerun_ratio:.2f}, offset {rerun_offset:.3f} mV, "
              f"error {transistor:+.3f} %, code {figure(text, 'trim_code', path):.0f}")
        print(f"same_chip = {int(same)}")
        print(f"model_minus_transistor_pct = {error - transistor:.3f}")
        return 0 if same else 1
    except (RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
