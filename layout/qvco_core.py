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

# core cell: x runs from the coil edge inward, y = 0 is the differential axis, p above and n below
NPN_Y = 3.6                      # centre of the npn13G2 cells of the upper half
COLLECTOR_Y = NPN_Y + 1.13       # the kit cell's collector bar
BASE_Y = NPN_Y - 1.14            # and its base bar
TRUNK_Y = COLLECTOR_Y            # tank trunk on TopMetal1, straight over the collector bars
TRUNK_WIDTH = 1.64
RING_Y = NPN_Y - 2.88            # the substrate ring's edge nearest the axis
VARACTOR_X = 0.8
VARACTOR_Y = 6.1
TANK_MIM = 3.2
RESISTOR_X = 26.55
RESISTOR_Y = TRUNK_Y - 1.18      # upper terminal under the trunk
LAG_MIM = 1.2
LAG_MIM_X = 28.95
LAG_MIM_Y = 1.2
TAIL_Y = 7.8
HALF_WIDTH = 35.2                # core x of the block's centre line

# npn13G2 columns, an upper and a lower cell each: role, core x, side of the emitter riser
# neighbouring substrate rings coincide at this pitch
COLUMNS = [("cross", 11.0, 1), ("cross", 16.8, -1), ("coupling", 22.6, 1)]

# bias bundle above the upper tail row, mirrored below: net, centre y, width
BUNDLE = [("vss", 14.5, 1.0), ("vdd", 16.0, 1.0), ("en_b", 17.25, 0.5), ("vb_tail", 18.25, 0.5),
          ("vb_c", 19.25, 0.5), ("vtune", 20.25, 0.5)]

# straps in the gap that join the upper bundle to the lower one, left to right: net, width
STRAPS = [("vss", 0.8), ("vb_ci", 0.4), ("en_b", 0.4), ("vdd", 1.0), ("vb_tail", 0.4), ("vtune", 0.4),
          ("vb_cq", 0.4), ("vss", 0.8)]
STRAP_SPACE = 0.3

# tail row of each half, each device half of the schematic's, so that the lower row mirrors it
# name, x, w, l, fingers, net of even strips, net of odd strips, gate
TAILS = [("tail", 8.0, "35u", "0.26u", 7, "vss", "e", "vb_tail"),
         ("follower", 13.25, "50u", "0.13u", 10, "e", "vdd", "en_b"),
         ("coupling_tail", 19.2, "15u", "0.26u", 3, "vss", "ec", "vb_c"),
         ("coupling_follower", 21.9, "20u", "0.13u", 4, "ec", "vdd", "en_b")]
TIE_X = 24.8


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


def pcell(layout, name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise SystemExit(f"no PCell {name} in SG13_dev; KLAYOUT_PATH must hold the kit's klayout folder")
    return cell


def npn_cell(layout):
    kit = db.Layout()
    kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(kit.cell("npn13G2"))
    return cell


def pitch(length):
    """Finger pitch of the kit's nmos PCell."""
    return float(length.rstrip("u")) + 0.38


def gate_bar(half, x, end, toward, fingers, length, reach=0.0):
    """Poly bar across the finger ends at y = end, reached toward +1 (up) or -1, contacted on each finger."""
    gate, step = float(length.rstrip("u")), pitch(length)
    first = x + 0.34 + gate / 2
    last = first + (fingers - 1) * step
    near, far = end + toward * reach, end + toward * (reach + 0.5)
    for finger in range(fingers):
        centre = first + finger * step
        if reach:
            half.box("gatpoly", centre - gate / 2, end, centre + gate / 2, near)
        half.square("cont", centre, (near + far) / 2, 0.16)
    half.box("gatpoly", first - gate / 2 - 0.15, near, last + gate / 2 + 0.15, far)
    half.box("metal1", first - 0.13, near + toward * 0.06, last + 0.13, far - toward * 0.06)
    return (near + far) / 2


def strip_bar(half, x, y, fingers, length, strips):
    """Metal2 bar across the source and drain strips at height y, with a via on each strip listed."""
    step = pitch(length)
    half.box("metal2", x + 0.05, y - 0.4, x + fingers * step + 0.25, y + 0.4)
    for strip in strips:
        centre = x + 0.15 + strip * step
        half.box("metal1", centre - 0.105, y - 0.145, centre + 0.105, y + 0.145)
        half.square("via1", centre, y, 0.19)


def bundle_y(net):
    return next(y for name, y, _ in BUNDLE if name == net)


def strap_places():
    """(net, block x of the centre, width) of each strap."""
    place = -(sum(width for _, width in STRAPS) + STRAP_SPACE * (len(STRAPS) - 1)) / 2
    found = []
    for net, width in STRAPS:
        found.append((net, place + width / 2, width))
        place += width + STRAP_SPACE
    return found


class Core:
    """One LC core with the lag networks that its tank drives, drawn for I and mirrored for Q."""

    def __init__(self, layout, npn):
        self.layout, self.npn = layout, npn
        self.cell = layout.create_cell("qvco_half")
        self.sheet = Sheet(layout, self.cell)
        self.half = Half(self.sheet)
        self.tank()
        for role, column, flip in COLUMNS:
            collector = self.npn_pair(column, flip)
            if role == "cross":
                self.cross_bases(column, flip, collector)
            else:
                self.coupling_bases(column)
        self.lag_networks()
        self.ring_ties()
        self.tail_rows()
        self.half.box("topmetal1", 0, TRUNK_Y - TRUNK_WIDTH / 2, RESISTOR_X + 0.5 + TRUNK_WIDTH / 2,
                      TRUNK_Y + TRUNK_WIDTH / 2)

    def tank(self):
        """Varactors above and below the trunks, the fixed MIM between them on the axis."""
        fingers, length, finger_width = 8, "0.4u", 2.0
        varactor = pcell(self.layout, "nmos", w=f"{fingers * finger_width:g}u", l=length, ng=fingers)
        width = fingers * pitch(length) + 0.3
        middle = VARACTOR_X + width / 2
        self.half.place(varactor, VARACTOR_X, VARACTOR_Y)

        # gates on a bar toward the trunk; its metal keeps 0.6 um from the strips, which sit on vtune
        bar = gate_bar(self.half, VARACTOR_X, VARACTOR_Y - 0.18, -1, fingers, length, reach=0.4)
        self.half.box("metal1", middle - 0.2, TRUNK_Y, middle + 0.2, bar)
        self.half.stack(middle, TRUNK_Y, "metal1", "topmetal1")

        # sources and drains joined above the device
        top = VARACTOR_Y + finger_width
        riser = VARACTOR_X - 0.4
        for strip in range(fingers + 1):
            centre = VARACTOR_X + 0.15 + strip * pitch(length)
            self.half.box("metal1", centre - 0.08, top - 0.1, centre + 0.08, top + 0.5)
        self.half.box("metal1", riser - 0.2, top + 0.35, VARACTOR_X + width - 0.07, top + 0.65)
        self.half.stack(riser, top + 0.5, "metal1", "metal3")
        self.half.box("metal3", riser - 0.15, top + 0.5, riser + 0.15, bundle_y("vtune"))
        self.half.stack(riser, bundle_y("vtune"), "metal3", "metal4")

        # fixed MIM: top plate up to the p trunk on TopMetal1, bottom plate down to the n trunk
        mim = pcell(self.layout, "cmim", w=f"{TANK_MIM}u", l=f"{TANK_MIM}u")
        self.sheet.place(mim, middle - TANK_MIM / 2, -TANK_MIM / 2)
        self.sheet.box("topmetal1", middle - TRUNK_WIDTH / 2, 0, middle + TRUNK_WIDTH / 2, TRUNK_Y)
        self.sheet.box("metal5", middle - 0.31, -TANK_MIM / 2 - 0.6, middle + 0.31, -TRUNK_Y)

    def npn_pair(self, column, flip):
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

        # emitters on one riser through both cells, to the tail rows above and below
        # two vias at each end, since a cell carries up to 0.8 mA while it is switched on
        riser = column + 0.65 * flip
        emitter_bar = TAIL_Y + 1.5
        self.sheet.box("metal3", riser - 0.31, -emitter_bar - 0.2, riser + 0.31, emitter_bar + 0.2)
        for offset in (-0.25, 0.25):
            self.half.square("via2", riser, NPN_Y + offset, 0.19)
        for offset in (-0.21, 0.21):
            self.half.square("via2", riser + offset, emitter_bar, 0.19)
        return collector

    def cross_bases(self, column, flip, collector):
        # each base bar out to one side, then on Metal4 across the axis to the other half's collector
        for sign in (1, -1):
            side = column - 2.0 * flip * sign
            self.sheet.box("metal1", side, sign * (BASE_Y - 0.12), column, sign * (BASE_Y + 0.12))
            self.sheet.stack(side, sign * BASE_Y, "metal1", "metal4")
            self.sheet.box("metal4", side - 0.15, sign * BASE_Y, side + 0.15, -sign * (COLLECTOR_Y + 0.1))
            self.sheet.box("metal4", side - 0.15, -sign * (COLLECTOR_Y - 0.1), collector, -sign * (COLLECTOR_Y + 0.1))

    def coupling_bases(self, column):
        # base bars out toward the gap, where the lines from the other core arrive on Metal2
        end = column + 2.0
        self.half.box("metal1", column, BASE_Y - 0.12, end + 0.2, BASE_Y + 0.12)
        self.half.stack(end, BASE_Y, "metal1", "metal2")

    def lag_networks(self):
        """Resistor at each trunk end, its lag MIM beyond; the node between them leaves for the other core."""
        resistor = pcell(self.layout, "rppd", w="1u", l="0.9u")
        self.half.place(resistor, RESISTOR_X, RESISTOR_Y)
        centre = RESISTOR_X + 0.5
        self.half.stack(centre, TRUNK_Y, "metal1", "topmetal1")

        # lag MIM, top plate on the node through a TopMetal1 tab to a via beyond the bottom plate
        mim = pcell(self.layout, "cmim", w=f"{LAG_MIM}u", l=f"{LAG_MIM}u")
        self.half.place(mim, LAG_MIM_X, LAG_MIM_Y)
        plate_y = LAG_MIM_Y + LAG_MIM / 2
        via_x = LAG_MIM_X + LAG_MIM + 0.6 + 0.21 + 0.31
        self.half.box("topmetal1", LAG_MIM_X - 0.03, plate_y - 0.82, via_x + 0.42, plate_y + 0.82)
        self.half.stack(via_x, plate_y, "metal3", "topmetal1")

        # node: lower resistor terminal to the via, on Metal3
        terminal = RESISTOR_Y - 0.28
        self.half.stack(centre, terminal, "metal1", "metal3")
        self.half.wire("metal3", [(centre, terminal), (via_x, terminal), (via_x, plate_y)], 0.3)

        # bottom plate to the nearer vss strap
        bottom = LAG_MIM_Y - 0.6
        self.half.box("metal5", LAG_MIM_X + LAG_MIM, bottom, HALF_WIDTH + strap_places()[0][1] + 0.2, bottom + 0.4)

    def ring_ties(self):
        """Contacts along the rings' edges next to the axis, joined to vss at the lag MIMs' bottom plates."""
        first, last = COLUMNS[0][1] - 2.9, COLUMNS[-1][1] + 2.9
        for step in range(round((last - first) / 0.36) + 1):
            self.half.square("cont", first + step * 0.36, RING_Y, 0.16)
        self.half.box("metal1", first - 0.1, RING_Y - 0.13, LAG_MIM_X + 0.65, RING_Y + 0.13)
        # on the axis, clear of the lag lines that cross the gap next to the rings
        self.sheet.box("metal1", LAG_MIM_X + 0.25, -RING_Y - 0.13, LAG_MIM_X + 0.65, RING_Y + 0.13)
        self.sheet.stack(LAG_MIM_X + 0.45, 0, "metal1", "metal5")
        self.sheet.box("metal5", LAG_MIM_X + 0.14, -LAG_MIM_Y + 0.2, LAG_MIM_X + 0.76, LAG_MIM_Y - 0.2)

    def tail_rows(self):
        # substrate tie at the row's end, for the latch-up rule and the one ground
        tie = pcell(self.layout, "ptap1", w="1u", l="1u")
        self.half.place(tie, TIE_X, TAIL_Y + 1.0)
        self.half.stack(TIE_X + 0.5, TAIL_Y + 1.5, "metal1", "metal3")
        self.half.box("metal3", TIE_X + 0.35, TAIL_Y + 1.5, TIE_X + 0.65, bundle_y("vss"))
        self.half.stack(TIE_X + 0.5, bundle_y("vss"), "metal3", "metal4")

        emitter_bar = TAIL_Y + 1.5
        for net in ("e", "ec"):
            ends = [(x, x + fingers * pitch(length) + 0.3) for _, x, _, length, fingers, even, odd, _ in TAILS
                    if net in (even, odd)]
            self.half.box("metal2", ends[0][0] + 0.05, emitter_bar - 0.4, ends[-1][1] - 0.05, emitter_bar + 0.4)

        for name, x, width, length, fingers, even, odd, gate in TAILS:
            finger_width = float(width.rstrip("u")) / fingers
            device = pcell(self.layout, "nmos", w=width, l=length, ng=fingers)
            self.half.place(device, x, TAIL_Y)
            gate_y = gate_bar(self.half, x, TAIL_Y + finger_width + 0.18, 1, fingers, length)
            strips = range(fingers + 1)
            emitter_strips = [s for s in strips if (even if s % 2 == 0 else odd) in ("e", "ec")]
            strip_bar(self.half, x, emitter_bar, fingers, length, emitter_strips)
            supply_y = TAIL_Y + 0.75 * finger_width
            strip_bar(self.half, x, supply_y, fingers, length, [s for s in strips if s not in emitter_strips])

            # gate up to the bundle on Metal3
            supply = odd if even in ("e", "ec") else even
            device_width = fingers * pitch(length) + 0.3
            stub = x + device_width * 0.25
            self.half.stack(stub, gate_y, "metal1", "metal3")
            self.half.box("metal3", stub - 0.15, gate_y, stub + 0.15, bundle_y(gate))
            self.half.stack(stub, bundle_y(gate), "metal3", "metal4")

            # supply bar up to the bundle, wide and with two vias a level for the half tail current
            stub = x + device_width * 0.75
            self.half.box("metal3", stub - 0.31, supply_y - 0.2, stub + 0.31, bundle_y(supply) + 0.2)
            for offset in (-0.21, 0.21):
                self.half.square("via2", stub + offset, supply_y, 0.19)
                self.half.square("via3", stub + offset, bundle_y(supply), 0.19)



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

    # bundles across the block; the coupling tails' gate line is cut at the centre line
    for sign in (1, -1):
        for name, y, width in BUNDLE:
            low, high = sign * y - width / 2, sign * y + width / 2
            if name == "vb_c":
                sheet.box("metal4", -HALF_WIDTH, low, -0.6, high)
                sheet.box("metal4", 0.6, low, HALF_WIDTH, high)
            else:
                sheet.box("metal4", -HALF_WIDTH, low, HALF_WIDTH, high)
    for net, x, width in strap_places():
        y = bundle_y({"vb_ci": "vb_c", "vb_cq": "vb_c"}.get(net, net))
        sheet.box("metal5", x - width / 2, -y - 0.25, x + width / 2, y + 0.25)
        for sign in (1, -1):
            sheet.stack(x, sign * y, "metal4", "metal5", {"metal4": 0.39, "metal5": width})

    # lag nodes across the gap: q drives the i core straight, -i drives the q core crossed
    node_x = HALF_WIDTH - (LAG_MIM_X + LAG_MIM + 1.12)
    node_y = LAG_MIM_Y + LAG_MIM / 2
    base_x = HALF_WIDTH - (COLUMNS[-1][1] + 2.0)
    for sign in (1, -1):
        # from the q core's node at x > 0 to the i core's coupling base, same half
        sheet.wire("metal3", [(node_x, sign * node_y), (node_x, sign * BASE_Y)], 0.3)
        sheet.stack(node_x, sign * BASE_Y, "metal2", "metal3")
        sheet.wire("metal2", [(node_x, sign * BASE_Y), (-base_x, sign * BASE_Y)], 0.4)

        # from the i core's node at x < 0 to the q core's base in the other half
        x, cross_y = -node_x + (1.4 if sign > 0 else -1.1), -sign * 1.3
        sheet.wire("metal3", [(-node_x, sign * node_y), (x, sign * node_y), (x, cross_y)], 0.3)
        sheet.stack(x, cross_y, "metal2", "metal3")
        sheet.wire("metal2", [(x, cross_y), (base_x - 0.6, cross_y)], 0.4)
        sheet.stack(base_x - 0.6, cross_y, "metal2", "metal3")
        sheet.wire("metal3", [(base_x - 0.6, cross_y), (base_x - 0.6, -sign * BASE_Y)], 0.3)
        sheet.stack(base_x - 0.6, -sign * BASE_Y, "metal2", "metal3")
        sheet.wire("metal2", [(base_x - 0.6, -sign * BASE_Y), (base_x, -sign * BASE_Y)], 0.4)

    # ports: tank nodes at the coil edges, the rest on the upper bundle
    for name, x, sign in (("ip", -HALF_WIDTH, 1), ("in", -HALF_WIDTH, -1), ("qp", HALF_WIDTH, 1), ("qn", HALF_WIDTH, -1)):
        sheet.label("topmetal1", name, x - 0.5 * (1 if x > 0 else -1), sign * TRUNK_Y)
    for name, y, _ in BUNDLE:
        if name == "vb_c":
            sheet.label("metal4", "vb_ci", -HALF_WIDTH + 0.5, y)
            sheet.label("metal4", "vb_cq", HALF_WIDTH - 0.5, y)
        else:
            sheet.label("metal4", name, -HALF_WIDTH + 0.5, y)

    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(OUT, options)


main()
