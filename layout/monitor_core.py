# ---------------------------------------------------------------------------
# monitor_core.py -- drawn monitor core: placement and top wiring
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import comparator
import mirror
import trim
from devices import Drawing, via2

TRACK_PITCH = 1200
TRACK_WIDTH = 400
STUB_WIDTH = 400
CLEAR = 3000

# Nets that join modules, carried on m3 spines right of the comparator
SHARED = ["EN", "IBIAS", "VDD", "VSS"]


def shifted(ports, x, y):
    return {net: [(layer, (x1 + x, y1 + y, x2 + x, y2 + y)) for layer, (x1, y1, x2, y2) in places]
            for net, places in ports.items()}


def middle(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def place(top, cell, x, y):
    top.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(int(x), int(y))))


def draw(layout):
    mirror_cell, mirror_ports = mirror.draw(layout)
    trim_cell, trim_ports = trim.draw(layout)
    comparator_cell, comparator_ports = comparator.draw(layout)
    top = Drawing(layout, "monitor_core")

    # ---------------------------------------------------------------------
    # Placement: mirror, then trim array and comparator on one V_m line
    # ---------------------------------------------------------------------

    mirror_box = mirror_cell.bbox()
    mirror_vm = mirror_ports["VM"][0][1]
    vm_y = middle(mirror_vm)[1]

    trim_x = mirror_box.right
    trim_y = vm_y - middle(trim_ports["VM"][0][1])[1]
    trim_at = shifted(trim_ports, trim_x, trim_y)
    trim_right = trim_x + trim_cell.bbox().right

    comparator_x = trim_right
    comparator_y = vm_y - middle(comparator_ports["VM"][0][1])[1]
    comparator_at = shifted(comparator_ports, comparator_x, comparator_y)
    comparator_right = comparator_x + comparator_cell.bbox().right

    place(top, mirror_cell, 0, 0)
    place(top, trim_cell, trim_x, trim_y)
    place(top, comparator_cell, comparator_x, comparator_y)

    # ---------------------------------------------------------------------
    # V_m: mirror output to the array, then over the array to the comparator
    # ---------------------------------------------------------------------

    half = (mirror_vm[3] - mirror_vm[1]) // 2
    trim_vm = trim_at["VM"][0][1]
    top.box("m4", mirror_vm[2] - 200, vm_y - half, trim_vm[0] + 200, vm_y + half)
    comparator_vm = comparator_at["VM"][0][1]
    top.box("m4", trim_vm[0], vm_y - half, comparator_vm[0] + 200, vm_y + half)
    top.label("m4", "VM", trim_vm[0] - 1000, vm_y)

    # ---------------------------------------------------------------------
    # Shared nets: tracks above the mirror and below the array, m3 spines
    # ---------------------------------------------------------------------

    spine_x = {net: comparator_right + CLEAR + index * TRACK_PITCH
               for index, net in enumerate(SHARED)}
    low = {net: None for net in SHARED}
    high = {net: None for net in SHARED}

    # Upward from the mirror's top edge; the rightmost port takes the lowest track
    upper = max(mirror_box.top, trim_y + trim_cell.bbox().top,
                comparator_y + comparator_cell.bbox().top) + CLEAR
    ports_up = sorted((middle(mirror_ports[net][0][1])[0], net) for net in SHARED)
    for index, (x, net) in enumerate(reversed(ports_up)):
        y = upper + index * TRACK_PITCH
        box = mirror_ports[net][0][1]
        top.box("m3", box[0], box[1], box[2], y + 165)
        via2(top, x, y)
        top.box("m2", x, y - TRACK_WIDTH // 2, spine_x[net] + 185, y + TRACK_WIDTH // 2)
        via2(top, spine_x[net], y)
        high[net] = y

    # Downward from the array and comparator; the leftmost port takes the lowest track
    lower = min(trim_y, comparator_y) - CLEAR
    ports_down = [(middle(trim_at["VSS"][0][1])[0], "VSS", trim_at["VSS"][0][1])]
    ports_down += [(middle(comparator_at[net][0][1])[0], net, comparator_at[net][0][1])
                   for net in SHARED]
    count = len(ports_down)
    for index, (x, net, box) in enumerate(sorted(ports_down)):
        y = lower - (count - 1 - index) * TRACK_PITCH
        top.box("m3", box[0], y - 165, box[2], box[3])
        via2(top, x, y)
        top.box("m2", x - 185, y - TRACK_WIDTH // 2, spine_x[net] + 185, y + TRACK_WIDTH // 2)
        via2(top, spine_x[net], y)
        low[net] = y if low[net] is None else min(low[net], y)

    for net in SHARED:
        x = spine_x[net]
        top.box("m3", x - STUB_WIDTH // 2, low[net] - 165, x + STUB_WIDTH // 2, high[net] + 165)
        top.label("m3", net, x, (low[net] + high[net]) // 2)

    # ---------------------------------------------------------------------
    # Pins that leave from one module only
    # ---------------------------------------------------------------------

    for net in ["TAIL"]:
        top.label("m3", net, *middle(mirror_ports[net][0][1]))
    for net in ["TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "RESET"]:
        top.label("m3", net, *middle(trim_at[net][0][1]))
    for net in ["VREF", "COMPOUT"]:
        layer, box = comparator_at[net][0]
        top.label(layer, net, *middle(box))
    return top.cell


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/monitor_core.gds")
