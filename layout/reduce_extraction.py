# ---------------------------------------------------------------------------
# reduce_extraction.py -- merge parallel units of an extracted netlist
# ---------------------------------------------------------------------------

"""Writes the simulation netlist of a drawn cell from Magic's extraction.

Units in parallel (same model, nets and sizes) become one instance with
m=N mult=N, and devices whose terminals all sit on one net (shorted dummies)
are dropped. Wire capacitors are kept as extracted. Nothing else changes, so
the netlist simulates as the extraction does with every device at its
nominal. A mismatch run draws once per merged group, and mult divides that
draw by the square root of N, which is the spread of N independent units
in parallel.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

TERMINALS = {"pfet": 4, "nfet": 4, "cap_mim": 2, "diode": 2}


class ReduceError(RuntimeError):
    pass


def _terminal_count(model):
    for key, count in TERMINALS.items():
        if key in model:
            return count
    raise ReduceError(f"unknown device model {model}")


def reduce(text):
    """Reduced netlist text, and (devices in, devices out, dummies dropped)."""
    lines = text.splitlines()
    groups = OrderedDict()
    kept = []
    dropped = 0
    count_in = 0
    inside = False
    for line in lines:
        fields = line.split()
        if not fields:
            kept.append(line)
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if inside:
                raise ReduceError("nested .subckt")
            inside = True
            kept.append(line)
            continue
        if head == ".ends":
            for (model, nets, sizes), count in groups.items():
                parameters = " ".join(sizes)
                multiple = f"m={count} mult={count}" if count > 1 else "m=1"
                kept.append(f"XR{len(kept)} {' '.join(nets)} {model} {parameters} {multiple}")
            groups.clear()
            inside = False
            kept.append(line)
            continue
        if line.startswith("+"):
            raise ReduceError("continuation lines are not expected in Magic's output")
        if inside and head.startswith("x"):
            count_in += 1
            model_index = next((index for index, field in enumerate(fields[1:], 1)
                                if field.startswith("sky130_fd_pr__")), None)
            if model_index is None:
                raise ReduceError(f"no device model in '{line}'")
            model = fields[model_index]
            nets = tuple(fields[1:model_index])
            if len(nets) != _terminal_count(model):
                raise ReduceError(f"{len(nets)} terminals in '{line}'")
            parameters = dict(field.split("=", 1) for field in fields[model_index + 1:]
                              if "=" in field)
            if len(nets) == 4 and nets[0] > nets[2]:
                # drain and source are interchangeable with their areas
                nets = (nets[2], nets[1], nets[0], nets[3])
                for first, second in (("ad", "as"), ("pd", "ps")):
                    if first in parameters or second in parameters:
                        parameters[first], parameters[second] = \
                            parameters.get(second), parameters.get(first)
            sizes = tuple(sorted(f"{name}={value}" for name, value in parameters.items()))
            if len(parameters) != len(fields) - model_index - 1 or "m" in parameters \
                    or None in parameters.values():
                raise ReduceError(f"unexpected parameters in '{line}'")
            if len(set(nets)) == 1:
                dropped += 1
                continue
            key = (model, nets, sizes)
            groups[key] = groups.get(key, 0) + 1
            continue
        kept.append(line)
    if inside:
        raise ReduceError("netlist ends inside a .subckt")
    count_out = sum(1 for line in kept if line.startswith("XR"))
    return "\n".join(kept) + "\n", (count_in, count_out, dropped)


def main(source, target):
    text = Path(source).read_text()
    reduced, (count_in, count_out, dropped) = reduce(text)
    header = (f"* reduced from {source} by layout/reduce_extraction.py: {count_in} devices in, "
              f"{count_out} out, {dropped} shorted dummies dropped\n")
    Path(target).write_text(header + reduced)
    print(header.strip())


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except (ReduceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
