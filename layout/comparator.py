# ---------------------------------------------------------------------------
# comparator.py -- comparator pair, loads and bias rows
# ---------------------------------------------------------------------------

import klayout.db as db

from devices import (Drawing, KINDS, LICON, LICON_SPACE, MCON, MCON_SPACE, mos, tap, via1,
                     via2, via3)

# ---------------------------------------------------------------------------
# Unit counts
# ---------------------------------------------------------------------------

PAIR_UNITS     = 4              # XM1, XM2 each
LOAD_UNITS     = 2              # XM3, XM4 each
TAIL_UNITS     = 12             # XMtail
BIAS_P_UNITS   = 2              # XMbp
GAIN_P_UNITS   = 8              # XM7
BIAS_N_UNITS   = 2              # XMbn

# ---------------------------------------------------------------------------
# Unit sizes, um
# ---------------------------------------------------------------------------

PAIR_W         = 8
PAIR_L         = 1
LOAD_W         = 1
LOAD_L         = 8
GAIN_N_W       = 0.42           # XM6
GAIN_N_L       = 3.4
CLAMP_W        = 0.42           # XMxoff
CLAMP_L        = 0.5
SOURCE_W       = 1              # PMOS current sources
SOURCE_L       = 2

# ---------------------------------------------------------------------------
# Bias and logic rows, name, width, length, drain, gate, source
# ---------------------------------------------------------------------------

TAIL = ("XMtail", SOURCE_W, SOURCE_L, "TAIL", "PB", "VDD")
BIAS = ("XMbp",   SOURCE_W, SOURCE_L, "PB",   "PB", "VDD")

# the diode between the two halves of the tail
SOURCE_ROW = ([TAIL] * (TAIL_UNITS // 2) + [BIAS] * BIAS_P_UNITS
              + [TAIL] * (TAIL_UNITS - TAIL_UNITS // 2))

GAIN_ROW = [("XM7", SOURCE_W, SOURCE_L, "Y", "PB", "VDD")] * GAIN_P_UNITS + [
    ("XMenp",  0.42, 0.5, "ENB", "EN", "VDD"),
    ("XMboff", 0.42, 0.5, "PB",  "EN", "VDD"),
    ("XMyoff", 0.42, 0.5, "Y",   "EN", "VDD"),
    ("XMop",   0.84, 0.5, "OUT", "Y",  "VDD"),
]

NMOS_ROW = [("XMenn", 0.42, 0.5, "ENB", "EN", "VSS")] + [
    ("XMbn",   1,    4,   "NB",  "IBIAS", "VSS")] * BIAS_N_UNITS + [
    ("XMbsw",  1,    0.5, "PB",   "EN",  "NB"),
    ("XMtoff", 0.42, 0.5, "TAIL", "ENB", "VSS"),
    ("XMon",   0.42, 0.5, "OUT",  "Y",   "VSS"),
]

# ---------------------------------------------------------------------------
# Matched devices, A on the first net, B on the second
# ---------------------------------------------------------------------------

# The pair is one diffusion, so neighbours of one role share a drain. A
# dummy gate (O) ends the diffusion on each side and shares the end A's
# drain, so every pair finger has a gate beyond each of its terminals. The
# dummies' gates are on VDD, above any pair source. Each load stands under
# the pair drain of its own net, which gives the load order ABBA.
PAIR_ORDER     = "OABBAABBAO"
PAIR_NETS      = {"A": ("D", "INP"), "B": ("X", "INM"), "O": ("D", "VDD")}
LOAD_ORDER     = "ABBA"
LOAD_NETS      = {"A": "D", "B": "X"}

# ---------------------------------------------------------------------------
# Geometry, nm
# ---------------------------------------------------------------------------

RAIL           = 400
RAIL_OVERHANG  = 300
DIFF_GAP       = 400            # rail to diffusion
GATE_PAD       = 630            # diffusion edge to the far side of its gate pad
PAD_CENTRE     = 455            # diffusion edge to a pair gate contact
DEVICE_GAP     = 600
TRACK_PITCH    = 700
VIA_PAD        = 165            # half width of an m3 via pad
M3_SPACE       = 300
LINK_SEARCH    = 3000
LINK_STEP      = 20
CHANNEL_GAP    = 700
WELL_MARGIN    = 400
SPINE_GAP      = 2000
SPINE_PITCH    = 800
PORT_WIDTH     = 400
VM_WIDTH       = 400
MARGIN         = 2000

END_SD         = 320            # pair diffusion beyond the outer gates
SHARED_SD      = 340            # pair diffusion between two gates
COLUMN_SD      = 470            # vertical devices, diffusion beyond the gate
ISLAND_GAP     = 400            # pair to its dummy islands
TAP_GAP        = 500            # dummy island to the well tap
TAP_WIDTH      = 400
PAIR_TO_LOADS  = 1200           # pair diffusion to the load drains
D_TRACK        = 1500           # m2 tracks over the pair, from its diffusion edge
TAIL_TRACK     = 4500
OFF_TRACK      = 6500           # VDD to the dummy gates
Y_LANDING      = 250            # Y via above the load drains
TAIL_RISER     = 1000           # right of the well
VREF_RISER     = 3000
# XM6 and XMxoff right of the first B load; 1.3 um left 0.34 um of select
# spacing (0.38 needed) once the loads grew to w=1
GAIN_N_OFFSET  = 1550
CLAMP_OFFSET   = 3000
BRIDGE_HEIGHT  = 400
BRIDGE_OFFSET  = 1000           # above the load gates' lower edge
SIDE_TAP       = 1800           # dummy load to the outer edge of its tap
SIDE_TAP_WIDTH = 500

PORTS = {"INP": "VM", "INM": "VREF", "OUT": "COMPOUT", "EN": "EN", "IBIAS": "IBIAS",
         "VDD": "VDD", "VSS": "VSS"}
SUPPLIES = ("VDD", "VSS")


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def nm(value):
    return int(round(value * 1000))


def extent(kind, length):
    return 2 * KINDS[kind]["sd"] + nm(length)


def stack(drawing, x, y):
    via1(drawing, x, y)
    via2(drawing, x, y)


def reach(drawing, terminal, y):
    """m1 column of a terminal carried up or down to y."""
    drawing.box("m1", terminal[0], min(y, terminal[1]), terminal[2], max(y, terminal[3]))


def tie(drawing, gate, drain):
    """Gate pad joined to the drain column beside it."""
    drawing.box("m1", min(gate[0], drain[0]), gate[1], max(gate[2], drain[2]), gate[3])
    reach(drawing, drain, centre(gate)[1])


def implant(drawing, kind, x1, x2, y1, y2):
    drawing.box(KINDS[kind]["implant"], x1 - 125, y1 - 125, x2 + 125, y2 + 125)


def well(drawing, x1, x2, y1, y2):
    drawing.box("nwell", x1 - RAIL_OVERHANG - WELL_MARGIN, y1, x2 + RAIL_OVERHANG + WELL_MARGIN, y2)


def contact(drawing, x, y1, y2, metal=True):
    """licon column on diffusion at x from y1 to y2, li over it, and an
    mcon and m1 pad over all of it unless metal is False."""
    drawing.cuts("licon", x - LICON // 2, y1, x + LICON // 2, y2, LICON, LICON_SPACE)
    drawing.box("li", x - LICON // 2 - 10, y1 - 80, x + LICON // 2 + 10, y2 + 80)
    if metal:
        drawing.cuts("mcon", x - MCON // 2, y1, x + MCON // 2, y2, MCON, MCON_SPACE)
        return drawing.box("m1", x - 145, y1 - 70, x + 145, y2 + 70)
    return None


def landing(drawing, x, y):
    """mcon from an li column to an m1 pad at (x, y)."""
    drawing.box("mcon", x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2)
    return drawing.box("m1", x - 145, y - 145, x + 145, y + 145)


def poly_contact(drawing, x, y):
    """Gate contact centred at (x, y) on poly drawn by the caller."""
    drawing.box("licon", x - LICON // 2, y - LICON // 2, x + LICON // 2, y + LICON // 2)
    drawing.box("npc", x - LICON // 2 - 100, y - LICON // 2 - 100, x + LICON // 2 + 100,
                y + LICON // 2 + 100)
    drawing.box("li", x - LICON // 2 - 80, y - LICON // 2 - 80, x + LICON // 2 + 80,
                y + LICON // 2 + 80)
    drawing.box("mcon", x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2)
    return drawing.box("m1", x - 175, y - 145, x + 175, y + 145)


def column(drawing, x, bottom, w, l, side):
    """NMOS with a vertical channel centred on x, its gate contacted on a
    small tab to one side at the top of the gate.

    Returns the m1 of the lower and upper terminals and of the tab."""
    half = nm(w) // 2
    length = nm(l)
    gate_bottom = bottom + COLUMN_SD
    gate_top = gate_bottom + length
    top = gate_top + COLUMN_SD
    drawing.box("diff", x - half, bottom, x + half, top)
    drawing.box("poly", x - half - 130, gate_bottom, x + half + 130, gate_top)
    lower = contact(drawing, x, bottom + 150, bottom + 320)
    upper = contact(drawing, x, top - 320, top - 150)

    # Tab only as tall as one contact, to keep the gate's field poly small
    sign = 1 if side == "right" else -1
    tab_y = gate_top - 185
    inner = x + sign * (half + 130)
    outer = x + sign * (half + 370 + LICON + 80)
    drawing.box("poly", inner, tab_y - 185, outer, tab_y + 185)
    tab = poly_contact(drawing, x + sign * (half + 370 + LICON // 2), tab_y)
    drawing.box("nsdm", x - half - 125, bottom - 125, x + half + 125, top + 125)
    return lower, upper, tab


class Channel:
    """Horizontal m2 tracks, one a net, reached by m3 risers.

    Nets reached from both sides sit in the middle, those reached only from
    the row below at the bottom and only from the row above at the top, so
    risers from the two rows seldom meet."""

    def __init__(self, bottom, below, above, risers):
        nets = ([net for net in below if net not in above]
                + [net for net in below if net in above]
                + [net for net in above if net not in below])
        nets = [net for index, net in enumerate(nets) if net not in nets[:index]]
        self.track = {net: bottom + TRACK_PITCH // 2 + index * TRACK_PITCH
                      for index, net in enumerate(nets)}
        self.top = bottom + len(nets) * TRACK_PITCH
        self.reach = {net: [] for net in nets}
        self.risers = risers

    def drop(self, drawing, net, x, y):
        track = self.track[net]
        drawing.box("m3", x - 150, min(y, track), x + 150, max(y, track))
        via2(drawing, x, track)
        self.reach[net].append(x)
        self.risers.append((net, x, min(y, track), max(y, track)))

    def finish(self, drawing, spine, points):
        for net, places in self.reach.items():
            track = self.track[net]
            if net in spine:
                places = places + [spine[net]]
                via2(drawing, spine[net], track)
                points[net].append(track)
            drawing.box("m2", min(places) - 185, track - 140, max(places) + 185, track + 140)


def free(risers, net, x, y1, y2):
    """True where an m3 riser of net at x, pads included, clears all others.

    A riser of the same net is shared only when exactly aligned, because a
    near miss leaves notches and overlapping via2 cuts."""
    for other, other_x, other_y1, other_y2 in risers:
        if (other == net and other_x == x) or abs(other_x - x) >= 2 * VIA_PAD + M3_SPACE:
            continue
        if max(other_y1 - y2, y1 - other_y2) - 2 * VIA_PAD < M3_SPACE:
            return False
    return True


def link(drawing, net, low, high, limit):
    """m3 riser joining a net's tracks in two channels, placed where it
    adds the least track and clears every other riser."""
    y1, y2 = low.track[net], high.track[net]
    places = low.reach[net] + high.reach[net]
    middle = (min(places) + max(places)) // 2

    def cost(x):
        return sum(max(0, min(channel.reach[net]) - x, x - max(channel.reach[net]))
                   for channel in (low, high)), abs(x - middle)

    search = range(min(places) - LINK_SEARCH, min(max(places) + LINK_SEARCH, limit), LINK_STEP)
    candidates = [x for x in list(search) + places if free(low.risers, net, x, y1, y2)]
    x = min(candidates, key=cost)
    drawing.box("m3", x - 150, y1, x + 150, y2)
    via2(drawing, x, y1)
    via2(drawing, x, y2)
    low.reach[net].append(x)
    high.reach[net].append(x)
    low.risers.append((net, x, y1, y2))


def terminal_nets(devices, supply):
    sides = [net for device in devices for net in (device[3], device[5]) if net != supply]
    gates = [device[4] for device in devices]
    return sides, gates


# ---------------------------------------------------------------------------
# Bias and logic rows
# ---------------------------------------------------------------------------

def device_row(drawing, kind, devices, base, supply, below, above):
    """Devices over a tap rail at base, sources and drains dropped to the
    channel below and gates raised to the channel above."""
    y = base + RAIL + DIFF_GAP
    x = 0
    for name, w, l, drain_net, gate_net, source_net in devices:
        source, drain, gate = mos(drawing, kind, x, y, w, l)
        for box, net in ((source, source_net), (drain, drain_net)):
            if net == supply:
                reach(drawing, box, base + RAIL - 200)
                continue
            stack(drawing, *centre(box))
            below.drop(drawing, net, *centre(box))
        stack(drawing, *centre(gate))
        above.drop(drawing, gate_net, *centre(gate))
        x += extent(kind, l) + DEVICE_GAP
    right = x - DEVICE_GAP
    height = nm(max(device[1] for device in devices))
    implant(drawing, kind, 0, right, y, y + height)
    tap(drawing, "ntap" if supply == "VDD" else "ptap", -RAIL_OVERHANG, base,
        right + RAIL_OVERHANG, base + RAIL)
    top = y + height + GATE_PAD + 100
    if supply == "VDD":
        well(drawing, 0, right, base - WELL_MARGIN, top)
    return right, top


# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------

def pair_terminals():
    """Net and centre of every terminal of the pair diffusion, from its left
    edge, and the left edge of every gate."""
    roles = PAIR_ORDER
    gate_left = [END_SD + index * (nm(PAIR_L) + SHARED_SD) for index in range(len(roles))]
    centres = [END_SD - 60 - LICON // 2]
    centres += [left + nm(PAIR_L) + SHARED_SD // 2 for left in gate_left[:-1]]
    centres += [gate_left[-1] + nm(PAIR_L) + 60 + LICON // 2]

    # Neighbours with one drain net share it, others share TAIL, and each
    # end terminal takes the net its finger has left
    drains = [PAIR_NETS[role][0] for role in roles]
    inner = [left if left == right else "TAIL" for left, right in zip(drains, drains[1:])]
    first = "TAIL" if inner[0] == drains[0] else drains[0]
    last = "TAIL" if inner[-1] == drains[-1] else drains[-1]
    nets = [first] + inner + [last]
    for index, role in enumerate(roles):
        assert sorted((nets[index], nets[index + 1])) == sorted((PAIR_NETS[role][0], "TAIL"))
    width = gate_left[-1] + nm(PAIR_L) + END_SD
    return list(zip(nets, centres)), gate_left, width


def pair_block(drawing, y, track):
    """Pair diffusion at y with a dummy island and a well tap on each side.

    INP gates are contacted above the row and INM gates below it, so the V_m
    wire on m4 runs alone along the top. Pair drains carry only li up the
    diffusion, with m1 where a via or a drop leaves, to keep D and X light."""
    height = nm(PAIR_W)
    length = nm(PAIR_L)
    terminals, gate_left, width = pair_terminals()
    island = extent("pfet_01v8", PAIR_L)
    drawing.box("diff", 0, y, width, y + height)
    implant(drawing, "pfet_01v8", -ISLAND_GAP - island, width + ISLAND_GAP + island, y, y + height)

    # Gates, contacted on narrow pads so that drops pass between them
    inp, inm, off = [], [], []
    for role, left in zip(PAIR_ORDER, gate_left):
        x = left + length // 2
        if role == "O":
            drawing.box("poly", left, y - 130, left + length, y + height + GATE_PAD)
            pad = poly_contact(drawing, x, y + height + PAD_CENTRE)
            drawing.box("m1", x - 85, y + OFF_TRACK, x + 85, pad[3])
            via1(drawing, x, y + OFF_TRACK)
            off.append(x)
        elif role == "A":
            drawing.box("poly", left, y - 130, left + length, y + height + GATE_PAD)
            pad_y = y + height + PAD_CENTRE
            poly_contact(drawing, x, pad_y)
            stack(drawing, x, pad_y)
            via3(drawing, x, pad_y)
            drawing.box("m3", x - 250, pad_y - 250, x + 250, pad_y + 250)
            inp.append((x, pad_y))
        else:
            drawing.box("poly", left, y - GATE_PAD, left + length, y + height + 130)
            poly_contact(drawing, x, y - PAD_CENTRE)
            via1(drawing, x, y - PAD_CENTRE)
            inm.append(x)

    # Terminals
    drops = []
    for net, x in terminals:
        contact(drawing, x, y + 60, y + height - 60, metal=False)
        if net == "TAIL":
            landing(drawing, x, y + TAIL_TRACK)
            via1(drawing, x, y + TAIL_TRACK)
            continue
        if net == "D":
            landing(drawing, x, y + D_TRACK)
            via1(drawing, x, y + D_TRACK)
        landing(drawing, x, y + 145)
        drops.append((net, x))

    # Dummy islands and well taps
    taps = []
    for side in (-1, 1):
        x = -ISLAND_GAP - island if side < 0 else width + ISLAND_GAP
        source, drain, pad = mos(drawing, "pfet_01v8", x, y, PAIR_W, PAIR_L, gate="bottom")
        tie(drawing, pad, source if side < 0 else drain)
        for box in (source, drain):
            via1(drawing, centre(box)[0], y + TAIL_TRACK)
        tap_x = x - TAP_GAP - TAP_WIDTH if side < 0 else x + island + TAP_GAP
        strip = tap(drawing, "ntap", tap_x, y, tap_x + TAP_WIDTH, y + height)
        via1(drawing, centre(strip)[0], y + TAIL_TRACK)
        taps.append(tap_x)
    left, right = taps[0] - 180, taps[1] + TAP_WIDTH + 180
    drawing.box("nwell", left, y - 200, right, y + height + 200)

    # Tracks over the pair, and the exits of TAIL and INM to the right
    d_places = [x for net, x in terminals if net == "D"]
    drawing.box("m2", min(d_places) - 160, y + D_TRACK - 140, max(d_places) + 160,
                y + D_TRACK + 140)
    tail_x = right + TAIL_RISER
    vref_x = right + VREF_RISER
    drawing.box("m2", taps[0] + TAP_WIDTH // 2 - 160, y + TAIL_TRACK - 140, tail_x + 185,
                y + TAIL_TRACK + 140)
    via2(drawing, tail_x, y + TAIL_TRACK)
    drawing.box("m2", min(inm) - 160, y - PAD_CENTRE - 140, vref_x + 185,
                y - PAD_CENTRE + 140)
    via2(drawing, vref_x, y - PAD_CENTRE)
    track.drop(drawing, "TAIL", tail_x, y + TAIL_TRACK)
    track.drop(drawing, "INM", vref_x, y - PAD_CENTRE)
    return inp, drops, (left, right), (min(off), y + OFF_TRACK)


# ---------------------------------------------------------------------------
# Loads, gain device and clamp
# ---------------------------------------------------------------------------

def load_block(drawing, base, drops, track):
    """Long loads standing under the pair drains, XM6 and XMxoff between
    the two X loads, over a VSS rail at base.

    The load gates are joined by a poly bridge low in the block, and each
    diode load ties its tab to its drain. X is one short m2 link along the
    load drains, through the XM6 tab and the XMxoff drain."""
    length = nm(LOAD_L)
    bottom = base + RAIL + DIFF_GAP
    top = bottom + 2 * COLUMN_SD + length
    middle = len(drops) // 2
    places = drops[:middle] + drops[middle + 1:]
    order = "".join("A" if net == LOAD_NETS["A"] else "B" for net, _ in places)
    assert order == LOAD_ORDER
    pitch = places[1][1] - places[0][1]
    dummies = [places[0][1] - pitch, places[-1][1] + pitch]

    rail_y = base + RAIL - 200
    link_y = top - 235
    gates = []
    x_places = []
    for index, (net, x) in enumerate(places):
        side = "right" if index % 2 == 0 else "left"
        lower, upper, pad = column(drawing, x, bottom, LOAD_W, LOAD_L, side)
        reach(drawing, lower, rail_y)
        drawing.box("m1", x - 115, top - 390, x + 115, top + PAIR_TO_LOADS + 290)
        gates.append(x)
        if net == "D":
            drawing.box("m1", min(upper[0], pad[0]), pad[1], max(upper[2], pad[2]), upper[3])
        else:
            via1(drawing, x, link_y)
            x_places.append(x)
    for x, side in zip(dummies, ("left", "right")):
        lower, upper, pad = column(drawing, x, bottom, LOAD_W, LOAD_L, side)
        drawing.box("m1", min(upper[0], pad[0]), pad[1], max(upper[2], pad[2]), upper[3])
        reach(drawing, lower, rail_y)
        reach(drawing, upper, rail_y)

    # Gate bridge between the active loads
    half = nm(LOAD_W) // 2 + 130
    bridge_y = bottom + COLUMN_SD + BRIDGE_OFFSET
    drawing.box("poly", min(gates) + half, bridge_y, max(gates) - half, bridge_y + BRIDGE_HEIGHT)

    # XM6, drain Y on top, and the clamp
    first = x_places[0]
    x = first + GAIN_N_OFFSET
    lower, upper, pad = column(drawing, x, top - 2 * COLUMN_SD - nm(GAIN_N_L), GAIN_N_W,
                               GAIN_N_L, "right")
    reach(drawing, lower, rail_y)
    reach(drawing, upper, top + Y_LANDING + 130)
    stack(drawing, x, top + Y_LANDING)
    track.drop(drawing, "Y", x, top + Y_LANDING)
    drawing.box("m1", pad[0], pad[1], pad[2], link_y + 130)
    via1(drawing, centre(pad)[0], link_y)
    x_places.append(centre(pad)[0])

    x = first + CLAMP_OFFSET
    lower, upper, pad = column(drawing, x, top - 2 * COLUMN_SD - nm(CLAMP_L), CLAMP_W,
                               CLAMP_L, "right")
    reach(drawing, lower, rail_y)
    via1(drawing, x, link_y)
    x_places.append(x)
    stack(drawing, *centre(pad))
    track.drop(drawing, "ENB", *centre(pad))

    drawing.box("m2", min(x_places) - 160, link_y - 140, max(x_places) + 160, link_y + 140)

    # Rail and side taps, because the loads are too tall for one rail
    left = dummies[0] - SIDE_TAP
    right = dummies[1] + SIDE_TAP
    tap(drawing, "ptap", left, base, right, base + RAIL)
    for x in (left, right - SIDE_TAP_WIDTH):
        tap(drawing, "ptap", x, base + RAIL + DIFF_GAP, x + SIDE_TAP_WIDTH, top)
        drawing.box("psdm", x - 125, base, x + SIDE_TAP_WIDTH + 125, base + RAIL + DIFF_GAP)
        drawing.box("m1", x + 40, base, x + SIDE_TAP_WIDTH - 40, base + RAIL + DIFF_GAP + 200)
    return top, right - RAIL_OVERHANG


# ---------------------------------------------------------------------------
# Module
# ---------------------------------------------------------------------------

def draw(layout):
    assert PAIR_ORDER.count("A") == PAIR_UNITS and PAIR_ORDER.count("B") == PAIR_UNITS
    assert LOAD_ORDER.count("A") == LOAD_UNITS and LOAD_ORDER.count("B") == LOAD_UNITS
    drawing = Drawing(layout, "comparator_array")
    rails = {"VDD": [], "VSS": []}

    # Channel and row heights follow from the nets each row reaches
    source_sides, source_gates = terminal_nets(SOURCE_ROW, "VDD")
    gain_sides, gain_gates = terminal_nets(GAIN_ROW, "VDD")
    nmos_sides, nmos_gates = terminal_nets(NMOS_ROW, "VSS")
    core_nets = ["Y", "ENB", "TAIL", "INM"]

    risers = []
    channels = []
    channel = Channel(0, [], source_sides, risers)
    channels.append(channel)
    base = channel.top + CHANNEL_GAP
    width = 0

    # Bias, gain and logic rows
    for kind, devices, supply, sides, next_sides in (
            ("pfet_01v8", SOURCE_ROW, "VDD", source_gates, gain_sides),
            ("pfet_01v8", GAIN_ROW, "VDD", gain_gates, nmos_sides),
            ("nfet_01v8", NMOS_ROW, "VSS", nmos_gates, core_nets)):
        below = channel
        height = nm(max(device[1] for device in devices))
        row_top = base + RAIL + DIFF_GAP + height + GATE_PAD + 100
        channel = Channel(row_top + CHANNEL_GAP, sides, next_sides, risers)
        channels.append(channel)
        right, top = device_row(drawing, kind, devices, base, supply, below, channel)
        assert top == row_top
        rails[supply].append((base + RAIL // 2, right))
        width = max(width, right)
        base = channel.top + CHANNEL_GAP

    # Loads, then the pair over them, both left of the riser columns
    pair_y = base + RAIL + DIFF_GAP + 2 * COLUMN_SD + nm(LOAD_L) + PAIR_TO_LOADS
    inp, drops, (well_left, well_right), (off_x, off_y) = pair_block(drawing, pair_y, channel)
    load_top, load_right = load_block(drawing, base, drops, channel)
    assert load_top + PAIR_TO_LOADS == pair_y
    rails["VSS"].append((base + RAIL // 2, load_right))
    width = max(width, well_right + VREF_RISER + 500)

    # Internal nets joined between neighbouring channels, and only ports and
    # supplies on spines right of the rows
    first_spine = width + RAIL_OVERHANG + SPINE_GAP
    present = {net for channel in channels for net in channel.track}
    for net in sorted(present - set(PORTS)):
        holding = [channel for channel in channels if net in channel.track]
        for low, high in zip(holding, holding[1:]):
            link(drawing, net, low, high, first_spine - 1000)
    spine = {net: first_spine + index * SPINE_PITCH
             for index, net in enumerate(net for net in PORTS
                                         if net in present or net in SUPPLIES)}
    points = {net: [] for net in spine}
    for channel in channels:
        channel.finish(drawing, spine, points)
    for net, places in rails.items():
        for y, right in places:
            drawing.box("m1", right, y - RAIL // 2, spine[net] + 160, y + RAIL // 2)
            stack(drawing, spine[net], y)
            points[net].append(y)

    # VDD over the pair to its dummy gates
    drawing.box("m2", off_x - 160, off_y - 140, spine["VDD"] + 185, off_y + 140)
    via2(drawing, spine["VDD"], off_y)
    points["VDD"].append(off_y)

    # Outline
    box = drawing.cell.bbox()
    left = box.left - MARGIN
    bottom = box.bottom - MARGIN
    right = box.right + MARGIN
    top = box.top + MARGIN
    ports = {}
    for net, ys in points.items():
        x = spine[net]
        drawing.box("m3", x - 150, bottom, x + 150, max(ys) + 165)
        port = drawing.box("m3", x - PORT_WIDTH // 2, bottom, x + PORT_WIDTH // 2,
                           bottom + MARGIN)
        drawing.label("m3", PORTS[net], x, bottom + PORT_WIDTH // 2)
        ports[PORTS[net]] = [("m3", port)]

    # V_m on m4 from the INP gates to the left edge
    inp_y = inp[0][1]
    drawing.box("m4", left, inp_y - VM_WIDTH // 2, max(x for x, _ in inp) + 165,
                inp_y + VM_WIDTH // 2)
    drawing.label("m4", "VM", left + VM_WIDTH // 2, inp_y)
    ports["VM"] = [("m4", (left, inp_y - VM_WIDTH // 2, left + MARGIN, inp_y + VM_WIDTH // 2))]
    drawing.box("boundary", left, bottom, right, top)

    # Origin at the lower left
    drawing.cell.transform(db.Trans(-left, -bottom))
    for net, places in ports.items():
        ports[net] = [(layer, (x1 - left, y1 - bottom, x2 - left, y2 - bottom))
                      for layer, (x1, y1, x2, y2) in places]
    return drawing.cell, ports
