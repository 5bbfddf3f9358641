# runs inside klayout, whose KLAYOUT_PATH must hold the kit's klayout folder, or the SG13_dev PCells are missing
import os

import klayout.db as db

OUT = globals().get("out", "build/layout/qvco_core.gds")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]

# cut from each metal to the next: name, size, default pads below and above
CUTS = [("via1", 0.19, 0.39, 0.39), ("via2", 0.19, 0.39, 0.39), ("via3", 0.19, 0.39, 0.39),
        ("via4", 0.19, 0.39, 0.62), ("topvia1", 0.42, 0.62, 1.64)]

# device sizes, as in circuits/qvco_core.sp (um); every tail and follower row is (w, l, ng)
VARACTOR = (20.0, 0.4, 8)
TANK_MIM = 2.9
LAGS = {"short": (2.0, 1.0), "long": (1.0, 1.4)}    # rppd w, l

# tail rows, left to right, grouped by the emitter node they feed: group, w, l, ng, even strips, odd strips, gate
# gates are the i core's; the q core takes vb_up for vb_dn and the reverse
TAILS = [("cross", 50.0, 0.5, 5, "vss", "e", "vb_tail"),
         ("cross", 30.0, 0.26, 3, "vss", "e", "vb_dn"),
         ("cross", 60.0, 0.13, 3, "e", "vdd", "en_b"),
         ("long", 65.1, 0.26, 7, "vss", "e", "vb_dn"),
         ("long", 100.0, 0.13, 4, "e", "vdd", "en_b"),
         ("short", 65.1, 0.26, 7, "vss", "e", "vb_up"),
         ("short", 100.0, 0.13, 4, "e", "vdd", "en_b")]
GROUPS = ["cross", "long", "short"]
STEERED = {"vb_up": "vb_dn", "vb_dn": "vb_up"}

# core cell: x runs from the coil edge inward, y = 0 is the differential axis, p above and n below
NPN_Y = 3.6                      # centre of the npn13G2 cells of the upper half
COLLECTOR_Y = NPN_Y + 1.13       # the kit cell's collector bar
BASE_Y = NPN_Y - 1.14            # and its base bar
TRUNK_Y = COLLECTOR_Y            # tank trunk on TopMetal1, straight over the collector bars
TRUNK_WIDTH = 1.64
RING_Y = NPN_Y - 2.88            # the substrate ring's edge nearest the axis
VARACTOR_X = 0.8
VARACTOR_Y = 6.1
TAIL_Y = VARACTOR_Y + VARACTOR[0] / VARACTOR[2] + 1.15    # over the varactor, so that the rows start at the coil edge
ROW_X = 1.0
DEVICE_SPACE = 0.9               # holds the next device's gate riser
GROUP_SPACE = 1.3

# npn13G2 columns, an upper and a lower cell each: group, core x, side of the emitter riser
# neighbouring substrate rings coincide at this pitch
COLUMNS = [("cross", 11.0, 1), ("long", 16.8, -1), ("long", 22.6, 1), ("short", 28.4, 1)]

# lag resistors beyond the last ring (EXTB.c), the node of each leaving on Metal3
LAG_X = {"short": 32.35, "long": 35.3}
NODE_OFFSET = 0.7               # the node's via each side of the centre, apart for the crossed lines

# tracks of the coupling bases (upper half, mirrored below): each base line runs on Metal2 inward to
# JUMP_X, and the crossed drive reaches it on Metal4 straight above the straight drive's Metal2, so
# that every lag line sees the same neighbours
BASE_TRACK = {"short": 2.0, "long": 1.4}
JUMP_X = {"short": 30.4, "long": 31.2}
LINE = 0.3

# dummy length on the i core's lines only, which matches their base capacitance to the q core's
# lines with their crossing: the short lines' dummy crossing runs on past the other base track,
# and the long base lines start this far beyond their first column
CROSSING_EXTRA = {"short": 1.3, "long": 0.0}
BASE_EXTRA = {"short": 0.0, "long": 3.0}

# bias bundle above the upper tail row, mirrored below: net, offset from the first line, width
BUNDLE = [("vss", 0.0, 1.0), ("vdd", 1.5, 1.0), ("en_b", 2.75, 0.5), ("vb_tail", 3.75, 0.5),
          ("vb_up", 4.75, 0.5), ("vb_dn", 5.75, 0.5), ("vtune", 6.75, 0.5)]

# straps in the gap that join the upper bundle to the lower one, left to right: net, width
STRAPS = [("vb_up", 0.4), ("en_b", 0.4), ("vb_tail", 0.4), ("vss", 1.0), ("vdd", 1.0), ("vtune", 0.4),
          ("vb_dn", 0.4)]
STRAP_SPACE = 0.3

class Sheet:
    """Shapes of one cell, in um."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, points, width):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def stack(self, x, y, bottom, top, pads=None):
        """Vias from metal bottom to metal top at (x, y), each metal with its pad."""
        for level in range(METALS.index(bottom), METALS.index(top)):
            cut, size, below, above = CUTS[level]
            self.square(cut, x, y, size)
            self.square(METALS[level], x, y, (pads or {}).get(METALS[level], below))
            self.square(METALS[level + 1], x, y, (pads or {}).get(METALS[level + 1], above))

    def label(self, layer, text, x, y):
        index = self.layout.layer(LAYERS[layer][0], 25)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, child, x, y, mirror_y=False, mirror_x=False):
        turn = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
                (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[mirror_y, mirror_x]
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(turn, db.DVector(x, y))))


class Half:
    """A sheet that draws each shape also mirrored about the axis."""

    def __init__(self, sheet):
        self.sheet = sheet

    def box(self, layer, x1, y1, x2, y2):
        self.sheet.box(layer, x1, y1, x2, y2)
        self.sheet.box(layer, x1, -y1, x2, -y2)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, points, width):
        self.sheet.wire(layer, points, width)
        self.sheet.wire(layer, [(x, -y) for x, y in points], width)

    def stack(self, x, y, bottom, top, pads=None):
        self.sheet.stack(x, y, bottom, top, pads)
        self.sheet.stack(x, -y, bottom, top, pads)

    def place(self, child, x, y):
        self.sheet.place(child, x, y)
        self.sheet.place(child, x, -y, mirror_y=True)


class Side:
    """A sheet seen from one half: y is multiplied by sign, and placed cells are mirrored below the axis."""

    def __init__(self, sheet, sign):
        self.sheet, self.sign = sheet, sign

    def box(self, layer, x1, y1, x2, y2):
        self.sheet.box(layer, x1, self.sign * y1, x2, self.sign * y2)

    def square(self, layer, x, y, size):
        self.sheet.square(layer, x, self.sign * y, size)

    def wire(self, layer, points, width):
        self.sheet.wire(layer, [(x, self.sign * y) for x, y in points], width)

    def stack(self, x, y, bottom, top, pads=None):
        self.sheet.stack(x, self.sign * y, bottom, top, pads)

    def place(self, child, x, y):
        self.sheet.place(child, x, self.sign * y, mirror_y=self.sign < 0)


def pcell(layout, name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise SystemExit(f"no PCell {name} in SG13_dev; KLAYOUT_PATH must hold the kit's klayout folder")
    return cell


def nmos(layout, width, length, fingers):
    return pcell(layout, "nmos", w=f"{width:.4g}u", l=f"{length:g}u", ng=fingers)


def npn_cell(layout):
    kit = db.Layout()
    kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(kit.cell("npn13G2"))
    return cell


def pitch(length):
    """Finger pitch of the kit's nmos PCell."""
    return length + 0.38


def device_width(length, fingers):
    return fingers * pitch(length) + 0.3


def gate_bar(side, x, end, toward, fingers, length, reach=0.0):
    """Poly bar across the finger ends at y = end, reached toward +1 (up) or -1, contacted on each finger."""
    step = pitch(length)
    first = x + 0.34 + length / 2
    last = first + (fingers - 1) * step
    near, far = end + toward * reach, end + toward * (reach + 0.5)
    for finger in range(fingers):
        centre = first + finger * step
        if reach:
            side.box("gatpoly", centre - length / 2, end, centre + length / 2, near)
        side.square("cont", centre, (near + far) / 2, 0.16)
    side.box("gatpoly", first - length / 2 - 0.15, near, last + length / 2 + 0.15, far)
    side.box("metal1", first - 0.13, near + toward * 0.06, last + 0.13, far - toward * 0.06)
    return (near + far) / 2


def strip_bar(side, x, y, fingers, length, strips):
    """Metal2 bar across the source and drain strips at height y, with a via on each strip listed."""
    step = pitch(length)
    side.box("metal2", x + 0.05, y - 0.4, x + fingers * step + 0.25, y + 0.4)
    for strip in strips:
        centre = x + 0.15 + strip * step
        side.box("metal1", centre - 0.105, y - 0.145, centre + 0.105, y + 0.145)
        side.square("via1", centre, y, 0.19)


def finger_width(entry):
    _, width, _, fingers, *_ = entry
    return width / fingers


def split(fingers):
    """Fingers of the upper and the lower row."""
    return (fingers + 1) // 2, fingers // 2


def group_width(group):
    entries = [entry for entry in TAILS if entry[0] == group]
    return sum(device_width(entry[2], split(entry[3])[0]) for entry in entries) + DEVICE_SPACE * (len(entries) - 1)


def row_places():
    """(entry, x) of each tail-row device, the upper row's size deciding the room."""
    # a group moves toward the centre until it reaches past the emitter riser of its last
    # column, so that no riser of one group has to land beside another group's riser
    places, x = [], ROW_X + DEVICE_SPACE - GROUP_SPACE
    for group in GROUPS:
        riser = max(column + 0.65 * flip for name, column, flip in COLUMNS if name == group)
        x = max(x + GROUP_SPACE, riser + 0.4 - group_width(group))
        for entry in TAILS:
            if entry[0] == group:
                places.append((entry, x))
                x += device_width(entry[2], split(entry[3])[0]) + DEVICE_SPACE
    return places


def row_end():
    entry, x = row_places()[-1]
    return x + device_width(entry[2], split(entry[3])[0])


BUNDLE_Y = TAIL_Y + max(finger_width(entry) for entry in TAILS) + 1.7
TIE_X = row_end() + 0.6
# substrate tie along the rows' far edge, 0.27 um above the tallest gate bar's poly: the tie at the
# row's end and the substrate rings alone would leave the far ends of the 20 um and 25 um fingers
# more than 20 um from a tie (LU.b)
FAR_TIE_Y = BUNDLE_Y - 0.75


def bundle_y(net):
    return next(BUNDLE_Y + offset for name, offset, _ in BUNDLE if name == net)


def lag_centre(kind):
    return LAG_X[kind] + LAGS[kind][0] / 2


def lag_node(kind):
    """Core x offset of the upper node's via from the resistor's centre, and the node's height."""
    return NODE_OFFSET, TRUNK_Y - LAGS[kind][1] - 0.56


def strap_span():
    return sum(width for _, width in STRAPS) + STRAP_SPACE * (len(STRAPS) - 1)


# core x of the block's centre line: clear of the rows, and of the trunk's last via by the straps
HALF_WIDTH = round(max(TIE_X + 1.6, lag_centre("long") + 0.31 + 0.3 + strap_span() / 2), 1)


def strap_places():
    """(net, block x of the centre, width) of each strap."""
    place = -strap_span() / 2
    found = []
    for net, width in STRAPS:
        found.append((net, place + width / 2, width))
        place += width + STRAP_SPACE
    return found


class Core:
    """One LC core with the lag resistors that its tank drives, drawn for I and mirrored for Q."""

    def __init__(self, layout, npn):
        self.layout, self.npn = layout, npn
        self.cell = layout.create_cell("qvco_half")
        self.sheet = Sheet(layout, self.cell)
        self.half = Half(self.sheet)
        self.sides = [Side(self.sheet, 1), Side(self.sheet, -1)]
        self.steered = []
        self.tank()
        for group, column, flip in COLUMNS:
            collector = self.npn_pair(group, column, flip)
            if group == "cross":
                self.cross_bases(column, flip, collector)
            else:
                self.coupling_base(group, column)
        for kind in LAGS:
            self.lag(kind)
        self.ring_ties()
        self.tail_rows()
        end = lag_centre("long") + TRUNK_WIDTH / 2
        self.half.box("topmetal1", 0, TRUNK_Y - TRUNK_WIDTH / 2, end, TRUNK_Y + TRUNK_WIDTH / 2)

    def tank(self):
        """Varactors above and below the trunks, the fixed MIM between them on the axis."""
        width, length, fingers = VARACTOR
        varactor = nmos(self.layout, width, length, fingers)
        outline = device_width(length, fingers)
        middle = VARACTOR_X + outline / 2
        self.half.place(varactor, VARACTOR_X, VARACTOR_Y)

        # gates on a bar toward the trunk; its metal keeps 0.6 um from the strips, which sit on vtune
        bar = gate_bar(self.half, VARACTOR_X, VARACTOR_Y - 0.18, -1, fingers, length, reach=0.4)
        self.half.box("metal1", middle - 0.2, TRUNK_Y, middle + 0.2, bar)
        self.half.stack(middle, TRUNK_Y, "metal1", "topmetal1")

        # sources and drains joined above the device
        top = VARACTOR_Y + width / fingers
        riser = VARACTOR_X - 0.4
        for strip in range(fingers + 1):
            centre = VARACTOR_X + 0.15 + strip * pitch(length)
            self.half.box("metal1", centre - 0.08, top - 0.1, centre + 0.08, top + 0.5)
        self.half.box("metal1", riser - 0.2, top + 0.35, VARACTOR_X + outline - 0.07, top + 0.65)
        self.half.stack(riser, top + 0.5, "metal1", "metal3")
        self.half.box("metal3", riser - 0.15, top + 0.5, riser + 0.15, bundle_y("vtune"))
        self.half.stack(riser, bundle_y("vtune"), "metal3", "metal4")

        # fixed MIM: top plate up to the p trunk on TopMetal1, bottom plate down to the n trunk
        mim = pcell(self.layout, "cmim", w=f"{TANK_MIM}u", l=f"{TANK_MIM}u")
        self.sheet.place(mim, middle - TANK_MIM / 2, -TANK_MIM / 2)
        self.sheet.box("topmetal1", middle - TRUNK_WIDTH / 2, 0, middle + TRUNK_WIDTH / 2, TRUNK_Y)
        self.sheet.box("metal5", middle - 0.31, -TANK_MIM / 2 - 0.6, middle + 0.31, -TRUNK_Y)

    def npn_pair(self, group, column, flip):
        """Upper and lower npn13G2 of a column, base bars toward the axis, collectors under the trunks."""
        self.half.place(self.npn, column, NPN_Y)

        # collector bar straight up to the trunk; pads stay narrow to clear the emitter's Metal2
        collector = column - 0.3 * flip
        for level, metal in enumerate(("metal1", "metal2", "metal3", "metal4")):
            self.half.box(metal, collector - 0.4, COLLECTOR_Y - 0.1, collector + 0.4, COLLECTOR_Y + 0.1)
            for offset in (-0.21, 0.21):
                self.half.square(CUTS[level][0], collector + offset, COLLECTOR_Y, 0.19)
        self.half.square("metal5", collector, COLLECTOR_Y, 0.62)
        self.half.square("topvia1", collector, COLLECTOR_Y, 0.42)

        # emitters on one riser through both cells to the group's bar in the tail rows
        # two vias at each end, since a cell carries up to 0.8 mA while it is switched on
        riser = column + 0.65 * flip
        for offset in (-0.25, 0.25):
            self.half.square("via2", riser, NPN_Y + offset, 0.19)
        low, high = self.group_span(group)
        landing = riser
        if riser < low + 0.36:
            landing = max(low + 0.36, riser + 1.0)
        elif riser > high - 0.36:
            landing = min(high - 0.36, riser - 1.0)
        emitter_bar = TAIL_Y + 1.5
        if abs(landing - riser) < 0.01:
            self.sheet.box("metal3", riser - 0.31, -emitter_bar - 0.2, riser + 0.31, emitter_bar + 0.2)
        else:
            # the group lies aside: down to Metal2 under the row and across on the group's own track
            jog = TAIL_Y - 0.8 - 0.9 * GROUPS.index(group)
            self.sheet.box("metal3", riser - 0.31, -jog - 0.31, riser + 0.31, jog + 0.31)
            self.half.box("metal2", min(riser, landing) - 0.41, jog - 0.31, max(riser, landing) + 0.41, jog + 0.31)
            self.half.box("metal3", landing - 0.31, jog - 0.31, landing + 0.31, emitter_bar + 0.2)
            for x in (riser, landing):
                for offset in (-0.21, 0.21):
                    self.half.square("via2", x + offset, jog, 0.19)
        for offset in (-0.21, 0.21):
            self.half.square("via2", landing + offset, emitter_bar, 0.19)
        return collector

    def cross_bases(self, column, flip, collector):
        # each base bar out to one side, then on Metal4 across the axis to the other half's collector
        for sign in (1, -1):
            side = column - 2.0 * flip * sign
            self.sheet.box("metal1", side, sign * (BASE_Y - 0.12), column, sign * (BASE_Y + 0.12))
            self.sheet.stack(side, sign * BASE_Y, "metal1", "metal4")
            self.sheet.box("metal4", side - 0.15, sign * BASE_Y, side + 0.15, -sign * (COLLECTOR_Y + 0.1))
            self.sheet.box("metal4", side - 0.15, -sign * (COLLECTOR_Y - 0.1), collector, -sign * (COLLECTOR_Y + 0.1))

    def coupling_base(self, kind, column):
        # base bar down to the kind's Metal2 track, which runs inward to the step-up point
        track = BASE_TRACK[kind]
        self.half.box("metal1", column - 0.15, track, column + 0.15, BASE_Y)
        self.half.box("metal1", column - 0.195, track - 0.15, column + 0.195, track + 0.15)
        self.half.square("via1", column, track, 0.19)
        self.half.box("metal2", column - 0.2, track - LINE / 2, JUMP_X[kind] + LINE / 2, track + LINE / 2)

    def lag(self, kind):
        """Resistor under the trunk's end, the node at its lower terminal on Metal3."""
        width, length = LAGS[kind]
        resistor = pcell(self.layout, "rppd", w=f"{width:g}u", l=f"{length:g}u")
        self.half.place(resistor, LAG_X[kind], TRUNK_Y - length - 0.28)
        self.half.stack(lag_centre(kind), TRUNK_Y, "metal1", "topmetal1")
        offset, node = lag_node(kind)
        for side in self.sides:
            x = lag_centre(kind) + side.sign * offset
            side.box("metal1", lag_centre(kind), node - 0.15, x + side.sign * 0.195, node + 0.15)
            side.stack(x, node, "metal1", "metal3")

    def ring_ties(self):
        """Contacts along the rings' edges next to the axis, on Metal1 to the vss strap at the centre."""
        first, last = COLUMNS[0][1] - 2.9, COLUMNS[-1][1] + 2.9
        for step in range(round((last - first) / 0.36) + 1):
            self.half.square("cont", first + step * 0.36, RING_Y, 0.16)
        self.half.box("metal1", first - 0.1, RING_Y - 0.13, HALF_WIDTH, RING_Y + 0.13)

    @staticmethod
    def group_span(group):
        places = [(entry, x) for entry, x in row_places() if entry[0] == group]
        entry, x = places[-1]
        return places[0][1], x + device_width(entry[2], split(entry[3])[0])

    def tail_rows(self):
        # substrate tie at the row's end, for the latch-up rule and the one ground
        tie = pcell(self.layout, "ptap1", w="1u", l="1u")
        self.half.place(tie, TIE_X, TAIL_Y + 1.0)
        self.half.stack(TIE_X + 0.5, TAIL_Y + 1.5, "metal1", "metal3")
        self.half.box("metal3", TIE_X + 0.35, TAIL_Y + 1.5, TIE_X + 0.65, bundle_y("vss"))
        self.half.stack(TIE_X + 0.5, bundle_y("vss"), "metal3", "metal4")

        # the far tie from the coil edge to past the end tie, on Metal1 down to that tie's riser
        far_tie = pcell(self.layout, "ptap1", w=f"{TIE_X + 1.0 - ROW_X:.4g}u", l="0.4u")
        self.half.place(far_tie, ROW_X, FAR_TIE_Y)
        self.half.stack(TIE_X + 0.5, FAR_TIE_Y + 0.2, "metal1", "metal3", {"metal3": 0.3})

        emitter_bar = TAIL_Y + 1.5
        for group in GROUPS:
            low, high = self.group_span(group)
            self.half.box("metal2", low + 0.05, emitter_bar - 0.4, high - 0.05, emitter_bar + 0.4)

        for entry, x in row_places():
            group, width, length, fingers, even, odd, gate = entry
            finger = width / fingers
            for side, count in zip(self.sides, split(fingers)):
                if count:
                    self.tail(side, x, finger, length, count, even, odd, gate)

    def tail(self, side, x, finger, length, fingers, even, odd, gate):
        side.place(nmos(self.layout, finger * fingers, length, fingers), x, TAIL_Y)
        gate_y = gate_bar(side, x, TAIL_Y + finger + 0.18, 1, fingers, length)
        strips = range(fingers + 1)
        emitter_strips = [strip for strip in strips if (even if strip % 2 == 0 else odd) == "e"]
        strip_bar(side, x, TAIL_Y + 1.5, fingers, length, emitter_strips)
        supply_y = TAIL_Y + 0.75 * finger
        strip_bar(side, x, supply_y, fingers, length, [strip for strip in strips if strip not in emitter_strips])

        # gate riser in the space left of the device; a steered gate rises past both steering
        # lines, and the block picks the line of each core with one via
        stub = x - DEVICE_SPACE / 2
        side.box("metal1", stub - 0.195, gate_y - 0.13, x + 0.34 + length / 2, gate_y + 0.13)
        side.stack(stub, gate_y, "metal1", "metal3")
        if gate in STEERED:
            top = max(bundle_y(gate), bundle_y(STEERED[gate])) + 0.25
            side.box("metal3", stub - 0.15, gate_y, stub + 0.15, top)
            self.steered.append((stub, side.sign, gate))
        else:
            side.box("metal3", stub - 0.15, gate_y, stub + 0.15, bundle_y(gate))
            side.stack(stub, bundle_y(gate), "metal3", "metal4")

        # supply bar up to the bundle, wide and with two vias a level for the tail current
        supply = odd if even == "e" else even
        stub = x + device_width(length, fingers) / 2
        side.box("metal3", stub - 0.31, supply_y - 0.2, stub + 0.31, bundle_y(supply) + 0.2)
        for offset in (-0.21, 0.21):
            side.square("via2", stub + offset, supply_y, 0.19)
            side.square("via3", stub + offset, bundle_y(supply), 0.19)


def block_x(core_x, core):
    """Block x of a core x in the i core (left) or the q core (right)."""
    return core_x - HALF_WIDTH if core == "i" else HALF_WIDTH - core_x


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("qvco_core")
    sheet = Sheet(layout, top)
    core = Core(layout, npn_cell(layout))

    # i core at the left edge, q core as its mirror image at the right edge
    sheet.place(core.cell, -HALF_WIDTH, 0)
    sheet.place(core.cell, HALF_WIDTH, 0, mirror_x=True)

    # bundles across the block, joined above and below by the straps
    for sign in (1, -1):
        for name, _, width in BUNDLE:
            y = sign * bundle_y(name)
            sheet.box("metal4", -HALF_WIDTH, y - width / 2, HALF_WIDTH, y + width / 2)
    for net, x, width in strap_places():
        y = bundle_y(net)
        sheet.box("metal5", x - width / 2, -y - 0.25, x + width / 2, y + 0.25)
        for sign in (1, -1):
            sheet.stack(x, sign * y, "metal4", "metal5", {"metal4": 0.39, "metal5": width})

    # steered tails: the i core's gates as drawn, the q core's on the other line
    for x, sign, gate in core.steered:
        for name, net in (("i", gate), ("q", STEERED[gate])):
            sheet.stack(block_x(x, name), sign * bundle_y(net), "metal3", "metal4")

    # substrate rings to the vss strap on the axis
    vss_x = next(x for net, x, _ in strap_places() if net == "vss")
    sheet.box("metal1", vss_x - 0.2, -RING_Y - 0.13, vss_x + 0.2, RING_Y + 0.13)
    sheet.stack(vss_x, 0, "metal1", "metal5")

    # lag nodes: q drives the i core's bases straight, -i drives the q core's crossed
    for kind in LAGS:
        offset, node = lag_node(kind)
        base = BASE_TRACK[kind]
        jump = block_x(JUMP_X[kind], "q")
        for sign in (1, -1):
            # q node down to the i core's base line, which runs on across the gap. the riser
            # goes on across the axis past the other base track, a dummy crossing like that of
            # the crossed lines
            x = block_x(lag_centre(kind) + sign * offset, "q")
            sheet.wire("metal3", [(x, sign * node), (x, -sign * (base + CROSSING_EXTRA[kind]))], LINE)
            sheet.square("via2", x, sign * base, 0.19)
            sheet.wire("metal2", [(block_x(JUMP_X[kind], "i"), sign * base), (x, sign * base)], LINE)
            if BASE_EXTRA[kind]:
                start = min(column for group, column, _ in COLUMNS if group == kind) - 0.2
                ends = (block_x(start - BASE_EXTRA[kind], "i"), block_x(start, "i"))
                sheet.wire("metal2", [(ends[0], sign * base), (ends[1], sign * base)], LINE)

            # i node across the axis, inward on Metal4 over the other half's base line, down to it
            x = block_x(lag_centre(kind) + sign * offset, "i")
            sheet.wire("metal3", [(x, sign * node), (x, -sign * base)], LINE)
            sheet.square("via3", x, -sign * base, 0.19)
            sheet.wire("metal4", [(x, -sign * base), (jump, -sign * base)], LINE)
            sheet.stack(jump, -sign * base, "metal2", "metal4", {"metal2": LINE, "metal4": LINE})

    # ports: tank nodes at the coil edges, the rest on the upper bundle
    for name, x, sign in (("ip", -HALF_WIDTH, 1), ("in", -HALF_WIDTH, -1), ("qp", HALF_WIDTH, 1), ("qn", HALF_WIDTH, -1)):
        sheet.label("topmetal1", name, x - 0.5 * (1 if x > 0 else -1), sign * TRUNK_Y)
    for name, _, _ in BUNDLE:
        sheet.label("metal4", name, -HALF_WIDTH + 0.5, bundle_y(name))

    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(OUT, options)


main()
