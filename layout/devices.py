# ---------------------------------------------------------------------------
# devices.py -- SKY130 layers and unit devices for the core script
# ---------------------------------------------------------------------------

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "li_pin": (67, 16), "li_label": (67, 5), "m1_label": (68, 5), "m2_label": (69, 5),
    "m3_label": (70, 5), "m4_label": (71, 5), "boundary": (235, 4),
}

# Cut sizes, spacings and enclosures in nm, from the kit's rules
LICON = 170
LICON_SPACE = 190
MCON = 170
MCON_SPACE = 190
VIA1 = 150
VIA1_SPACE = 170
VIA2 = 200
VIA2_SPACE = 200
VIA3 = 200
VIA3_SPACE = 200


class Drawing:
    """A cell with shapes added in nm."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((int(round(x1)), int(round(x2))))
        bottom, top = sorted((int(round(y1)), int(round(y2))))
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))
        return (left, bottom, right, top)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "_label"]).insert(
            db.Text(text, db.Trans(int(round(x)), int(round(y)))))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many cuts as fit, centred in the box."""
        columns = max(1, (int(x2 - x1) + space) // (size + space))
        rows = max(1, (int(y2 - y1) + space) // (size + space))
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = (x1 + x2 - width) // 2
        bottom = (y1 + y2 - height) // 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def insert(self, other, x, y):
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), db.Trans(int(x), int(y))))


# ---------------------------------------------------------------------------
# Contact stacks
# ---------------------------------------------------------------------------

def li_to_m1(drawing, x1, y1, x2, y2):
    """mcon column on an li strip, covered by m1."""
    drawing.box("li", x1, y1, x2, y2)
    drawing.cuts("mcon", x1, y1 + 60, x2, y2 - 60, MCON, MCON_SPACE)
    drawing.box("m1", x1 - 30, y1, x2 + 30, y2)


def via1(drawing, x, y):
    """One via1 centred at (x, y), with m1 and m2 landing pads."""
    drawing.box("via1", x - 75, y - 75, x + 75, y + 75)
    drawing.box("m1", x - 160, y - 130, x + 160, y + 130)
    drawing.box("m2", x - 160, y - 130, x + 160, y + 130)


def via2(drawing, x, y):
    drawing.box("via2", x - 100, y - 100, x + 100, y + 100)
    drawing.box("m2", x - 185, y - 140, x + 185, y + 140)
    drawing.box("m3", x - 165, y - 165, x + 165, y + 165)


def via3(drawing, x, y):
    drawing.box("via3", x - 100, y - 100, x + 100, y + 100)
    drawing.box("m3", x - 190, y - 160, x + 190, y + 160)
    drawing.box("m4", x - 165, y - 165, x + 165, y + 165)


# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------

KINDS = {
    # implant, well, thick oxide, diffusion beyond the gate
    "nfet_01v8":      dict(implant="nsdm", well=False, thick=False, sd=470),
    "pfet_01v8":      dict(implant="psdm", well=True, thick=False, sd=470),
    "nfet_g5v0d10v5": dict(implant="nsdm", well=False, thick=True, sd=560),
    "pfet_g5v0d10v5": dict(implant="psdm", well=True, thick=True, sd=560),
}


def mos(drawing, kind, x, y, w, l, gate="top"):
    """One finger with its diffusion at (x, y), gate poly vertical.

    Returns the m1 boxes of source (left), drain (right) and gate, all
    reached on m1. The implant, well and thick-oxide markers are drawn
    per device, so neighbours must be placed to merge or clear them.
    """
    spec = KINDS[kind]
    sd = spec["sd"]
    width = int(round(w * 1000))
    length = int(round(l * 1000))
    gate_left = x + sd
    gate_right = gate_left + length
    right = gate_right + sd

    drawing.box("diff", x, y, right, y + width)
    endcap = 130
    pad = 350 if not spec["thick"] else 350
    if gate == "top":
        poly_bottom, poly_top = y - endcap, y + width + 280 + pad
        pad_bottom = y + width + 280
    else:
        poly_bottom, poly_top = y - 280 - pad, y + width + endcap
        pad_bottom = y - 280 - pad
    drawing.box("poly", gate_left, poly_bottom, gate_right, poly_top)

    # Gate contact on a poly pad at least one licon wide
    pad_left = min(gate_left, (gate_left + gate_right) // 2 - 185)
    pad_right = max(gate_right, (gate_left + gate_right) // 2 + 185)
    drawing.box("poly", pad_left, pad_bottom, pad_right, pad_bottom + pad)
    drawing.cuts("licon", pad_left + 80, pad_bottom + 90, pad_right - 80, pad_bottom + pad - 90,
                 LICON, LICON_SPACE)
    drawing.box("npc", pad_left - 100, pad_bottom - 100, pad_right + 100, pad_bottom + pad + 100)
    drawing.box("li", pad_left, pad_bottom + 10, pad_right, pad_bottom + pad - 10)
    drawing.cuts("mcon", pad_left + 30, pad_bottom + 40, pad_right - 30, pad_bottom + pad - 40,
                 MCON, MCON_SPACE)
    gate_box = drawing.box("m1", pad_left - 30, pad_bottom + 10, pad_right + 30,
                           pad_bottom + pad - 10)

    # Source and drain contact columns
    terminals = []
    for left in (x + 40 + 20, gate_right + sd - 40 - LICON - 20):
        contact_left, contact_right = left, left + LICON
        drawing.cuts("licon", contact_left, y + 60, contact_right, y + width - 60, LICON,
                     LICON_SPACE)
        drawing.box("li", contact_left - 10, y + 20, contact_right + 10, y + width - 20)
        drawing.cuts("mcon", contact_left, y + 60, contact_right, y + width - 60, MCON,
                     MCON_SPACE)
        terminals.append(drawing.box("m1", contact_left - 40, y, contact_right + 40, y + width))

    # Implant, well and thick-oxide markers
    drawing.box(spec["implant"], x - 125, y - 125, right + 125, y + width + 125)
    if spec["thick"]:
        drawing.box("hvi", x - 185, min(poly_bottom, pad_bottom) - 185, right + 185,
                    max(poly_top, y + width) + 185)
        if spec["implant"] == "nsdm":
            drawing.box("hvntm", x - 185, y - 185, right + 185, y + width + 185)
    if spec["well"]:
        enclose = 330 if spec["thick"] else 180
        drawing.box("nwell", x - enclose, y - enclose, right + enclose, y + width + enclose)
    return terminals[0], terminals[1], gate_box


def tap(drawing, kind, x1, y1, x2, y2):
    """Substrate (ptap) or well (ntap) tie strip with li and m1 on it."""
    drawing.box("tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "ptap" else "nsdm"
    drawing.box(implant, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    drawing.cuts("licon", x1 + 120, y1 + 60, x2 - 120, y2 - 60, LICON, LICON_SPACE)
    drawing.box("li", x1 + 40, y1 + 20, x2 - 40, y2 - 20)
    drawing.cuts("mcon", x1 + 120, y1 + 60, x2 - 120, y2 - 60, MCON, MCON_SPACE)
    return drawing.box("m1", x1 + 40, y1, x2 - 40, y2)


# ---------------------------------------------------------------------------
# MIM capacitor
# ---------------------------------------------------------------------------

def mim(drawing, x, y, w, l):
    """cap_mim_m3_1 of w by l um with its bottom plate on m3 and top on m4.

    Returns the m3 (bottom) and m4 (top) boxes.
    """
    width = int(round(w * 1000))
    length = int(round(l * 1000))
    drawing.box("capm", x, y, x + width, y + length)
    bottom = drawing.box("m3", x - 140, y - 140, x + width + 140, y + length + 140)
    drawing.cuts("via3", x + 200, y + 200, x + width - 200, y + length - 200, VIA3, VIA3_SPACE)
    top = drawing.box("m4", x + 100, y + 100, x + width - 100, y + length - 100)
    return bottom, top
