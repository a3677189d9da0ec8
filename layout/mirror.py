# ---------------------------------------------------------------------------
# mirror.py -- tail diode, stage-2 divider and mirror control
# ---------------------------------------------------------------------------

import klayout.db as db

from devices import (Drawing, KINDS, LICON, LICON_SPACE, MCON, MCON_SPACE, mim, mos,
                     tap, via1, via2, via3)

# ---------------------------------------------------------------------------
# Unit counts
# ---------------------------------------------------------------------------

TAIL_UNITS     = 129            # XTAIL
STAGE1_OUTPUTS = 1              # XN1
DETECT_UNITS   = 1              # XDET
ARRAY_UNITS    = 387            # XP2
OUTPUT_UNITS   = 3              # XOUT
CAP_PLATES     = 2              # XCD

# ---------------------------------------------------------------------------
# Array geometry, nm
# ---------------------------------------------------------------------------

STAGE1_KIND    = "nfet_g5v0d10v5"
STAGE1_W       = 1
STAGE1_L       = 16
STAGE1_COLUMNS = 7              # inside the dummy ring
STAGE1_GAP     = 400
STAGE1_ROW     = 3000
STAGE1_DIFF    = 1000           # diffusion above the row's ptap rail

STAGE2_KIND    = "pfet_01v8"
STAGE2_W       = 2
STAGE2_L       = 5
STAGE2_COLUMNS = 23
STAGE2_GAP     = 300            # between diffusion islands
STAGE2_ROW     = 3800
STAGE2_DIFF    = 800
STAGE2_CONTACT = 410            # shared source or drain between fingers
BAR_GAP        = 250            # diffusion to gate bar
BAR            = 350

RAIL           = 400
RAIL_OVERHANG  = 300
STAGE_GAP      = 3000

# Stage-2 tracks above the diffusion
OUT_TRACK      = 1000
DRAIN_TRACK    = 1600
TRACK          = 280

# Output island, one dummy finger on the output gate at each end. The
# contacts run VDD, VDD, OUT, VDD, OUT, OUT, so both dummies have one net on
# either side and carry no current.
OUTPUT_CONTACTS = ["VDD", "VDD", "OUT", "VDD", "OUT", "OUT"]

# ---------------------------------------------------------------------------
# Control devices: name, width, length, drain, gate, source, fingers, low Vt
# ---------------------------------------------------------------------------

PMOS = [
    ("XSDP",  2,    0.15, "DRAIN",  "BOOST",  "GATE",  1, False),
    ("XSPP",  0.42, 0.15, "PARK",   "ACTB",   "GATE",  1, False),
    ("XUP1",  0.42, 0.15, "MID",    "ACT",    "VDD",   1, False),
    ("XUP2",  0.42, 0.15, "PARK",   "ACTD",   "MID",   1, False),
    ("XISP",  1,    0.15, "AIN",    "AD",     "DRAIN", 1, False),
    ("XOSP",  2,    0.15, "AOUT",   "AD",     "GATE",  1, False),
    ("XCSP",  2,    0.15, "DCAP",   "AD",     "DRAIN", 1, False),
    ("XBS",   2,    0.15, "ATS",    "BOOSTB", "VDD",   1, False),
    ("XBT",   2,    0.5,  "AT",     "VSS",    "ATS",   1, True),
    ("XBA1",  4,    1,    "AX",     "AIN",    "AT",   10, True),
    ("XBA2",  4,    1,    "AOUT",   "AOUT",   "AT",   10, True),
    ("XHD",   2,    5,    "KD",     "KD",     "VDD",   1, False),
    ("XTP",   0.42, 0.15, "NA",     "ACT",    "VDD",   1, False),
    ("XTIP",  0.42, 1,    "ADX",    "NA",     "VDD",   1, False),
    ("XAIP",  0.42, 0.15, "ADB",    "ADX",    "VDD",   1, False),
    ("XAAP",  0.84, 0.15, "AD",     "ADB",    "VDD",   1, False),
    ("XDEP",  0.42, 0.5,  "ADE",    "AD",     "VDD",   1, False),
    ("XDIP",  0.42, 0.5,  "ADD",    "ADE",    "VDD",   1, False),
    ("XNP1",  0.84, 0.15, "BNOR",   "ACTB",   "VDD",   1, False),
    ("XNP2",  0.84, 0.15, "BOOST",  "ADD",    "BNOR",  1, False),
    ("XBIP",  0.42, 0.15, "BOOSTB", "BOOST",  "VDD",   1, False),
    ("XPU",   1,    2,    "DETECT", "PBIAS",  "VDD",   1, False),
    ("XPB",   1,    2,    "PBIAS",  "PBIAS",  "VDD",   1, False),
    ("XIP",   0.42, 0.15, "ENB",    "EN",     "VDD",   1, False),
    ("XAP1",  0.84, 0.15, "ANOR",   "ENB",    "VDD",   1, False),
    ("XAP2",  0.84, 0.15, "ACT",    "DETECT", "ANOR",  1, False),
    ("XKP",   0.42, 0.15, "ACTB",   "ACT",    "VDD",   1, False),
    ("XDP",   0.42, 0.15, "ACTD",   "ACTB",   "VDD",   1, False),
]

NMOS = [
    ("XHK",   1,    8,    "KS",     "IBIAS",  "VSS",   1, False),
    ("XBN",   1,    4,    "PBIAS",  "IBIAS",  "BSRC",  1, False),
    ("XBE",   1,    0.15, "BSRC",   "EN",     "VSS",   1, False),
    ("XSDN",  2,    0.15, "DRAIN",  "BOOSTB", "GATE",  1, True),
    ("XISN",  1,    0.15, "AIN",    "ADB",    "DRAIN", 1, True),
    ("XOSN",  2,    0.15, "AOUT",   "ADB",    "GATE",  1, True),
    ("XCSN",  2,    0.15, "DCAP",   "ADB",    "DRAIN", 1, True),
    ("XSPN",  0.42, 0.15, "PARK",   "ACT",    "GATE",  1, False),
    ("XHS",   0.42, 0.15, "DRAIN",  "ACTB",   "KS",    1, False),
    ("XHV",   0.42, 0.15, "KV",     "ACT",    "KS",    1, False),
    ("XHW",   0.42, 0.15, "KD",     "BOOSTB", "KV",    1, False),
    ("XBL1",  2,    2,    "AX",     "AX",     "VSS",   4, False),
    ("XBL2",  2,    2,    "AOUT",   "AX",     "VSS",   4, False),
    ("XAIN",  0.42, 0.15, "ADB",    "ADX",    "VSS",   1, False),
    ("XAAN",  0.42, 0.15, "AD",     "ADB",    "VSS",   1, False),
    ("XDEN",  0.42, 0.5,  "ADE",    "AD",     "VSS",   1, False),
    ("XDIN",  0.42, 0.5,  "ADD",    "ADE",    "VSS",   1, False),
    ("XNN1",  0.42, 0.15, "BOOST",  "ACTB",   "VSS",   1, False),
    ("XNN2",  0.42, 0.15, "BOOST",  "ADD",    "VSS",   1, False),
    ("XBIN",  0.42, 0.15, "BOOSTB", "BOOST",  "VSS",   1, False),
    ("XIN",   0.42, 0.15, "ENB",    "EN",     "VSS",   1, False),
    ("XAN1",  0.42, 0.15, "ACT",    "ENB",    "VSS",   1, False),
    ("XAN2",  0.42, 0.15, "ACT",    "DETECT", "VSS",   1, False),
    ("XKN",   0.42, 0.15, "ACTB",   "ACT",    "VSS",   1, False),
    ("XDN",   0.42, 0.15, "ACTD",   "ACTB",   "VSS",   1, False),
    ("XHU",   0.42, 0.15, "NA",     "BOOST",  "KS",    1, False),
    ("XTC",   2,    2,    "VSS",    "NA",     "VSS",   1, False),
    ("XTL1",  0.42, 0.15, "NA",     "AD",     "NL",    1, False),
    ("XTL2",  0.42, 0.15, "NL",     "ACT",    "VSS",   1, False),
    ("XTIN",  0.42, 1,    "ADX",    "NA",     "VSS",   1, False),
]

CAP_SIDE       = 27.4           # um, XCD
SPACER         = ""             # empty channel track
CAP_GAP        = 2000

DEVICE_GAP     = 600
TRACK_PITCH    = 600
CHANNEL_GAP    = 700
LVTN           = (125, 44)
LVTN_ENCLOSE   = 200

# ---------------------------------------------------------------------------
# Spines left of the arrays, innermost first
# ---------------------------------------------------------------------------

ARRAY_NETS     = ["GATE", "DRAIN", "TAIL", "DETECT", "PARK", "OUT"]
PORTS          = ["TAIL", "EN", "IBIAS", "VDD", "VSS"]
SPINE_FIRST    = -2500
SPINE_PITCH    = 800
PORT_WIDTH     = 400
OUT_WIDTH      = 400
MARGIN         = 2000
VM_CLEAR       = 1500           # V_m route beside the stage-2 array


# Order of the control spines. NA, the timer's slow ramp, sits between TAIL
# and DETECT, which hold still through the boost, and far from IBIAS. Beside
# ADX, the inverter it drives, 27 fF of spine coupling held its ramp at the
# threshold for a microsecond.
CONTROL_SPINES = ["BOOST", "BOOSTB", "ACT", "ACTB", "ACTD", "AIN", "AD", "AOUT", "DCAP", "AX",
                  "ADB", "ADE", "ADD", "ADX", "ENB", "KD", "PBIAS"]


def spine_nets():
    """Array nets innermost, control nets that reach more than one channel,
    then the ports outermost."""
    channels = [
        {device[3] for device in NMOS} | {device[5] for device in NMOS} | {"PARK", "DCAP"},
        {device[4] for device in NMOS},
        {device[3] for device in PMOS} | {device[5] for device in PMOS},
        {device[4] for device in PMOS},
    ]
    shared = {net for device in PMOS + NMOS for net in device[3:6]
              if sum(net in channel for channel in channels) > 1}
    assert shared - set(PORTS) - set(ARRAY_NETS) == set(CONTROL_SPINES) | {"NA"}
    return ["GATE", "DRAIN", "TAIL", "NA", "DETECT", "PARK"] + CONTROL_SPINES + \
        ["EN", "IBIAS", "VDD", "VSS"]


def quiet(nets, net):
    """net first, an empty track after it, then the others."""
    if net not in nets:
        return nets
    return [net, SPACER] + [other for other in nets if other != net]


SPINES = spine_nets()


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def extent(kind, length):
    return 2 * KINDS[kind]["sd"] + int(round(length * 1000))


def stack(drawing, x, y):
    via1(drawing, x, y)
    via2(drawing, x, y)


def strap(drawing, drain, gate):
    """Drain column up to the gate pad, for diodes and dummies."""
    drawing.box("m1", gate[0], gate[1], drain[2], gate[3])
    drawing.box("m1", drain[0], drain[1], drain[2], gate[3])


def to_rail(drawing, terminal, rail_top):
    drawing.box("m1", terminal[0], rail_top - 200, terminal[2], terminal[1] + 100)


def implant(drawing, kind, x1, x2, y1, y2):
    """One implant over a whole row, which closes the gaps between units."""
    drawing.box(KINDS[kind]["implant"], x1 - 125, y1 - 125, x2 + 125, y2 + 125)


def rail(drawing, kind, x1, x2, y, spine_x):
    """Tap strip with its m1 carried left to a supply spine."""
    tap(drawing, kind, x1, y, x2, y + RAIL)
    drawing.box("m1", spine_x - 160, y, x1 + 100, y + RAIL)
    stack(drawing, spine_x, y + RAIL // 2)
    return y + RAIL // 2


def riser(drawing, x, y1, y2):
    drawing.box("m3", x - 150, min(y1, y2), x + 150, max(y1, y2))


class Channel:
    """Horizontal m2 tracks, one a net, reached by m3 drops."""

    def __init__(self, nets, bottom):
        self.track = {net: bottom + TRACK_PITCH // 2 + index * TRACK_PITCH
                      for index, net in enumerate(nets)}
        self.top = bottom + len(nets) * TRACK_PITCH
        self.reach = {net: [] for net in nets}

    def drop(self, drawing, net, x, y):
        track = self.track[net]
        riser(drawing, x, y, track)
        via2(drawing, x, track)
        self.reach[net].append(x)

    def finish(self, drawing, spine, points):
        for net, reach in self.reach.items():
            if not reach:
                continue
            if net in spine:
                reach = reach + [spine[net]]
                via2(drawing, spine[net], self.track[net])
                points[net].append(self.track[net])
            drawing.box("m2", min(reach) - 185, self.track[net] - 140, max(reach) + 185,
                        self.track[net] + 140)


def ordered(nets, supplies=("VDD", "VSS")):
    seen = []
    for net in nets:
        if net not in seen and net not in supplies:
            seen.append(net)
    return seen


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

def grid(active, columns):
    rows = -(-active // columns)
    if rows % 2 == 0:
        rows += 1
    return rows, columns


def fill(rows, columns, fixed, role, spare):
    """Fixed roles at their cells, spare cells as point-symmetric dummy pairs
    from the corners inwards, and the given role everywhere else."""
    cells = [[role] * columns for _ in range(rows)]
    for (row, column), name in fixed.items():
        cells[row][column] = name
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    free = [(row, column) for row in range(rows) for column in range(columns)
            if (row, column) not in fixed]
    free.sort(key=lambda cell: (-((cell[0] - middle[0]) ** 2 + (cell[1] - middle[1]) ** 2), cell))
    for row, column in free[:spare]:
        cells[row][column] = "dummy"
    return cells


def stage1_cells():
    active = TAIL_UNITS + STAGE1_OUTPUTS + DETECT_UNITS
    rows, columns = grid(active, STAGE1_COLUMNS)
    assert STAGE1_OUTPUTS == 1 and DETECT_UNITS == 1
    middle = (rows // 2, columns // 2)
    fixed = {middle: "output", (middle[0] + 1, middle[1]): "detect"}
    return fill(rows, columns, fixed, "diode", rows * columns - active)


def stage2_rows():
    """Islands of each row, bottom to top, with the dummy ring around them.

    The output island takes the place of three array units in the centre
    row and adds its two dummy fingers, so that row is two fingers longer.
    """
    rows, columns = grid(ARRAY_UNITS + OUTPUT_UNITS, STAGE2_COLUMNS)
    assert rows * columns == ARRAY_UNITS + OUTPUT_UNITS + 1 and OUTPUT_UNITS == 3
    centre_units = columns - OUTPUT_UNITS - 1
    near = (centre_units + 1) // 2
    far = centre_units - near
    plain = [("dummy", 1), ("array", columns), ("dummy", 1)]
    centre = [("dummy", 1), ("array", near), ("output", OUTPUT_UNITS + 2), ("array", far),
              ("dummy", 1)]
    spare = [("dummy", 1), ("spare", columns), ("dummy", 1)]
    plans = [spare] + [centre if row == rows // 2 else plain for row in range(rows)] + [spare]
    return plans, rows // 2 + 1


def ringed(cells):
    columns = len(cells[0]) + 2
    inner = [["dummy"] + row + ["dummy"] for row in cells]
    return [["dummy"] * columns] + inner + [["dummy"] * columns]


# ---------------------------------------------------------------------------
# Stage 1
# ---------------------------------------------------------------------------

def draw_stage1(drawing, spine, points):
    cells = ringed(stage1_cells())
    width = extent(STAGE1_KIND, STAGE1_L)
    pitch = width + STAGE1_GAP
    right = (len(cells[0]) - 1) * pitch + width
    bars = {}

    for row, roles in enumerate(cells):
        base = row * STAGE1_ROW
        y = base + STAGE1_DIFF
        rail_middle = rail(drawing, "ptap", -RAIL_OVERHANG, right + RAIL_OVERHANG, base,
                           spine["VSS"])
        points["VSS"].append(rail_middle)
        drawing.box("hvntm", -185, y - 185, right + 185, y + STAGE1_W * 1000 + 185)
        implant(drawing, STAGE1_KIND, 0, right, y, y + STAGE1_W * 1000)
        last_gate = None
        for column, role in enumerate(roles):
            x = column * pitch
            source, drain, gate = mos(drawing, STAGE1_KIND, x, y, STAGE1_W, STAGE1_L)
            to_rail(drawing, source, base + RAIL)
            if role in ("dummy", "diode"):
                strap(drawing, drain, gate)
            if role == "dummy":
                to_rail(drawing, drain, base + RAIL)
                continue
            gate_x, gate_y = centre(gate)
            via1(drawing, gate_x, gate_y)
            last_gate = (gate_x, gate)
            if role in ("output", "detect"):
                drain_x = centre(drain)[0]
                via1(drawing, drain_x, y + 500)
                bars["DRAIN" if role == "output" else "DETECT"] = (drain_x, y + 500)
        if last_gate:
            gate_x, gate = last_gate
            drawing.box("m2", spine["TAIL"] - 185, gate[1], gate_x + 160, gate[3])
            via2(drawing, spine["TAIL"], centre(gate)[1])
            points["TAIL"].append(centre(gate)[1])

    # Output and detector drains out to their spines
    for net, (x, y) in bars.items():
        drawing.box("m2", spine[net] - 185, y - 130, x + 160, y + 130)
        via2(drawing, spine[net], y)
        points[net].append(y)

    top = (len(cells) - 1) * STAGE1_ROW + STAGE1_DIFF + STAGE1_W * 1000 + 630
    drawing.box("hvi", -RAIL_OVERHANG - 300, -300, right + RAIL_OVERHANG + 300, top + 300)
    return top + 300, right


# ---------------------------------------------------------------------------
# Stage 2
# ---------------------------------------------------------------------------

def island_width(fingers):
    return (fingers + 1) * STAGE2_CONTACT + fingers * STAGE2_L * 1000


def island(drawing, x, y, fingers):
    """Fingers in one diffusion, each source and drain shared with the
    neighbour. The poly runs up to the gate bar. Returns the contact x
    positions and m1 columns."""
    height = STAGE2_W * 1000
    length = STAGE2_L * 1000
    drawing.box("diff", x, y, x + island_width(fingers), y + height)
    columns = []
    for index in range(fingers + 1):
        middle = x + STAGE2_CONTACT // 2 + index * (STAGE2_CONTACT + length)
        left = middle - LICON // 2
        drawing.cuts("licon", left, y + 60, left + LICON, y + height - 60, LICON, LICON_SPACE)
        drawing.box("li", left - 10, y + 20, left + LICON + 10, y + height - 20)
        drawing.cuts("mcon", left, y + 60, left + LICON, y + height - 60, MCON, MCON_SPACE)
        columns.append((middle, drawing.box("m1", left - 40, y, left + LICON + 40, y + height)))
        if index < fingers:
            gate_left = middle + STAGE2_CONTACT // 2
            drawing.box("poly", gate_left, y - 130, gate_left + length, y + height + BAR_GAP)
    return columns


def bar(drawing, x1, x2, y):
    """Gate bar above an island, its bottom at y."""
    drawing.box("poly", x1, y, x2, y + BAR)


def bar_contact(drawing, x, y):
    """Contact stack on a gate bar up to an m1 pad, centred at x."""
    drawing.cuts("licon", x - 85, y + 90, x + 85, y + 260, LICON, LICON_SPACE)
    drawing.box("npc", x - 200, y - 20, x + 200, y + BAR + 20)
    drawing.box("li", x - 125, y + 10, x + 125, y + BAR - 10)
    drawing.cuts("mcon", x - 85, y + 90, x + 85, y + 260, MCON, MCON_SPACE)
    drawing.box("m1", x - 160, y + 20, x + 160, y + BAR - 20)
    return x, y + BAR // 2


def draw_stage2(drawing, bottom, spine, points):
    plans, centre_row = stage2_rows()
    unit = extent(STAGE2_KIND, STAGE2_L)
    height = STAGE2_W * 1000
    risers = {}
    right = 0
    jumper = None

    for row, plan in enumerate(plans):
        base = bottom + row * STAGE2_ROW
        y = base + STAGE2_DIFF
        bar_y = y + height + BAR_GAP
        rail_top = base + RAIL
        drains = []
        gate_pads = []
        x = 0
        for role, count in plan:
            # Ring ends, single units with every terminal on VDD
            if role == "dummy":
                source, drain, gate = mos(drawing, STAGE2_KIND, x, y, STAGE2_W, STAGE2_L)
                strap(drawing, drain, gate)
                to_rail(drawing, source, rail_top)
                to_rail(drawing, drain, rail_top)
                x += unit + STAGE2_GAP
                continue

            # Shared-diffusion islands
            columns = island(drawing, x, y, count)
            width = island_width(count)
            bar(drawing, x + 20, x + width - 20, bar_y)
            if role == "spare":
                for middle, box in columns:
                    to_rail(drawing, box, rail_top)
                first, box = columns[0]
                bar_contact(drawing, first, bar_y)
                drawing.box("m1", box[0], box[3] - 100, box[2], bar_y + 100)
            elif role == "array":
                # Sources straight down to the VDD rail, drains on the m2 track
                for index, (middle, box) in enumerate(columns):
                    if index % 2 == 0:
                        to_rail(drawing, box, rail_top)
                    else:
                        via1(drawing, middle, y + DRAIN_TRACK)
                        drains.append(middle)
                gate_pads.append(bar_contact(drawing, columns[0][0], bar_y))
            else:
                # Outputs between their dummy fingers, gates on PARK
                assert len(columns) == len(OUTPUT_CONTACTS)
                outs = []
                for (middle, box), net in zip(columns, OUTPUT_CONTACTS):
                    if net == "VDD":
                        to_rail(drawing, box, rail_top)
                    else:
                        via1(drawing, middle, y + OUT_TRACK)
                        outs.append(middle)
                drawing.box("m2", min(outs) - 160, y + OUT_TRACK - TRACK // 2,
                            max(outs) + 160, y + OUT_TRACK + TRACK // 2)
                out_x = max(outs)
                via2(drawing, out_x, y + OUT_TRACK)
                via3(drawing, out_x, y + OUT_TRACK)
                drawing.box("m3", out_x - 190, y + OUT_TRACK - 350, out_x + 190,
                            y + OUT_TRACK + 350)
                out = (out_x, y + OUT_TRACK)
                park = bar_contact(drawing, columns[len(columns) // 2][0], bar_y)
                stack(drawing, *park)
                risers["PARK"] = park
            x += width + STAGE2_GAP
        row_right = x - STAGE2_GAP
        right = max(right, row_right)

        rail_middle = rail(drawing, "ntap", -RAIL_OVERHANG, row_right + RAIL_OVERHANG, base,
                           spine["VDD"])
        points["VDD"].append(rail_middle)
        implant(drawing, STAGE2_KIND, 0, row_right, y, y + height)

        # Drain track to its spine
        if drains:
            drawing.box("m2", spine["DRAIN"] - 185, y + DRAIN_TRACK - TRACK // 2,
                        max(drains) + 160, y + DRAIN_TRACK + TRACK // 2)
            via2(drawing, spine["DRAIN"], y + DRAIN_TRACK)
            points["DRAIN"].append(y + DRAIN_TRACK)

        # Gate bar from its first pad to the spine, any later bar of the row
        # through an m3 jumper to the bar of the row above
        if gate_pads:
            pad_x, pad_y = gate_pads[0]
            via1(drawing, pad_x, pad_y)
            drawing.box("m2", spine["GATE"] - 185, pad_y - TRACK // 2, pad_x + 160,
                        pad_y + TRACK // 2)
            via2(drawing, spine["GATE"], pad_y)
            points["GATE"].append(pad_y)
        if jumper is not None:
            pad_x, pad_y = bar_contact(drawing, jumper[0], bar_y)
            stack(drawing, pad_x, pad_y)
            riser(drawing, pad_x, jumper[1], pad_y)
            jumper = None
        if row == centre_row:
            assert len(gate_pads) == 2
            stack(drawing, *gate_pads[1])
            jumper = gate_pads[1]

    top = bottom + (len(plans) - 1) * STAGE2_ROW + STAGE2_DIFF + height + 630
    drawing.box("nwell", -RAIL_OVERHANG - 400, bottom - 400, right + RAIL_OVERHANG + 400,
                top + 300)
    return top + 300, right, risers, out


# ---------------------------------------------------------------------------
# Control, boost amplifier and compensation capacitor
# ---------------------------------------------------------------------------

def lvtn(drawing, x1, y1, x2, y2):
    drawing.cell.shapes(drawing.layout.layer(*LVTN)).insert(db.Box(x1, y1, x2, y2))


def device_row(drawing, devices, kind, y):
    """Fingers left to right from x = 0, bottoms aligned at y.

    Each finger is a device of its own. Neighbouring low-threshold devices
    share one LVTN shape, which keeps the marker's spacing rule.
    """
    placed = []
    runs = []
    x = 0
    for name, w, l, drain_net, gate_net, source_net, fingers, low in devices:
        for _ in range(fingers):
            source, drain, gate = mos(drawing, kind, x, y, w, l)
            placed.append((name, w, (source, source_net), (drain, drain_net), (gate, gate_net)))
            right = x + extent(kind, l)
            if low:
                if runs and runs[-1][2] == len(placed) - 1:
                    runs[-1] = (runs[-1][0], max(runs[-1][1], w), len(placed), right)
                else:
                    runs.append((x, w, len(placed), right))
            x = right + DEVICE_GAP
    tallest = int(max(device[1] for device in devices) * 1000)
    implant(drawing, kind, 0, x - DEVICE_GAP, y, y + tallest)
    for left, w, _, right in runs:
        lvtn(drawing, left - LVTN_ENCLOSE, y - LVTN_ENCLOSE, right + LVTN_ENCLOSE,
             y + int(w * 1000) + LVTN_ENCLOSE)
    return placed, x - DEVICE_GAP


def draw_control(drawing, bottom, spine, points, risers):
    width = {"p": max(device[1] for device in PMOS), "n": max(device[1] for device in NMOS)}
    # PARK rises from the array below, so it takes the lowest track and its
    # riser meets no drop coming down from the NMOS row. NA keeps an empty
    # track beside it in every channel.
    w_nets = ["PARK"] + quiet(ordered([device[3] for device in NMOS] + [device[5] for device in NMOS]
                                      + ["DCAP"], ("VDD", "VSS", "PARK")), "NA")
    # IBIAS on the highest gate track between empty tracks, so no gate drop
    # crosses it and no switching net runs beside it. Beside ACTB and the
    # amplifier's AX it kicked the comparator's bias at every boost edge.
    v_nets = quiet(ordered((device[4] for device in NMOS if device[4] != "IBIAS"), ()), "NA") + \
        [SPACER, SPACER + " ", "IBIAS", SPACER + "  "]
    u_nets = quiet(ordered([device[3] for device in PMOS] + [device[5] for device in PMOS]), "NA")
    t_nets = quiet(ordered((device[4] for device in PMOS), ()), "NA")

    # NMOS row over the bottom channel
    channel_w = Channel(w_nets, bottom)
    n_rail = channel_w.top + 600
    n_y = n_rail + RAIL + 400
    n_devices, n_right = device_row(drawing, NMOS, "nfet_01v8", n_y)
    n_top = n_y + int(width["n"] * 1000) + 730

    # PMOS row over the gate and drain channels
    channel_v = Channel(v_nets, n_top + CHANNEL_GAP)
    channel_u = Channel(u_nets, channel_v.top)
    p_rail = channel_u.top + 800
    p_y = p_rail + RAIL + 400
    p_devices, p_right = device_row(drawing, PMOS, "pfet_01v8", p_y)
    p_top = p_y + int(width["p"] * 1000) + 730
    channel_t = Channel(t_nets, p_top + CHANNEL_GAP)

    # Terminals: supplies to the rail, signals down or up to a channel
    for devices, rail_top, supply, below, above in (
            (n_devices, n_rail + RAIL, "VSS", channel_w, channel_v),
            (p_devices, p_rail + RAIL, "VDD", channel_u, channel_t)):
        for name, w, source, drain, gate in devices:
            for box, net in (source, drain):
                if net == supply:
                    to_rail(drawing, box, rail_top)
                    continue
                x, y = centre(box)
                stack(drawing, x, y)
                below.drop(drawing, net, x, y)
            box, net = gate
            x, y = centre(box)
            stack(drawing, x, y)
            above.drop(drawing, net, x, y)

    # Array riser lands on the lowest track of the bottom channel
    for net, (x, y) in risers.items():
        assert channel_w.track[net] == min(channel_w.track.values())
        channel_w.drop(drawing, net, x, y)

    # Compensation capacitor right of the rows, top plates on DCAP
    side = CAP_SIDE * 1000
    cap_left = max(n_right, p_right) + 4000
    cap_bottom = n_rail + RAIL + 1500
    plates = []
    for index in range(CAP_PLATES):
        x = cap_left + index * (side + CAP_GAP)
        plates.append(mim(drawing, x, cap_bottom, CAP_SIDE, CAP_SIDE))
    drawing.box("m3", plates[0][0][0], plates[0][0][1], plates[-1][0][2], plates[-1][0][3])
    cap_middle = cap_bottom + side // 2
    landing = plates[0][0][0] - 2000
    drawing.box("m4", landing - 165, cap_middle - 500, plates[-1][1][2], cap_middle + 500)
    via3(drawing, landing, cap_middle)
    channel_w.drop(drawing, "DCAP", landing, cap_middle)
    tab_x = plates[0][0][0] + 1500
    drawing.box("m3", tab_x - 500, n_rail + RAIL // 2, tab_x + 500, plates[0][0][1] + 100)
    stack(drawing, tab_x, n_rail + RAIL // 2)
    cap_right = plates[-1][0][2]

    # Rails
    points["VSS"].append(rail(drawing, "ptap", -RAIL_OVERHANG, n_right + RAIL_OVERHANG, n_rail,
                              spine["VSS"]))
    drawing.box("m1", n_right, n_rail, tab_x + 300, n_rail + RAIL)
    points["VDD"].append(rail(drawing, "ntap", -RAIL_OVERHANG, p_right + RAIL_OVERHANG, p_rail,
                              spine["VDD"]))
    drawing.box("nwell", -RAIL_OVERHANG - 400, p_rail - 400, p_right + RAIL_OVERHANG + 400,
                p_top)

    for channel in (channel_w, channel_v, channel_u, channel_t):
        channel.finish(drawing, spine, points)
    return max(channel_t.top, plates[-1][0][3]), cap_right


# ---------------------------------------------------------------------------
# Module
# ---------------------------------------------------------------------------

def draw(layout):
    drawing = Drawing(layout, "mirror_chain_array")
    spine = {net: SPINE_FIRST - index * SPINE_PITCH for index, net in enumerate(SPINES)}
    points = {net: [] for net in SPINES}

    stage1_top, stage1_right = draw_stage1(drawing, spine, points)
    stage2_bottom = stage1_top + STAGE_GAP + 400
    stage2_top, stage2_right, risers, out = draw_stage2(drawing, stage2_bottom, spine, points)
    _, control_right = draw_control(drawing, stage2_top + 2000, spine, points, risers)

    # Spines, the port nets carried to the top edge
    extent_box = drawing.cell.bbox()
    left = extent_box.left - MARGIN
    bottom = extent_box.bottom - MARGIN
    right = max(extent_box.right, stage1_right, stage2_right + 3 * VM_CLEAR,
                control_right) + MARGIN
    top = extent_box.top + MARGIN
    ports = {}
    for net, ys in points.items():
        if not ys:
            continue
        reach = top if net in PORTS else max(ys)
        riser(drawing, spine[net], min(ys) - 165, reach)
        if net in PORTS:
            x = spine[net]
            drawing.box("m3", x - PORT_WIDTH // 2, top - MARGIN, x + PORT_WIDTH // 2, top)
            drawing.label("m3", net, x, top - PORT_WIDTH // 2)
            ports[net] = [("m3", (x - PORT_WIDTH // 2, top - MARGIN, x + PORT_WIDTH // 2, top))]

    # V_m leaves the array across its rows to the lower edge, runs below it
    # and rises beside it, so it never runs along a drain or gate track
    out_x, out_y = out
    half = OUT_WIDTH // 2
    low = stage2_bottom - 400 - STAGE_GAP // 2
    side = stage2_right + RAIL_OVERHANG + 400 + VM_CLEAR
    drawing.box("m4", out_x - half, low - half, out_x + half, out_y + half)
    drawing.box("m4", out_x - half, low - half, side + half, low + half)
    drawing.box("m4", side - half, low - half, side + half, out_y + half)
    box = drawing.box("m4", side - half, out_y - half, right, out_y + half)
    drawing.label("m4", "VM", right - OUT_WIDTH // 2, out_y)
    ports["VM"] = [("m4", (right - MARGIN, box[1], right, box[3]))]
    drawing.box("boundary", left, bottom, right, top)

    # Origin at the lower left
    drawing.cell.transform(db.Trans(-left, -bottom))
    for net, places in ports.items():
        ports[net] = [(layer, (x1 - left, y1 - bottom, x2 - left, y2 - bottom))
                      for layer, (x1, y1, x2, y2) in places]
    return drawing.cell, ports
