# ---------------------------------------------------------------------------
# check_capm.py -- capm.10 check of drawn GDS files
# ---------------------------------------------------------------------------

"""capm.10: a MIM plate (capm) must not straddle nwell, diff, tap, poly, li1
or met1. Every edge of one of those layers that lies inside a plate, and not
on the plate's own outline, is an error, so a shape wholly under a plate
counts as well as one that crosses its edge. Exits 1 on any error and 2 when
the check cannot run."""

import sys
from pathlib import Path

import klayout.db as db

CAPM = (89, 44)

# Drawn layers under the rule. li1 and met1 take every datatype but the
# text (5) and the contact cut (44), so pins count as drawing.
UNDER = {
    "nwell": (64, [20]),
    "diff":  (65, [20]),
    "tap":   (65, [44]),
    "poly":  (66, [20]),
    "li1":   (67, None),
    "met1":  (68, None),
}
NOT_DRAWING = {5, 44}
SHOWN = 10


class CheckError(RuntimeError):
    pass


def region(layout, cell, number, datatypes):
    merged = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer != number:
            continue
        if datatypes is None and info.datatype in NOT_DRAWING:
            continue
        if datatypes is not None and info.datatype not in datatypes:
            continue
        merged += db.Region(cell.begin_shapes_rec(index))
    return merged.merged()


def straddles(plates, shapes):
    """Edges of shapes inside plates, less the plates' own outline."""
    return (plates & shapes).edges() - plates.edges()


def check(path):
    """capm.10 edges of the one top cell of a GDS, by layer."""
    if not Path(path).is_file():
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    plates = region(layout, top, CAPM[0], [CAPM[1]])
    found = {name: straddles(plates, region(layout, top, number, datatypes))
             for name, (number, datatypes) in UNDER.items()}
    return top.name, plates.count(), found, layout.dbu


def main(paths):
    if not paths:
        print("usage: check_capm.py GDS [GDS ...]", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            name, plates, found, dbu = check(path)
        except CheckError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        total = sum(edges.count() for edges in found.values())
        counts = ", ".join(f"{layer} {edges.count()}" for layer, edges in found.items())
        print(f"{name}: capm.10 edges = {total} under {plates} plates ({counts})")
        shown = 0
        for layer, edges in found.items():
            for edge in edges.each():
                if shown == SHOWN:
                    break
                print(f"  capm.10 straddle of {layer} at ({edge.p1.x * dbu:.3f}, "
                      f"{edge.p1.y * dbu:.3f}) to ({edge.p2.x * dbu:.3f}, {edge.p2.y * dbu:.3f}) um")
                shown += 1
        failed |= total > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
