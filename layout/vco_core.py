import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"),
             os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCells

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN = {m: (LAYERS[m][0], 2) for m in METALS}
TEXT = {m: (LAYERS[m][0], 25) for m in METALS}

UM = 1000


def nm(value):
    return int(round(value * UM))


class Sheet:
    """A layout with one top cell, drawn in micrometres."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {}

    def layer(self, spec):
        if spec not in self.index:
            self.index[spec] = self.layout.layer(*spec)
        return self.index[spec]

    def box(self, name, x1, y1, x2, y2):
        spec = LAYERS[name] if isinstance(name, str) else name
        self.top.shapes(self.layer(spec)).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def pcell(self, kind, params, x, y, rotation=0):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        trans = db.Trans(rotation, False, nm(x), nm(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell

    def label(self, metal, net, x1, y1, x2, y2):
        self.box(PIN[metal], x1, y1, x2, y2)
        self.top.shapes(self.layer(TEXT[metal])).insert(
            db.Text(net, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))

    def write(self, path):
        self.layout.write(path)


VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
VIA_PITCH = {"Via1": 0.41, "Via2": 0.41, "Via3": 0.41, "Via4": 0.41, "TopVia1": 0.84}
# landing pad margin below and above each via
ENCLOSURE = {"Via1": (0.06, 0.06), "Via2": (0.06, 0.06), "Via3": (0.06, 0.06), "Via4": (0.06, 0.06),
             "TopVia1": (0.1, 0.42)}


def stack(sheet, x, y, bottom, top, columns=1, rows=1):
    """Via arrays centred on (x, y) from metal bottom up to metal top, with landing pads."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high):
        via = VIAS[level]
        size, pitch = VIA_SIZE[via], VIA_PITCH[via]
        for metal, margin in zip((METALS[level], METALS[level + 1]), ENCLOSURE[via]):
            half_x = (columns - 1) * pitch / 2 + size / 2 + margin
            half_y = (rows - 1) * pitch / 2 + size / 2 + margin
            least = {"TopMetal1": 0.82, "Metal1": 0.145}.get(metal, 0.2)
            half_x, half_y = max(half_x, least), max(half_y, least)
            sheet.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)
        for i in range(columns):
            for j in range(rows):
                cx = x + (i - (columns - 1) / 2) * pitch
                cy = y + (j - (rows - 1) / 2) * pitch
                sheet.box(via, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


class Mos:
    """A multi-finger MOS with its sources strapped below on Metal1, its gates joined above
    by a poly bar to Metal1, and its drains on a Metal2 bar across the fingers."""

    @staticmethod
    def span(ng, l):
        """Width of the active area, first strip to last."""
        return ng * (l + 0.38) + 0.3

    def __init__(self, sheet, kind, w, l, ng, x, y):
        self.finger = w / ng
        self.pitch = l + 0.38
        self.width = Mos.span(ng, l)
        self.x = x
        sheet.pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
        strips = [x + 0.07 + k * self.pitch for k in range(ng + 1)]
        top = y + self.finger

        # sources
        for left in strips[0::2]:
            sheet.box("Metal1", left, y - 0.6, left + 0.16, y)
        self.source = (strips[0], y - 0.9, strips[-1 if ng % 2 == 0 else -2] + 0.16, y - 0.6)
        sheet.box("Metal1", *self.source)

        # gates
        gates = [x + 0.34 + k * self.pitch + l / 2 for k in range(ng)]
        bar_low, bar_high = top + 0.18, top + 0.54
        sheet.box("GatPoly", min(gates[0] - l / 2, gates[0] - 0.15), bar_low,
                  max(gates[-1] + l / 2, gates[-1] + 0.15), bar_high)
        for centre in gates:
            sheet.box("Cont", centre - 0.08, bar_low + 0.1, centre + 0.08, bar_low + 0.26)
        left, right = gates[0] - 0.13, gates[-1] + 0.13
        if right - left < 0.5:
            middle = (left + right) / 2
            left, right = middle - 0.25, middle + 0.25
        self.gate = (left, bar_low + 0.05, right, bar_low + 0.31)
        sheet.box("Metal1", *self.gate)

        # drains
        middle = y + self.finger / 2
        drains = [s + 0.08 for s in strips[1::2]]
        for centre in drains:
            sheet.box("Metal1", centre - 0.145, middle - 0.145, centre + 0.145, middle + 0.145)
            sheet.box("Via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
        left, right = drains[0] - 0.145, drains[-1] + 0.145
        if right - left < 0.4:
            left, right = (left + right) / 2 - 0.2, (left + right) / 2 + 0.2
        self.drain = (left, middle - 0.2, right, middle + 0.2)
        sheet.box("Metal2", *self.drain)


sheet = Sheet("vco")
box = sheet.box


def ptap_rail(x1, x2, y):
    """Substrate tie from x1 to x2 with its Metal1 between y + 0.08 and y + 0.72."""
    sheet.pcell("ptap1", {"w": f"{x2 - x1:.2f}u", "l": "0.8u"}, x1, y)
    return (x1 + 0.08, y + 0.08, x2 - 0.08, y + 0.72)


def tie_down(mos, rail):
    """Sources straight down to a substrate rail below them."""
    x1, y1, x2, y2 = mos.source
    box("Metal1", x1, rail[3] - 0.1, x2, y1 + 0.01)


def cap(x, y, w, l):
    """MIM with its lower left corner at (x, y); TopMetal1 covers it with 0.6 um to spare,
    so that no edge of the top plate's wiring comes near the MIM."""
    sheet.pcell("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, x, y)
    box("TopMetal1", x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)


def resistor(left, y, length):
    """rppd of 0.5 um laid along x from left to left + length, centred on y.
    Returns the centres of its left and right heads."""
    sheet.pcell("rppd", {"w": "0.5u", "l": f"{length:g}u"}, left + length, y - 0.25, rotation=1)
    return (left - 0.28, y), (left + length + 0.28, y)


def centre(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


def hline(layer, x1, x2, y, width=0.4):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vline(layer, x, y1, y2, width=0.4):
    box(layer, x - width / 2, y1, x + width / 2, y2)


# tank buses on TopMetal1 either side of the centre line
BUS_IN, BUS_OUT = 3.0, 8.0
BUS_MID = (BUS_IN + BUS_OUT) / 2
CAP_IN = BUS_OUT + 0.6
SIDES = (-1, 1)


# tail mirror: four 80 um devices in two rows under the pair
tail_gate, tail_drain = [], []
for row, y in enumerate((2.0, 8.0)):
    rail = ptap_rail(-140.0, 130.0 if row == 0 else 57.0, y - 2.3)
    devices = [Mos(sheet, "nmos", 80, 1.0, 40, x, y) for x in (-56.5, 1.0)]
    for mos in devices:
        tie_down(mos, rail)
    box("Metal1", devices[0].gate[0], devices[0].gate[1], devices[1].gate[2], devices[0].gate[3])
    tail_gate.append(centre(devices[0].gate)[1])
    tail_drain.append(centre(devices[0].drain)[1])
    for x in (-40.0, -20.0, 20.0, 40.0):
        stack(sheet, x, tail_drain[-1], "Metal2", "Metal3")
for y in tail_gate:
    stack(sheet, 0.0, y, "Metal1", "Metal2")
vline("Metal2", 0.0, tail_gate[0], tail_gate[1])

# cross-coupled pair
PAIR_Y = 14.0
pair = [Mos(sheet, "nmos", 96, 0.13, 48, x, PAIR_Y) for x in (-25.78, 1.0)]
box("Metal1", pair[0].source[0], pair[0].source[1], pair[1].source[2], pair[1].source[3])
pair_source_y = centre(pair[0].source)[1]
for x in (-40.0, 40.0):
    vline("Metal3", x, tail_drain[0], tail_drain[1])
for x in (-20.0, 20.0):
    vline("Metal3", x, tail_drain[0], pair_source_y)
    stack(sheet, x, pair_source_y, "Metal1", "Metal3")
ptap_rail(-140.0, 130.0, PAIR_Y + 3.4)
drain_y = centre(pair[0].drain)[1]
for side, mos in zip(SIDES, pair):
    x1, y1, x2, y2 = mos.drain
    box("Metal2", min(x1, side * BUS_OUT), y1, max(x2, side * BUS_IN), y2)
    stack(sheet, side * BUS_MID, drain_y, "Metal2", "TopMetal1", columns=4)

# cross connection: each gate bar climbs to the opposite bus
gate_y = centre(pair[0].gate)[1]
stack(sheet, -13.0, gate_y, "Metal1", "Metal3")
vline("Metal3", -13.0, gate_y, PAIR_Y + 5.5)
hline("Metal3", -13.15, BUS_MID, PAIR_Y + 5.5)
stack(sheet, BUS_MID, PAIR_Y + 5.5, "Metal3", "TopMetal1", columns=2)
stack(sheet, 13.0, gate_y, "Metal1", "Metal4")
vline("Metal4", 13.0, gate_y, PAIR_Y + 7.5)
hline("Metal4", -BUS_MID, 13.15, PAIR_Y + 7.5)
stack(sheet, -BUS_MID, PAIR_Y + 7.5, "Metal4", "TopMetal1", columns=2)

# split-bias varactor groups: coupling cap outside the bus, varactor near the centre,
# bias feed above; the gate reaches the cap's bottom plate through a Metal5 tab
VARACTOR_ROWS = [
    # y, cap side, varactor w, l, ng
    (22.0, 13.1, 10.0, 0.5, 5),
    (38.0, 13.1, 8.8, 0.5, 4),
    (54.0, 10.5, 16.0, 1.0, 8),
]
ladder_feed = []
vtune_points = []
LADDER_REACH = [124.42, 96.4, 96.4]
for y, side_um, w, l, ng in VARACTOR_ROWS:
    rail = ptap_rail(-140.0, 130.0, y)
    device_y = y + 2.0
    width = Mos.span(ng, l)
    gate_points = []
    for side in SIDES:
        x0 = -1.5 - width if side < 0 else 1.5
        mos = Mos(sheet, "nmos", w, l, ng, x0, device_y)

        # source and drain both on vtune, joined at the inner end
        sx1, sy1, sx2, sy2 = mos.source
        box("Metal1", min(sx1, 0.0), sy1, max(sx2, 0.0), sy2)
        dx1, dy1, dx2, dy2 = mos.drain
        inner = side * 1.0
        box("Metal2", min(dx1, inner - 0.2), dy1, max(dx2, inner + 0.2), dy2)
        vline("Metal1", inner, sy1, dy2)
        stack(sheet, inner, centre(mos.drain)[1], "Metal1", "Metal2")

        # gate to the coupling cap
        feed_y = y + 6.5
        if side < 0:
            inner_head, outer_head = resistor(-1.0 - 38.0 - 0.3, feed_y, 38.0)[::-1]
        else:
            inner_head, outer_head = resistor(1.3, feed_y, 38.0)
        gx1, gy1, gx2, gy2 = mos.gate
        gate_y = (gy1 + gy2) / 2
        tab_x = side * (BUS_IN + 0.5)
        reach = inner_head[0] - side * 0.23
        box("Metal1", min(gx1, tab_x - 0.3, reach), gy1, max(gx2, tab_x + 0.3, reach), gy2)
        stack(sheet, tab_x, gate_y, "Metal1", "Metal5")
        cap(-CAP_IN - side_um if side < 0 else CAP_IN, y, side_um, side_um)
        box("Metal5", min(tab_x, side * BUS_OUT) - 0.3, gate_y - 0.5, max(tab_x, side * BUS_OUT) + 0.3, gate_y + 0.5)

        # bias feed from the ladder tap
        vline("Metal1", inner_head[0], gy1, feed_y + 0.15, width=0.46)
        stack(sheet, outer_head[0], feed_y, "Metal1", "Metal4")
        gate_points.append(outer_head[0])
    vline("Metal1", 0.0, sy1, sy2 + 0.01)
    stack(sheet, 0.0, (sy1 + sy2) / 2, "Metal1", "Metal3")
    vtune_points.append((sy1 + sy2) / 2)
    hline("Metal4", gate_points[0] - 0.2, LADDER_REACH[len(ladder_feed)], y + 8.0)
    for x in gate_points:
        vline("Metal4", x, feed_y, y + 8.15)
    ladder_feed.append(y + 8.0)
vline("Metal3", 0.0, vtune_points[0], vtune_points[-1] + 2.0)
sheet.label("Metal3", "vtune", -0.15, vtune_points[-1] + 1.0, 0.15, vtune_points[-1] + 2.0)

# switched bank: bit k has a 2**k-scaled switch on the centre line, pull-downs either
# side and its 20 kohm off-state feeds above; its drivers and decoupling sit to the left
BANK_ROWS = [67.0, 80.0, 93.0, 106.0]
BANK_CAP = [6.25, 12.06, 23.62, 47.25]
for bit, y in enumerate(BANK_ROWS):
    scale = 2 ** bit
    rail = ptap_rail(-140.0, 57.0, y + 0.2)
    device_y = y + 2.5
    width = Mos.span(8 * scale, 0.13)
    x_switch = -width / 2
    switch = Mos(sheet, "nmos", 16 * scale, 0.13, 8 * scale, x_switch, device_y)
    pull_width = Mos.span(scale, 0.13)
    pulls = [Mos(sheet, "nmos", 2 * scale, 0.13, scale, x_switch - 1.5 - pull_width, device_y),
             Mos(sheet, "nmos", 2 * scale, 0.13, scale, x_switch + width + 1.5, device_y)]
    for mos in pulls:
        tie_down(mos, rail)
    gate_y = centre(switch.gate)[1]
    drain_y = centre(switch.drain)[1]
    source_y = centre(switch.source)[1]
    box("Metal1", pulls[0].gate[0], switch.gate[1], pulls[1].gate[2], switch.gate[3])

    # sp: switch sources and the left pull-down
    x_left = x_switch - 0.75
    sx1, sy1, sx2, sy2 = switch.source
    box("Metal1", x_left - 0.15, sy1, sx2, sy2)
    vline("Metal1", x_left, sy1, drain_y + 0.15)
    stack(sheet, x_left, drain_y, "Metal1", "Metal2")
    dx1, dy1, dx2, dy2 = pulls[0].drain
    box("Metal2", dx1, dy1, x_left + 0.2, dy2)
    middle_y = (source_y + drain_y) / 2 - 0.3
    stack(sheet, x_left, middle_y, "Metal1", "Metal4")

    # sn: switch drains and the right pull-down
    x_right = x_switch + width + 0.75
    box("Metal2", switch.drain[0], switch.drain[1], pulls[1].drain[2], switch.drain[3])
    stack(sheet, x_right, drain_y, "Metal2", "Metal4")

    # bank caps and their tabs
    cap_w = BANK_CAP[bit]
    cap(-CAP_IN - cap_w, y + 1.0, cap_w, 6.25)
    cap(CAP_IN, y + 1.0, cap_w, 6.25)
    feed_y = y + 6.0
    heads = [resistor(-44.3, feed_y, 38.0), resistor(6.3, feed_y, 38.0)]
    inner = [heads[0][1], heads[1][0]]
    outer = [heads[0][0], heads[1][1]]
    for side, tab_y, x_from in ((-1, middle_y, x_left), (1, drain_y, x_right)):
        tab_x = side * (BUS_IN + 0.5)
        head_x = inner[(side + 1) // 2][0]
        xs = (x_from, tab_x, head_x)
        hline("Metal4", min(xs) - 0.15, max(xs) + 0.15, tab_y)
        stack(sheet, tab_x, tab_y, "Metal4", "Metal5")
        box("Metal5", min(tab_x, side * BUS_OUT) - 0.3, tab_y - 0.5, max(tab_x, side * BUS_OUT) + 0.3, tab_y + 0.5)
        stack(sheet, head_x, feed_y, "Metal1", "Metal4")
        vline("Metal4", head_x, tab_y, feed_y)

    # off-state bias across the row
    bias_y = y + 8.5
    for head in outer:
        stack(sheet, head[0], feed_y, "Metal1", "Metal4")
        vline("Metal4", head[0], feed_y, bias_y + 0.15)
    hline("Metal4", -135.4, outer[1][0] + 0.2, bias_y)

    # drivers: band -> on through a vdd inverter, on -> bias through a vpreset inverter
    driver_y = device_y
    bias_n = Mos(sheet, "nmos", 0.5, 0.13, 1, -60.0, driver_y)
    bias_p = Mos(sheet, "pmos", 0.5, 0.13, 1, -64.0, driver_y)
    band_p = Mos(sheet, "pmos", 2, 0.13, 1, -70.0, driver_y)
    band_n = Mos(sheet, "nmos", 2, 0.13, 1, -74.0, driver_y)
    tie_down(bias_n, rail)
    tie_down(band_n, rail)
    for mos, tap_x, tap_l in ((bias_p, -66.0, 0.8), (band_p, -72.0, 2.0)):
        sheet.pcell("ntap1", {"w": "1u", "l": f"{tap_l:g}u"}, tap_x, driver_y)
        box("NWell", tap_x - 0.24, driver_y - 0.31, mos.x + mos.width + 0.31, driver_y + max(tap_l + 0.24, mos.finger + 0.31))
        box("Metal1", tap_x + 0.08, mos.source[1], mos.x + 0.23, driver_y + 0.2)
    box("Metal1", band_n.gate[0], band_n.gate[1], band_p.gate[2], band_n.gate[3])
    sheet.label("Metal1", f"band{bit}", band_n.gate[0], band_n.gate[1], band_n.gate[2], band_n.gate[3])
    box("Metal2", band_n.drain[0], band_n.drain[1], band_p.drain[2], band_n.drain[3])
    box("Metal1", bias_p.gate[0], bias_p.gate[1], bias_n.gate[2], bias_p.gate[3])
    box("Metal2", bias_p.drain[0], bias_p.drain[1], bias_n.drain[2], bias_p.drain[3])

    # on: drivers, bit gates and decoupling
    on_y = device_y + 1.0
    stack(sheet, band_p.drain[2] - 0.2, on_y, "Metal2", "Metal3")
    stack(sheet, -61.5, bias_n.gate[3] - 0.04, "Metal1", "Metal3")
    hline("Metal3", -76.45, -58.85, on_y)
    vline("Metal3", -59.0, on_y, gate_y + 0.15)
    hline("Metal3", -59.15, pulls[0].gate[0] + 0.35, gate_y)
    stack(sheet, pulls[0].gate[0] + 0.2, gate_y, "Metal1", "Metal3")
    stack(sheet, -62.5, centre(bias_n.drain)[1], "Metal2", "Metal4")
    vline("Metal4", -62.5, centre(bias_n.drain)[1], bias_y)

    # decoupling: on at the 400 um2 cap, bias at the 64 um2 cap
    cap(-120.0, y + 1.5, 40.0, 10.0)
    box("TopMetal1", -79.5, y + 5.0, -75.48, y + 6.64)
    stack(sheet, -76.3, y + 5.82, "Metal3", "TopMetal1")
    vline("Metal3", -76.3, on_y - 0.15, y + 5.82)
    cap(-131.0, y + 1.5, 8.0, 8.0)
    box("TopMetal1", -136.02, y + 4.0, -131.5, y + 5.64)
    stack(sheet, -135.2, y + 4.82, "Metal4", "TopMetal1")
    vline("Metal4", -135.2, y + 4.82, bias_y + 0.2)
    for plate_x in (-131.6, -120.6):
        box("Metal5", plate_x - 0.2, y + 0.3, plate_x + 0.8, y + 1.5)
        stack(sheet, plate_x + 0.3, y + 0.6, "Metal1", "Metal5")

    # supplies of the driver wells
    stack(sheet, -71.5, driver_y + 0.3, "Metal1", "Metal5")
    stack(sheet, -65.5, driver_y + 0.35, "Metal1", "Metal5")

# supply spines of the left column
vline("Metal5", -71.5, 0.3, BANK_ROWS[-1] + 4.0, width=1.0)
vline("Metal5", -65.5, BANK_ROWS[0] + 2.0, BANK_ROWS[-1] + 4.0, width=1.0)
sheet.label("Metal5", "vdd", -72.0, BANK_ROWS[-1] + 3.0, -71.0, BANK_ROWS[-1] + 4.0)
sheet.label("Metal5", "vpreset", -66.0, BANK_ROWS[-1] + 3.0, -65.0, BANK_ROWS[-1] + 4.0)
box("Metal1", -140.0 + 0.08, -0.22, -139.0, BANK_ROWS[-1] + 0.92)
sheet.label("Metal1", "vss", -139.92, 1.0, -139.0, 2.0)

# enable: tail gate fed from the diode through a pass gate, pulled off when en is low
CORE_Y = 2.0
diode = Mos(sheet, "nmos", 4, 1.0, 2, -62.0, CORE_Y)
passer = Mos(sheet, "nmos", 2, 0.13, 1, -66.0, CORE_Y)
off = Mos(sheet, "nmos", 1, 0.13, 1, -69.0, CORE_Y)
inverter_n = Mos(sheet, "nmos", 0.5, 0.13, 1, -73.0, CORE_Y)
inverter_p = Mos(sheet, "pmos", 1, 0.13, 1, -77.0, CORE_Y)
core_rail = (-140.0, CORE_Y - 2.3 + 0.08, 130.0, CORE_Y - 2.3 + 0.72)
for mos in (diode, off, inverter_n):
    tie_down(mos, core_rail)

# ibias_vco: diode and pass-gate source
drain_x, drain_y = centre(diode.drain)
vline("Metal2", drain_x, drain_y, centre(diode.gate)[1])
stack(sheet, drain_x, centre(diode.gate)[1], "Metal1", "Metal2")
source_y = centre(passer.source)[1]
stack(sheet, passer.x + 0.15, source_y, "Metal1", "Metal2")
hline("Metal2", passer.x - 0.05, drain_x + 0.15, source_y, width=0.4)
vline("Metal2", drain_x, source_y, drain_y)
sheet.label("Metal2", "ibias_vco", passer.x + 0.5, source_y - 0.2, passer.x + 1.5, source_y + 0.2)

# tail gate: pass and off drains, the mirror gates and the filter cap
box("Metal2", off.drain[0], off.drain[1], passer.drain[2], passer.drain[3])
gate_net_y = centre(passer.drain)[1]
stack(sheet, centre(passer.drain)[0], gate_net_y, "Metal2", "Metal3")
hline("Metal3", centre(passer.drain)[0] - 0.15, -55.35, gate_net_y)
vline("Metal3", -55.5, gate_net_y, tail_gate[0])
stack(sheet, -55.5, tail_gate[0], "Metal1", "Metal3")
cap(-110.0, 8.0, 25.0, 25.0)
box("TopMetal1", -84.5, 8.5, -62.2, 10.14)
stack(sheet, -63.0, 9.32, "Metal3", "TopMetal1")
vline("Metal3", -63.0, gate_net_y, 9.32)
box("Metal5", -110.8, 5.8, -109.8, 7.6)
stack(sheet, -110.3, 6.1, "Metal1", "Metal5")

# en: inverter input and pass gate
box("Metal1", inverter_p.gate[0], inverter_p.gate[1], inverter_n.gate[2], inverter_p.gate[3])
box("Metal1", inverter_n.gate[0], inverter_n.gate[1], inverter_n.gate[2], inverter_p.gate[3])
en_x = centre(inverter_n.gate)[0]
stack(sheet, en_x, centre(inverter_p.gate)[1], "Metal1", "Metal3")
vline("Metal3", en_x, centre(inverter_p.gate)[1], 5.2)
pass_gate_x, pass_gate_y = centre(passer.gate)
hline("Metal3", en_x - 0.15, pass_gate_x + 0.15, 5.2)
vline("Metal3", pass_gate_x, pass_gate_y, 5.2)
stack(sheet, pass_gate_x, pass_gate_y, "Metal1", "Metal3")
sheet.label("Metal3", "en", en_x + 1.0, 5.05, en_x + 2.0, 5.35)

# enb: inverter output to the off gate
box("Metal2", inverter_p.drain[0], min(inverter_n.drain[1], inverter_p.drain[1]), -69.25,
    max(inverter_n.drain[3], inverter_p.drain[3]))
box("Metal1", -69.6, off.gate[1], off.gate[2], off.gate[3])
vline("Metal2", -69.4, centre(inverter_n.drain)[1], centre(off.gate)[1])
stack(sheet, -69.4, centre(off.gate)[1], "Metal1", "Metal2")

# inverter supply
sheet.pcell("ntap1", {"w": "1u", "l": "1u"}, -79.0, CORE_Y)
box("NWell", -79.24, CORE_Y - 0.31, inverter_p.x + inverter_p.width + 0.31, CORE_Y + 1.31)
box("Metal1", -78.92, inverter_p.source[1], inverter_p.x + 0.23, CORE_Y + 0.2)
stack(sheet, -78.5, CORE_Y + 0.5, "Metal1", "Metal4")
hline("Metal4", -78.7, 87.0, 0.5)
vline("Metal4", -78.5, 0.5, CORE_Y + 0.5)
stack(sheet, -71.5, 0.5, "Metal4", "Metal5")

# varactor bias ladder with its filter caps
LADDER = [
    # left end, y, length
    (64.0, 1.5, 59.99),
    (66.0, 3.5, 16.15),
    (68.0, 5.5, 22.73),
    (70.0, 7.5, 16.5),
]
heads = [resistor(left, y, length) for left, y, length in LADDER]
box("Metal1", heads[0][0][0] - 0.23, core_rail[1], heads[0][0][0] + 0.23, heads[0][0][1])
for tap, (upper, lower) in enumerate(((0, 1), (1, 2), (2, 3))):
    feed_y = ladder_feed[tap]
    for x, y in (heads[upper][1], heads[lower][0]):
        stack(sheet, x, y, "Metal1", "Metal3")
        vline("Metal3", x, y, feed_y)
        stack(sheet, x, feed_y, "Metal3", "Metal4")
top_x, top_y = heads[3][1]
stack(sheet, top_x, top_y, "Metal1", "Metal4")
vline("Metal4", top_x, 0.5, top_y)
for tap, (y, rail_y) in enumerate(((12.0, 17.8), (34.0, 38.4), (56.0, 54.4))):
    cap(100.0, y, 18.0, 18.0)
    box("TopMetal1", 95.38, y + 8.0, 99.5, y + 9.64)
    stack(sheet, 96.2, y + 8.82, "Metal4", "TopMetal1")
    vline("Metal4", 96.2, min(y + 8.82, ladder_feed[tap]), max(y + 8.82, ladder_feed[tap]))
    box("Metal5", 118.4, min(rail_y - 0.4, y - 0.7), 120.2, max(rail_y + 0.4, y - 0.5))
    stack(sheet, 119.7, rail_y, "Metal1", "Metal5")

# tank buses, the fixed centring cap across them and the tank ports
XCF_Y = 120.0
box("TopMetal1", -BUS_OUT, PAIR_Y, -BUS_IN, XCF_Y)
box("TopMetal1", BUS_IN, PAIR_Y, BUS_OUT, XCF_Y - 2.3)
cap(-11.9, XCF_Y, 23.8, 23.8)
box("Metal5", 3.5, XCF_Y - 4.5, 6.5, XCF_Y)
stack(sheet, 5.0, XCF_Y - 3.4, "Metal5", "TopMetal1")
sheet.label("TopMetal1", "outp", -BUS_OUT, PAIR_Y + 60.0, -BUS_IN, PAIR_Y + 62.0)
sheet.label("TopMetal1", "outn", BUS_IN, PAIR_Y + 60.0, BUS_OUT, PAIR_Y + 62.0)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "vco.gds")
