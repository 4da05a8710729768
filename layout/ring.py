import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met2_label": (69, 5), "met3_label": (70, 5),
}

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def square(cell, name, x, y, size):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# CONTACTS AND VIAS
def mcon(cell, x, y):
    square(cell, "mcon", x, y, 0.17)
    rect(cell, "met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via1(cell, x, y):
    square(cell, "via", x, y, 0.15)
    rect(cell, "met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    rect(cell, "met2", x - 0.15, y - 0.16, x + 0.15, y + 0.16)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.2)
    rect(cell, "met2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
    square(cell, "met3", x, y, 0.34)


def hline(cell, name, x1, x2, y, width):
    rect(cell, name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(cell, name, x, y1, y2, width):
    rect(cell, name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


# TRANSISTOR STRIP
# A strip is one diffusion with gates side by side. Each source or drain column
# gets a li strap that the caller extends to its bus. Gates of one device are
# joined by a poly bar on the contact side and contacted once.
class Strip:
    def __init__(self, cell, x0, bottom, width, lengths, widen=None):
        """widen gives inner columns (1 to len(lengths) - 1) extra width, whose area adds junction to their net."""
        self.cell, self.bottom, self.top = cell, bottom, bottom + width
        self.columns, self.gates = [], []
        widen = widen or {}
        assert all(0 < index < len(lengths) for index in widen)
        x = x0 + 0.145
        for index, length in enumerate(lengths):
            extra = widen.get(index, 0.0)
            self.columns.append(x + extra / 2)
            self.gates.append((x + 0.14 + extra, x + 0.14 + extra + length))
            x += 0.28 + extra + length
        self.columns.append(x)
        self.x0, self.x1 = x0, x + 0.145
        rect(cell, "diff", self.x0, bottom, self.x1, self.top)

        count = max(1, int((width - 0.47) / 0.34 + 1e-6) + 1)
        span = count * 0.17 + (count - 1) * 0.17
        first = bottom + (width - span) / 2
        self.licon_low, self.licon_high = first, first + span
        for x in self.columns:
            for i in range(count):
                square(cell, "licon", x, first + 0.085 + i * 0.34, 0.17)
            vline(cell, "li", x, first - 0.08, first + span + 0.08, 0.17)

    def tab(self, index, y):
        x = self.columns[index]
        vline(self.cell, "li", x, (self.licon_low + self.licon_high) / 2, y, 0.17)

    def tab_mcon(self, index, y):
        self.tab(index, y - 0.085 if y < self.licon_low else y + 0.085)
        mcon(self.cell, self.columns[index], y)

    def poly(self, low, high):
        for x1, x2 in self.gates:
            rect(self.cell, "poly", x1, low, x2, high)

    def contact(self, first, last, below, offset=None):
        """Poly bar over gates first..last on one side, with its contact at the middle gate."""
        x1, x2 = self.gates[first][0], self.gates[last][1]
        if below:
            y = self.bottom - (offset or 0.32)
        else:
            y = self.top + (offset or 0.275)
        middle = self.gates[(first + last + 1) // 2] if last > first else self.gates[first]
        x = (middle[0] + middle[1]) / 2
        rect(self.cell, "poly", min(x1, x - 0.135), y - 0.165, max(x2, x + 0.135), y + 0.165)
        square(self.cell, "licon", x, y, 0.17)
        rect(self.cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        return x, y


# CELL GEOMETRY
CELL_HEIGHT = 11.4
CELL_WIDTH = 26.0
VSS_RAIL = 0.405
LATCH_BUS, OUTP_NBUS, OUTN_NBUS = 0.945, 1.45, 2.45
# Pins, tracks and columns are ordered so that wires side by side carry phases
# close in phase, with one step of 135 degrees where the two halves meet.
# Every pin stays in the upper half of the cell, so the pins of a turned cell
# never meet those of its neighbour across the channel.
TRACK = {"outn": 3.32, "inn": 3.87, "sn": 4.42, "outp": 4.97, "inp": 5.52, "sp": 6.07}
COLUMN = {"outp": 22.4, "inp": 23.0, "sp": 23.6, "outn": 24.2, "inn": 24.8, "sn": 25.4}
PIN = {"sp": 10.3, "inp": 9.45, "outp": 8.6, "sn": 7.75, "inn": 6.9, "outn": 6.05}
GLOBAL = {"vlat": 1.0, "start": 1.65, "bn0": 7.0, "bn1": 7.65, "bn2": 8.3, "bn3": 8.95, "bn4": 9.6}
N_TOP = 2.6
B1_BOTTOM = 6.57
B2_BOTTOM = B1_BOTTOM + 0.92
A2_BOTTOM = B2_BOTTOM + 1.06
A1_BOTTOM = A2_BOTTOM + 0.92
OUTN_STRAP, OUTP_STRAP = B1_BOTTOM + 0.67, A2_BOTTOM + 0.67
NTAP = A1_BOTTOM + 1.07
VREG_RAIL = NTAP + 0.235
NWELL = (B1_BOTTOM - 0.18, NTAP + 0.59)
PMOS_RIGHT = 21.9
BALANCE_WIDTH = 0.22  # um, extra width of the main pair's outn drain column, 0.31 um2 on the 1.4 um strip


def riser(cell, x, y_pad, net):
    mcon(cell, x, y_pad)
    via1(cell, x, y_pad)
    vline(cell, "met2", x, y_pad, GLOBAL[net], 0.3)
    via2(cell, x, GLOBAL[net])
    hline(cell, "met3", 0, x, GLOBAL[net], 0.34)


def track_drop(cell, x, y_pad, net):
    """li from a gate contact up to its M1 track, which runs to the pin column."""
    vline(cell, "li", x, y_pad, TRACK[net] + 0.085, 0.17)
    mcon(cell, x, TRACK[net])
    hline(cell, "met1", x - 0.145, COLUMN[net] + 0.16, TRACK[net], 0.14)
    via1(cell, COLUMN[net], TRACK[net])


def draw_cell():
    cell = layout.create_cell("ring_cell")

    # SUBSTRATE TAP AND VSS RAIL
    rect(cell, "tap", 0.5, 0.2, CELL_WIDTH - 1.0, 0.61)
    rect(cell, "psdm", 0.375, 0.075, CELL_WIDTH - 0.875, 0.735)
    rect(cell, "li", 0.5, 0.24, CELL_WIDTH - 1.0, 0.57)
    x = 0.7
    while x < CELL_WIDTH - 1.2:
        square(cell, "licon", x, VSS_RAIL, 0.17)
        square(cell, "mcon", x, VSS_RAIL, 0.17)
        x += 0.4
    hline(cell, "met1", -0.2, CELL_WIDTH, VSS_RAIL, 0.5)

    # NWELL, WELL TAP AND VREG RAIL
    rect(cell, "nwell", 0.3, NWELL[0], PMOS_RIGHT, NWELL[1])
    rect(cell, "tap", 0.5, NTAP, PMOS_RIGHT - 0.2, NTAP + 0.41)
    rect(cell, "nsdm", 0.375, NTAP - 0.125, PMOS_RIGHT - 0.075, NTAP + 0.535)
    rect(cell, "li", 0.5, NTAP + 0.04, PMOS_RIGHT - 0.2, NTAP + 0.37)
    x = 0.7
    while x < PMOS_RIGHT - 0.3:
        square(cell, "licon", x, NTAP + 0.205, 0.17)
        square(cell, "mcon", x, NTAP + 0.205, 0.17)
        x += 0.4
    hline(cell, "met1", -0.2, CELL_WIDTH, VREG_RAIL, 0.45)

    # NMOS BUSES
    hline(cell, "met1", 11.0, 17.91, LATCH_BUS, 0.14)
    hline(cell, "met1", 17.04, COLUMN["outp"] + 0.16, OUTP_NBUS, 0.14)
    hline(cell, "met1", 15.88, COLUMN["outn"] + 0.16, OUTN_NBUS, 0.14)
    via1(cell, COLUMN["outp"], OUTP_NBUS)
    via1(cell, COLUMN["outn"], OUTN_NBUS)
    buses = {"latch": LATCH_BUS, "outp": OUTP_NBUS, "outn": OUTN_NBUS}

    def nmos(x0, width, lengths, nets, widen=None):
        strip = Strip(cell, x0, N_TOP - width, width, lengths, widen)
        strip.poly(strip.bottom - 0.13, strip.top + 0.11)
        for index, net in enumerate(nets):
            if net == "vss":
                strip.tab(index, 0.5)
            else:
                strip.tab_mcon(index, buses[net])
        return strip

    # NMOS: TAIL, LATCH PAIR, MAIN PAIR, START CLAMP
    tail = nmos(11.0, 1.5, [0.3] * 6, ["vss", "latch"] * 3 + ["vss"])
    latch = nmos(15.3, 1.25, [0.3] * 4, ["latch", "outn", "latch", "outp", "latch"])
    # The outn drain column of the main pair is BALANCE_WIDTH wider than the outp one, so that outn carries the
    # load that the start clamp's drain and gate overlap add to outp (phase_spacing_systematic). The clamp keeps
    # 0.35 um of diffusion spacing to the wider strip.
    main = nmos(18.4, 1.4, [0.15] * 4, ["vss", "outn", "vss", "outp", "vss"], widen={1: BALANCE_WIDTH})
    clamp = nmos(main.x1 + 0.35, 0.5, [0.15], ["outp", "vss"])

    x, y = tail.contact(0, 5, below=False)
    riser(cell, x, y, "vlat")
    x, y = clamp.contact(0, 0, below=False)
    riser(cell, x, y, "start")
    for strip, first, net in ((latch, 0, "outp"), (latch, 2, "outn"), (main, 0, "inp"), (main, 2, "inn")):
        x, y = strip.contact(first, first + 1, below=False)
        track_drop(cell, x, y, net)
    rect(cell, "npc", 10.9, N_TOP + 0.09, 22.0, N_TOP + 0.46)
    rect(cell, "nsdm", tail.x0 - 0.125, tail.bottom - 0.125, clamp.x1 + 0.125, N_TOP + 0.125)

    # PMOS LOADS
    # The unit loads stand in four strips: the sixteen bn4 units of each side on
    # the outer two, the fifteen bn3 to bn0 units on the inner two, which share
    # their gates. Drains of the two outn strips meet on one strap between them,
    # as do those of the two outp strips. Sources run as li up to the well tap.
    outer, inner = [0.85] * 16, [0.85] * 15
    b1 = Strip(cell, 1.0, B1_BOTTOM, 0.42, outer)
    b2 = Strip(cell, 1.0, B2_BOTTOM, 0.42, inner)
    a2 = Strip(cell, 1.0, A2_BOTTOM, 0.42, inner)
    a1 = Strip(cell, 1.0, A1_BOTTOM, 0.42, outer)
    b1.poly(B1_BOTTOM - 0.16, b1.top + 0.13)
    b2.poly(B2_BOTTOM - 0.13, a2.top + 0.13)
    a1.poly(A1_BOTTOM - 0.13, a1.top + 0.16)
    for index in range(17):
        x = b1.columns[index]
        if index % 2:
            b1.tab(index, B2_BOTTOM + 0.2)
            a2.tab(index, A1_BOTTOM + 0.2)
            mcon(cell, x, OUTN_STRAP)
            mcon(cell, x, OUTP_STRAP)
        else:
            vline(cell, "li", x, B1_BOTTOM + 0.21, NTAP + 0.2, 0.17)
    hline(cell, "met1", b1.columns[1] - 0.145, COLUMN["outn"] + 0.16, OUTN_STRAP, 0.14)
    hline(cell, "met1", b1.columns[1] - 0.145, COLUMN["outp"] + 0.16, OUTP_STRAP, 0.14)
    via1(cell, COLUMN["outn"], OUTN_STRAP)
    via1(cell, COLUMN["outp"], OUTP_STRAP)

    x, y = b1.contact(0, 15, below=True)
    riser(cell, x, y, "bn4")
    x, y = a1.contact(0, 15, below=False, offset=0.32)
    riser(cell, x, y, "bn4")
    vline(cell, "met2", x, b1.bottom - 0.32, a1.top + 0.32, 0.3)
    for net, (first, last) in {"bn3": (0, 7), "bn2": (8, 11), "bn1": (12, 13), "bn0": (14, 14)}.items():
        x, y = a2.contact(first, last, below=True)
        riser(cell, x, y, net)

    # PMOS SECONDARY PAIR
    pair = Strip(cell, b1.x1 + 0.7, B1_BOTTOM, 1.5, [0.35, 0.35])
    pair.poly(B1_BOTTOM - 0.16, pair.top + 0.13)
    pair.tab(0, OUTN_STRAP)
    mcon(cell, pair.columns[0], OUTN_STRAP)
    pair.tab(1, NTAP + 0.2)
    pair.tab_mcon(2, OUTP_STRAP)
    for first, net in ((0, "sp"), (1, "sn")):
        x, y = pair.contact(first, first, below=True)
        vline(cell, "li", x, y, TRACK[net] - 0.085, 0.17)
        mcon(cell, x, TRACK[net])
        hline(cell, "met1", x - 0.145, COLUMN[net] + 0.16, TRACK[net], 0.14)
        via1(cell, COLUMN[net], TRACK[net])
    for strip, right in ((b1, pair.x1), (a2, a2.x1), (a1, a1.x1)):
        y = strip.bottom - 0.32 if strip is not a1 else strip.top + 0.32
        rect(cell, "npc", 1.0, y - 0.185, right, y + 0.185)
    rect(cell, "psdm", 0.875, B1_BOTTOM - 0.125, pair.x1 + 0.125, a1.top + 0.125)
    rect(cell, "lvtn", 0.3, NWELL[0], PMOS_RIGHT, NTAP - 0.14)

    # PIN COLUMNS AND STUBS
    vias = {net: [PIN[net], TRACK[net]] for net in COLUMN}
    vias["outp"] += [OUTP_NBUS, OUTP_STRAP]
    vias["outn"] += [OUTN_NBUS, OUTN_STRAP]
    for net, x in COLUMN.items():
        reach = vias[net]
        vline(cell, "met2", x, min(reach) - 0.185, max(reach) + 0.185, 0.14)
        # Widen the column between vias that sit close, to leave no notch between their pads.
        reach.sort()
        for low, high in zip(reach, reach[1:]):
            if high - low < 0.7:
                vline(cell, "met2", x, low, high, 0.3)
        via2(cell, x, PIN[net])
        hline(cell, "met3", x - 0.17, CELL_WIDTH, PIN[net], 0.34)
    return cell


# CORE
# The cells stand in two columns of four around a channel, 0 to 3 down the left
# and 4 to 7 up the right, the right column turned 180 degrees so that its pins
# face the left column's. A phase joins cells K, K+1 and K+2, which are never
# more than two rows apart, and phases whose rows do not overlap share a lane.
# Lanes of phases on the left cells only sit on the left, those of the right
# cells on the right, and the four lanes between them carry the phases that
# cross. Stubs of different phases run side by side, so the lanes sit close
# to keep them short.
# The outn phases and those with few or short stubs carry less wiring. Each
# of them gets a met1 strip under or beside its own lane, of the length below
# (um). The lengths were set from the netlist of signoff extract, which then
# gave 17.0 to 17.8 fF of wiring on every phase.
LANE_PITCH = 0.7
LANES = [(8,), (9,), (0,), (1,), (7, 2), (15, 10), (14, 3), (6, 11), (5,), (4,), (13,), (12,)]
PADDING = {3: 1.0, 7: 5.0, 8: 18.0, 9: 16.0, 10: 9.5, 11: 16.5, 12: 18.0, 13: 14.5, 14: 7.5, 15: 6.5}


def draw_core(cell_layout):
    top = layout.create_cell("ring")
    channel_left = CELL_WIDTH + 0.5
    channel_right = channel_left + LANE_PITCH * len(LANES)
    right_origin = channel_right + 0.5
    lane_x = {j: channel_left + LANE_PITCH * (i + 0.5) for i, lane in enumerate(LANES) for j in lane}
    pins = {j: [] for j in lane_x}

    for k in range(8):
        left = k < 4
        row = k if left else 7 - k
        y0 = (3 - row) * CELL_HEIGHT
        if left:
            trans = db.DCplxTrans(1, 0, False, 0, y0)
        else:
            trans = db.DCplxTrans(1, 180, False, right_origin + CELL_WIDTH, y0 + CELL_HEIGHT)
        top.insert(db.DCellInstArray(cell_layout.cell_index(), trans))
        phases = {"outp": k, "outn": k + 8, "inp": (k - 1) % 16, "inn": (k + 7) % 16,
                  "sp": (k - 2) % 16, "sn": (k + 6) % 16}
        for pin, phase in phases.items():
            y = y0 + PIN[pin] if left else y0 + CELL_HEIGHT - PIN[pin]
            pins[phase].append((y, left))

    # PHASE LANES AND STUBS
    span = {j: (min(y for y, _ in ys), max(y for y, _ in ys)) for j, ys in pins.items()}
    for j, ys in pins.items():
        x = lane_x[j]
        for y, left in ys:
            if left:
                hline(top, "met3", CELL_WIDTH, x + 0.17, y, 0.34)
            else:
                hline(top, "met3", x - 0.17, right_origin, y, 0.34)
            via2(top, x, y)
        low, high = span[j]
        vline(top, "met2", x, low - 0.2, high + 0.2, 0.14)
        top.shapes(layer["met2_label"]).insert(db.DText("p%d" % j, db.DTrans(db.DVector(x, high))))

    # PADDING STRIPS
    # A strip runs away from the other phase of a shared lane. The strips of
    # the outer lanes are widened into the margin beside the cells.
    for i, lane in enumerate(LANES):
        for j in lane:
            if j not in PADDING:
                continue
            x = lane_x[j]
            low = span[j][0]
            others = [span[other] for other in lane if other != j]
            if others and others[0][0] < low:
                y1, y2 = low - PADDING[j], low + 0.45
                assert y1 > others[0][1] + 1.0
            else:
                y1, y2 = low, low + PADDING[j]
                assert not others or y2 < others[0][0] - 1.0
            assert 0 < y1 and y2 < 4 * CELL_HEIGHT
            x1 = channel_left - 0.2 if i == 0 else x - 0.25
            x2 = channel_right + 0.2 if i == len(LANES) - 1 else x + 0.25
            rect(top, "met1", x1, y1, x2, y2)
            via1(top, x, low + 0.3)

    # SUPPLY AND CONTROL STRAPS
    # Each net has a strap on both outer sides, joined under the core.
    nets = ["vss", "vreg", "vlat", "start", "bn0", "bn1", "bn2", "bn3", "bn4"]
    core_right = right_origin + CELL_WIDTH
    height = 4 * CELL_HEIGHT
    for i, net in enumerate(nets):
        width = 0.8 if net in ("vss", "vreg") else 0.3
        offset = 1.0 + 1.2 * i
        x_left, x_right = -offset, core_right + offset
        y_join = -1.0 - 0.9 * i
        for x in (x_left, x_right):
            vline(top, "met2", x, y_join - 0.2, height, width)
            via2(top, x, y_join)
        hline(top, "met3", x_left - 0.2, x_right + 0.2, y_join, 0.5 if width > 0.3 else 0.34)
        top.shapes(layer["met3_label"]).insert(db.DText(net, db.DTrans(db.DVector(0.5 * (x_left + x_right), y_join))))

        for row in range(4):
            y0 = row * CELL_HEIGHT
            if net == "vss":
                taps = [(VSS_RAIL, "met1")]
            elif net == "vreg":
                taps = [(VREG_RAIL, "met1")]
            else:
                taps = [(GLOBAL[net], "met3")]
            for y_local, metal in taps:
                for x, y, edge in ((x_left, y0 + y_local, 0.0), (x_right, y0 + CELL_HEIGHT - y_local, core_right)):
                    if metal == "met1":
                        reach = x - width / 2 if x < edge else x + width / 2
                        hline(top, "met1", reach, edge, y, 0.5)
                        for dx in ((-0.2, 0.2) if width > 0.3 else (0,)):
                            via1(top, x + dx, y)
                    else:
                        hline(top, "met3", x, edge, y, 0.34)
                        via2(top, x, y)
    return top


ring_cell = draw_cell()
ring = draw_core(ring_cell)
layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring.gds")
