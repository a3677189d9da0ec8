# ---------------------------------------------------------------------------
# trim.py -- trimmed MIM array and monitor reset switch
# ---------------------------------------------------------------------------

import math

import klayout.db as db

from devices import Drawing, KINDS, LICON, LICON_SPACE, VIA3, VIA3_SPACE, mos, via1, via2, via3

# ---------------------------------------------------------------------------
# Array and unit
# ---------------------------------------------------------------------------

FIXED_UNITS = 7
BITS        = (1, 2, 4, 8, 16)

UNIT        = 2500          # capm side, nm
GAP_X       = 1800
GAP_Y       = 2600          # room for TRACK_ROOM tracks
PITCH_X     = UNIT + GAP_X
PITCH_Y     = UNIT + GAP_Y
PLATE       = 140           # m3 enclosure of capm
TAB         = 405           # m3 beyond capm on the tab side
VIA_X       = 240           # via2 and via3 centre beyond capm
STRIP_WIDTH = 400

# ---------------------------------------------------------------------------
# Unit switch, substrate rail and gate tracks, from the capm corner
# ---------------------------------------------------------------------------

# capm.10 keeps nwell, diff, tap, poly, li1 and met1 from under a plate, so
# each switch stands in the column gap beside its tab and the rail and the
# gate tracks run in the gap below the row. A track under an off unit's
# floating plate would also add to the charge it keeps and cut the reach.

SWITCH_L    = 150
RAIL_Y      = -700          # li-only ptap rail in the gap below every row
RAIL_HEIGHT = 400
TRACK_FIRST = -1000         # gate tracks below the rail
TRACK_PITCH = 420
TRACK_WIDTH = 280
TRACK_ROOM  = 4             # tracks that fit between the rows of plates

# Antenna tie-downs. A track with a single gate on it is near the kit's
# ratio of 400 on m2, so every track ends in an n+ diffusion at its bus end.
# The diffusion carries no diode marker, so it extracts as wiring: ngspice 45
# stalls on the kit's pw2nd_05v5 model once a track sits 0.1 V below VSS
# after a VDD loss, and Magic's antenna check counts any diffusion outside a
# transistor as a tie-down.
TIE       = 450           # diffusion side
TIE_Y     = -1630         # clear of the rail, between the tracks
TIE_X     = 400           # left of the bit's own bus

# ---------------------------------------------------------------------------
# Buses, reset switch and margins
# ---------------------------------------------------------------------------

BUS_OFFSET  = 2000          # first bus line beyond the array's last capm
BUS_PITCH   = 800
BUS_WIDTH   = 400
SPINE_SPACE = 1800          # reset drain left of the array, clear of capm.11
RESET_TIE = 700           # gate pad to the tie-down centre
MARGIN      = 2000

NETS = ["VSS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

def grid_size(active):
    """Smallest odd grid, square or one column pair wider, that holds the units."""
    rows = 3
    while True:
        for columns in (rows, rows + 2):
            if rows * columns >= active:
                return rows, columns
        rows += 2


def placement(fixed=FIXED_UNITS):
    """Net of every cell of the active field, or None for a dummy.

    Bit 0 takes the centre and every other group takes point-symmetric
    pairs, handed out in turn from the centre outwards so that each group
    spreads over the whole field. An odd fixed unit keeps a dummy partner.
    """
    rows, columns = grid_size(fixed + sum(BITS))
    centre = (rows // 2, columns // 2)
    cells = [[None] * columns for _ in range(rows)]
    cells[centre[0]][centre[1]] = "TRIM0"

    def mirror(row, column):
        return rows - 1 - row, columns - 1 - column

    halves = [(row, column) for row in range(rows) for column in range(columns)
              if (row, column) < mirror(row, column)]
    halves.sort(key=lambda cell: (math.hypot((cell[0] - centre[0]) * PITCH_Y,
                                             (cell[1] - centre[1]) * PITCH_X),
                                  cell))

    needs = {"TRIM1": 1, "TRIM2": 2, "TRIM3": 4, "TRIM4": 8, "VSS": (fixed + 1) // 2}
    total = sum(needs.values())
    given = {net: 0 for net in needs}
    fixed_pairs = []
    for index, cell in enumerate(halves[:total]):
        net = max(needs, key=lambda name: (needs[name] * (index + 1) / total - given[name],
                                           needs[name]))
        given[net] += 1
        cells[cell[0]][cell[1]] = net
        partner = mirror(*cell)
        cells[partner[0]][partner[1]] = net
        if net == "VSS":
            fixed_pairs.append(partner)

    if fixed % 2:
        row, column = fixed_pairs[-1]
        cells[row][column] = None
    return cells



# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

def centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def stack(drawing, x, y, top="m3"):
    via1(drawing, x, y)
    via2(drawing, x, y)
    if top == "m4":
        via3(drawing, x, y)
        # Lone m3 landing is under the minimum area, so stretch it away from RESET
        drawing.box("m3", x - 190, y - 160, x + 190, y + 500)


def mcon(drawing, x, y):
    drawing.box("mcon", x - 85, y - 85, x + 85, y + 85)
    drawing.box("m1", x - 115, y - 145, x + 115, y + 145)


def rail(drawing, x1, x2, y):
    """ptap strip on li alone, its contact row on the 5 nm grid."""
    for right in range(x2, x2 + 20, 5):
        inner = right - x1 - 240
        columns = (inner + LICON_SPACE) // (LICON + LICON_SPACE)
        width = columns * LICON + (columns - 1) * LICON_SPACE
        if (2 * x1 + inner - width) % 10 == 0:
            break
    drawing.box("tap", x1, y, right, y + RAIL_HEIGHT)
    drawing.box("psdm", x1 - 125, y - 125, right + 125, y + RAIL_HEIGHT + 125)
    drawing.cuts("licon", x1 + 120, y + 60, right - 120, y + RAIL_HEIGHT - 60, LICON, LICON_SPACE)
    drawing.box("li", x1 + 40, y + 20, right - 40, y + RAIL_HEIGHT - 20)


def switch(drawing, drain_x, y, gate, drain_side="right"):
    """Minimum nfet_01v8 with its drain contact column centred on drain_x,
    the drain on the given side of the gate."""
    sd = KINDS["nfet_01v8"]["sd"]
    if drain_side == "right":
        x = drain_x - (2 * sd + SWITCH_L - 40 - LICON // 2 - 20)
    else:
        x = drain_x - (60 + LICON // 2)
    left, right, gate_box = mos(drawing, "nfet_01v8", x, y, 0.42, SWITCH_L / 1000, gate=gate)
    source, drain = (left, right) if drain_side == "right" else (right, left)
    return x, source, drain, gate_box


def tie_source(drawing, source, rail_edge):
    """li from the source contacts into the rail's li past its near edge."""
    drawing.box("li", source[0] + 30, min(source[1] + 20, rail_edge - 60), source[2] - 30,
                max(source[3] - 20, rail_edge + 60))


def tie_down(drawing, x, y, implant=True):
    """n+ antenna tie-down centred at (x, y), reached on m1. A row of them
    closer than the nsdm spacing draws one implant strip instead."""
    half = TIE // 2
    drawing.box("diff", x - half, y - half, x + half, y + half)
    if implant:
        drawing.box("nsdm", x - half - 125, y - half - 125, x + half + 125, y + half + 125)
    drawing.box("licon", x - LICON // 2, y - LICON // 2, x + LICON // 2, y + LICON // 2)
    drawing.box("li", x - LICON // 2 - 80, y - LICON // 2 - 80, x + LICON // 2 + 80,
                y + LICON // 2 + 80)
    mcon(drawing, x, y)


def unit(drawing, x, y, net, track_y):
    """One array unit at capm corner (x, y) with its switch beside the tab.

    The switch drain rises to the bottom plate on the tab, its source goes
    down to the rail below the row, and a bit's gate goes down to its track.
    A fixed unit or a dummy (net None) keeps a shorted dummy switch that
    holds the plate on VSS. An active unit takes a column of via3 under its
    V_m strip, and a dummy ties its top plate to its tab by a via3 pair.
    """
    right = x + UNIT
    top = y + UNIT
    drawing.box("capm", x, y, right, top)
    drawing.box("m3", x - PLATE, y - PLATE, right + TAB, top + PLATE)

    if net is None:
        for via_x in (right - VIA_X, right + VIA_X):
            drawing.box("via3", via_x - 100, top - VIA_X - 100, via_x + 100, top - VIA_X + 100)
        drawing.box("m4", right - TAB, top - TAB, right + TAB, top - TAB + 330)
    else:
        middle = x + UNIT // 2
        drawing.cuts("via3", middle - 100, y + 200, middle + 100, top - 200, VIA3, VIA3_SPACE)

    # Switch and bottom-plate stack; the gate contact sits above the channel,
    # so the source li and the gate and drain m1 all drop straight down
    rail_y = y + RAIL_Y
    rail_middle = rail_y + RAIL_HEIGHT // 2
    _, source, drain, gate = switch(drawing, right + VIA_X, y, "top", drain_side="left")
    stack(drawing, *centre(drain))
    tie_source(drawing, source, rail_y + RAIL_HEIGHT)
    gate_x = centre(gate)[0]
    if track_y is None:
        drawing.box("m1", gate_x - 85, rail_middle, gate_x + 85, gate[3])
        mcon(drawing, gate_x, rail_middle)
        drain_x = centre(drain)[0]
        drawing.box("m1", drain[0], rail_middle, drain[2], drain[3])
        mcon(drawing, drain_x, rail_middle)
    else:
        drawing.box("m1", gate_x - 85, track_y, gate_x + 85, gate[3])
        via1(drawing, gate_x, track_y)


# ---------------------------------------------------------------------------
# Module
# ---------------------------------------------------------------------------

def draw(layout, fixed=FIXED_UNITS):
    drawing = Drawing(layout, "trim_array")
    field = placement(fixed)
    rows, columns = len(field) + 2, len(field[0]) + 2
    array_right = (columns - 1) * PITCH_X + UNIT
    bus = {net: array_right + BUS_OFFSET + index * BUS_PITCH for index, net in enumerate(NETS)}
    spine = -SPINE_SPACE
    wires = []

    # Units and the gate tracks below each active row
    track_left = PITCH_X
    top_track = {}
    for row in range(rows):
        y = row * PITCH_Y
        nets = [None] * columns
        if 0 < row < rows - 1:
            nets[1:-1] = field[row - 1]
        bits = sorted({net for net in nets if net and net != "VSS"}, key=NETS.index)
        assert len(bits) <= TRACK_ROOM
        tracks = {net: y + TRACK_FIRST - index * TRACK_PITCH for index, net in enumerate(bits)}
        for column, net in enumerate(nets):
            unit(drawing, column * PITCH_X, y, net, tracks.get(net))
        for net, track_y in tracks.items():
            drawing.box("m2", track_left, track_y - TRACK_WIDTH // 2,
                        bus[net] + 185, track_y + TRACK_WIDTH // 2)
            via2(drawing, bus[net], track_y)
            top_track[net] = track_y
            tie_x = bus[net] - TIE_X
            tie_down(drawing, tie_x, y + TIE_Y, implant=False)
            drawing.box("m1", tie_x - 85, min(track_y, y + TIE_Y),
                        tie_x + 85, max(track_y, y + TIE_Y))
            via1(drawing, tie_x, track_y)
        if tracks:
            ends = [bus[net] - TIE_X for net in tracks]
            reach = TIE // 2 + 125
            drawing.box("nsdm", min(ends) - reach, y + TIE_Y - reach, max(ends) + reach,
                        y + TIE_Y + reach)
    for net in NETS[1:]:
        wires.append((net, bus[net], top_track[net] + 165))

    # V_m bus in the gap below the top row of dummies
    bus_y = (rows - 1) * PITCH_Y - PLATE - (GAP_Y - 2 * PLATE) // 2
    strip_bottom = PITCH_Y
    for column in range(1, columns - 1):
        strip_x = column * PITCH_X + UNIT // 2
        drawing.box("m4", strip_x - STRIP_WIDTH // 2, strip_bottom,
                    strip_x + STRIP_WIDTH // 2, bus_y + STRIP_WIDTH // 2)
    strip_left = spine - STRIP_WIDTH // 2
    drawing.box("m4", strip_left, bus_y - STRIP_WIDTH // 2,
                strip_x + STRIP_WIDTH // 2, bus_y + STRIP_WIDTH // 2)

    # Reset switch left of the bus, tied to the top rail, with an antenna
    # tie-down below its gate because RESET leaves on a long m3 run
    reset_left, source, drain, gate = switch(drawing, spine, bus_y - 210, "bottom")
    tie_source(drawing, source, (rows - 1) * PITCH_Y + RAIL_Y)
    stack(drawing, *centre(drain), top="m4")
    stack(drawing, *centre(gate))
    wires.append(("RESET", *centre(gate)))
    gate_x = centre(gate)[0]
    tie_down(drawing, gate_x, gate[1] - RESET_TIE)
    drawing.box("m1", gate_x - 85, gate[1] - RESET_TIE, gate_x + 85, gate[1] + 10)

    # Substrate rails, tied to the VSS bus
    for row in range(rows):
        y = row * PITCH_Y + RAIL_Y
        rail(drawing, reset_left - 200, bus["VSS"] + 300, y)
        mcon(drawing, bus["VSS"], y + RAIL_HEIGHT // 2)
        stack(drawing, bus["VSS"], y + RAIL_HEIGHT // 2)
    wires.append(("VSS", bus["VSS"], y + RAIL_HEIGHT // 2 + 165))

    # Outline and ports
    extent = drawing.cell.bbox()
    left = extent.left - MARGIN
    bottom = extent.bottom - MARGIN
    right = extent.right + MARGIN
    top = extent.top + MARGIN
    ports = {}
    for net, x, y in wires:
        drawing.box("m3", x - BUS_WIDTH // 2, bottom, x + BUS_WIDTH // 2, y)
        drawing.label("m3", net, x, bottom + BUS_WIDTH // 2)
        ports[net] = [("m3", (x - BUS_WIDTH // 2, bottom, x + BUS_WIDTH // 2, bottom + MARGIN))]
    box = drawing.box("m4", left, bus_y - STRIP_WIDTH // 2, strip_left,
                      bus_y + STRIP_WIDTH // 2)
    drawing.label("m4", "VM", left + STRIP_WIDTH // 2, bus_y)
    ports["VM"] = [("m4", box)]
    drawing.box("boundary", left, bottom, right, top)

    # Origin at the lower left
    shift = db.Trans(-left, -bottom)
    drawing.cell.transform(shift)
    for net, points in ports.items():
        ports[net] = [(layer, (x1 - left, y1 - bottom, x2 - left, y2 - bottom))
                      for layer, (x1, y1, x2, y2) in points]
    return drawing.cell, ports
