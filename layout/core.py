# korbal drawn core: switch_pair, cap_bank and drv_final from the kit's PCells
#
# klayout -zz -rd cells="switch_pair cap_bank drv_final" -rd out=build/layout -r layout/core.py
import os

import pya

KIT = "SG13_dev"
DBU = 0.001

ACTIV, POLY, CONT, NWELL, THICK_OX = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]

# cut size, space, enclosure by the metal below and above (um)
CUTS = {0: (0.19, 0.29, 0.05, 0.05), 1: (0.19, 0.29, 0.05, 0.05), 2: (0.19, 0.29, 0.05, 0.05),
        3: (0.19, 0.29, 0.05, 0.05), 4: (0.42, 0.42, 0.1, 0.42), 5: (0.9, 1.06, 0.5, 0.5)}
CONTACT = (0.16, 0.18)

# Peak current of one half, and the current density limits of the process
# specification (mA per um of width) for the metals that carry it.
PEAK_MA = 100.0
LIMIT_MA_PER_UM = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0, 6: 15.0, 7: 16.0}


class Sheet:
    """One cell and the few drawing steps that the blocks need, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(spec)).insert(box)
        return box

    def cuts(self, spec, box, size, space, margin, rows=None):
        """An array of square cuts centred in box less margin; returns their number."""
        inner = box.enlarged(-margin, -margin)
        if inner.width() < size - 1e-6 or inner.height() < size - 1e-6:
            raise ValueError(f"no room for a cut of {size} um in {box}")
        pitch = size + space
        columns = int((inner.width() - size) / pitch + 1e-6) + 1
        rows = rows or int((inner.height() - size) / pitch + 1e-6) + 1
        x0 = snap(inner.center().x - ((columns - 1) * pitch + size) / 2)
        y0 = snap(inner.center().y - ((rows - 1) * pitch + size) / 2)
        shapes = self.cell.shapes(self.layer(spec))
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                shapes.insert(pya.DBox(x, y, x + size, y + size))
        return columns * rows

    def stack(self, low, high, box, trim=0.0):
        """Metals low..high (1 = Metal1, 6 = TopMetal1) on box, joined by cut arrays."""
        for level in range(low, high + 1):
            self.rect(METALS[level - 1], box.left, box.bottom, box.right, box.top)
        for level in range(low, high):
            size, space, below, above = CUTS[level - 1]
            self.cuts(VIAS[level - 1], box, size, space, max(below, above) + trim)

    def place(self, child, x=0.0, y=0.0, mirror=False, rotation=0):
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))

    def label(self, level, name, x, y, size=1.0):
        metal = METALS[level - 1]
        self.cell.shapes(self.layer((metal[0], 25))).insert(pya.DText(name, x, y))
        self.cell.shapes(self.layer((metal[0], 2))).insert(pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def snap(value, grid=0.005):
    return round(value / grid) * grid


def pcell(layout, name, **params):
    cell = layout.create_cell(name, KIT, {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"no PCell {name} in {KIT}; KLAYOUT_PATH must be the kit's klayout folder")
    return cell


def strips(layout, device):
    """Source and drain Metal1 strips of a MOS PCell, left to right, as DBoxes."""
    region = pya.Region(device.begin_shapes_rec(layout.layer(*METALS[0])))
    return sorted((polygon.bbox().to_dtype(DBU) for polygon in region.merged().each()), key=lambda box: box.left)


def thin_stack_ma(width):
    return width * sum(LIMIT_MA_PER_UM[level] for level in (2, 3, 4, 5))


# switch pair

DRAIN_TOP, GAP = 2.1, 0.8
GATE_BUS = 10.0
BUS_GAP = 1.0

# the well tie of a pmos unit ends this far below its Activ
TIE_TOP = 0.8

# Metal2 to Metal5 alone carry the peak current in a bus this wide, and TopMetal1
# alone in a gate bus.
BUS_WIDTH = 14.0
assert thin_stack_ma(BUS_WIDTH) >= PEAK_MA
assert GATE_BUS * LIMIT_MA_PER_UM[6] >= PEAK_MA


def wire_fingers(unit, device, drain_top, left=0.0, right=0.0):
    """Ties the fingers of a MOS PCell into a source stripe (top, reaching left by left)
    and a drain stripe (bottom, reaching right by right) on Metal2 and Metal3."""
    layout = unit.layout
    activ = device.dbbox_per_layer(layout.layer(*ACTIV))
    width, height = activ.width(), activ.height()

    # Metal1 is widened only where Via1 lands, which keeps the drain-to-source
    # sidewall capacitance of the long fingers down.
    for index, strip in enumerate(strips(layout, device)):
        centre = strip.center().x
        low, high = (drain_top + GAP, height) if index % 2 == 0 else (0.0, drain_top)
        unit.rect(METALS[0], centre - 0.115, low, centre + 0.115, high)
        unit.cuts(VIAS[0], pya.DBox(centre - 0.095, low + 0.05, centre + 0.095, high - 0.05), 0.19, 0.22, 0.0)
    source = pya.DBox(-left, drain_top + GAP, width, height)
    drain = pya.DBox(0.0, 0.0, width + right, drain_top)

    # Cuts stay off the ends that reach into a bus, where the bus has its own.
    for stripe in (source, drain):
        for level in (2, 3):
            unit.rect(METALS[level - 1], stripe.left, stripe.bottom, stripe.right, stripe.top)
        unit.cuts(VIAS[1], pya.DBox(0.0, stripe.bottom, width, stripe.top), 0.19, 0.29, 0.06)
    return source, drain


def gate_bar(unit, device):
    """Poly bar over the finger ends beside the source stripe, with a Metal1 bar on it;
    returns the Metal1 bar."""
    gates = pya.Region(device.begin_shapes_rec(unit.layout.layer(*POLY)))
    fingers = sorted((polygon.bbox().to_dtype(DBU) for polygon in gates.each()), key=lambda box: box.left)
    top = fingers[0].top
    unit.rect(POLY, fingers[0].left - 0.1, top, fingers[-1].right + 0.1, top + 0.6)
    for finger in fingers:
        x = snap(finger.center().x - CONTACT[0] / 2)
        unit.rect(CONT, x, top + 0.22, x + CONTACT[0], top + 0.22 + CONTACT[0])
    bar = pya.DBox(fingers[0].left - 0.1, top + 0.12, fingers[-1].right + 0.1, top + 0.52)
    unit.rect(METALS[0], bar.left, bar.bottom, bar.right, bar.top)
    return bar


def mos_unit(layout, name, device, thick, well=False):
    """A 250 um unit: fingers on stripes that reach into the buses, a gate bar up to
    Metal5 with TopVia1 cuts under the gate bus, and a substrate or well tie below."""
    unit = Sheet(layout, name)
    unit.place(device)
    source, drain = wire_fingers(unit, device, DRAIN_TOP, BUS_GAP + 0.5, BUS_GAP + 0.5)
    width, height = drain.width() - BUS_GAP - 0.5, source.top

    # gate bar
    bar = gate_bar(unit, device)
    for level in (2, 3):
        unit.rect(METALS[level - 1], bar.left, bar.bottom, bar.right, bar.top)
    for level in (1, 2, 3):
        unit.cuts(VIAS[level - 1], bar, 0.19, 0.22, 0.06, rows=1)
    pad = pya.DBox(bar.left, bar.bottom - 0.6, bar.right, bar.top + 0.2)
    unit.stack(4, 5, pad)
    middle = width / 2
    unit.cuts(VIAS[4], pya.DBox(middle - GATE_BUS / 2 + 0.32, bar.bottom - 0.2, middle + GATE_BUS / 2 - 0.32, bar.top + 0.2),
              0.42, 0.42, 0.1, rows=1)

    # substrate or well tie
    tie_gap = 1.2 if thick else 0.5
    if well:
        unit.place(pcell(layout, "ntap1", w=f"{width:.3f}u", l="1u"), 0.0, -TIE_TOP - 1.0)
    else:
        unit.place(pcell(layout, "ptap1", w=f"{width:.3f}u", l="0.8u"), 0.0, -tie_gap - 0.8)
    if thick:
        unit.rect(THICK_OX, -0.6, -tie_gap - 1.4, width + 0.6, height + 1.38)
    return unit, width


# The drain fingers of each pair of cascode units run out into one collector between
# the two (Metal2 and Metal3), where the drain faces nothing but its own fingers. The
# mid stripe lies past the gate bar on the far side of the fingers. The gate bus runs
# on the lv side of the cascode column and the drain bus (TopMetal2 alone) along its
# outer edge, where the Metal4 and Metal5 of the gate bar stop short of it.
HV_UNITS, LV_UNITS = 16, 18
COLLECTOR, COLLECTOR_GAP = 3.4, 0.3
MID_STRIPE = 1.6
DRAIN_BUS = 6.5
DRAIN_OVER = 5.0
HV_TIE_GAP = 0.4
assert COLLECTOR * (LIMIT_MA_PER_UM[2] + LIMIT_MA_PER_UM[3]) >= 2 * PEAK_MA / HV_UNITS
assert MID_STRIPE * (LIMIT_MA_PER_UM[2] + LIMIT_MA_PER_UM[3]) >= PEAK_MA / HV_UNITS
assert DRAIN_BUS * LIMIT_MA_PER_UM[7] >= PEAK_MA


# The Metal2 gate bar of split fingers is 0.44 um wide, a wide line by the kit's rule
# Mn.e, so the stripe beside it keeps 0.24 um from it, not the plain 0.21 um.
BAR_SPACE = 0.24


def split_fingers(unit, device, below, above, gap=COLLECTOR_GAP):
    """Runs the drain fingers of a MOS PCell down past its Activ into a collector (below
    um tall) and the source fingers up across the gate bar into a stripe (above um
    tall). Returns the collector, the Metal2 gate bar and the stripe."""
    layout = unit.layout
    activ = device.dbbox_per_layer(layout.layer(*ACTIV))
    width, height = activ.width(), activ.height()
    gates = pya.Region(device.begin_shapes_rec(layout.layer(*POLY)))
    fingers = sorted((polygon.bbox().to_dtype(DBU) for polygon in gates.each()), key=lambda box: box.left)
    poly_top = fingers[0].top
    bar = pya.DBox(0.0, poly_top + 0.08, width, poly_top + 0.52)
    collector = pya.DBox(0.0, -gap - below, width, -gap)
    stripe = pya.DBox(0.0, bar.top + BAR_SPACE, width, bar.top + BAR_SPACE + above)

    # The gate is contacted on the bar over each drain finger's end, so its Metal1
    # islands sit between the source fingers that cross the bar.
    centres = [strip.center().x for strip in strips(layout, device)]
    drains = centres[1::2]
    unit.rect(POLY, fingers[0].left - 0.1, poly_top, max(fingers[-1].right + 0.1, drains[-1] + 0.15), bar.top + 0.08)
    for index, centre in enumerate(centres):
        if index % 2:
            unit.rect(METALS[0], centre - 0.115, collector.bottom, centre + 0.115, 0.0)
            unit.cuts(VIAS[0], pya.DBox(centre - 0.095, collector.bottom + 0.05, centre + 0.095, collector.top - 0.05),
                      0.19, 0.22, 0.0)
            unit.rect(CONT, centre - CONTACT[0] / 2, bar.bottom + 0.14, centre + CONTACT[0] / 2, bar.bottom + 0.30)
            unit.rect(METALS[0], centre - 0.115, bar.bottom, centre + 0.115, bar.top)
            unit.cuts(VIAS[0], pya.DBox(centre - 0.095, bar.bottom, centre + 0.095, bar.top), 0.19, 0.22, 0.0, rows=1)
        else:
            unit.rect(METALS[0], centre - 0.115, height, centre + 0.115, stripe.top)
            unit.cuts(VIAS[0], pya.DBox(centre - 0.095, stripe.bottom + 0.05, centre + 0.095, stripe.top - 0.05),
                      0.19, 0.22, 0.0)
    gate = pya.DBox(drains[0] - 0.2, bar.bottom, drains[-1] + 0.2, bar.top)
    unit.rect(METALS[1], gate.left, gate.bottom, gate.right, gate.top)
    return collector, gate, stripe


def cascode_unit(layout, device):
    """A cascode unit on half of a collector, with the mid stripe reaching left under
    the gate bus into the mid bus, the gate bar up to Metal5 and out left to TopVia1
    under the gate bus, and a substrate tie on top. Returns the unit, its width, its
    half of the collector and the top of its tie."""
    unit = Sheet(layout, "switch_hv_unit")
    unit.place(device)
    collector, gate, source = split_fingers(unit, device, COLLECTOR / 2, MID_STRIPE)
    width = collector.width()
    for level in (2, 3):
        unit.rect(METALS[level - 1], -2 * BUS_GAP - GATE_BUS - 0.5, source.bottom, width, source.top)
    unit.cuts(VIAS[1], source, 0.19, 0.29, 0.06)

    unit.rect(METALS[2], gate.left, gate.bottom, gate.right, gate.top)
    bus = pya.DBox(-BUS_GAP - GATE_BUS, gate.bottom, -BUS_GAP, gate.bottom + 1.2)
    pad = pya.DBox(bus.left + 0.3, bus.bottom, width - DRAIN_OVER - 0.5, bus.top)

    # Under the drain bus the gate bar's Metal2 and Metal3 alone carry the current of
    # the fingers beyond the pad.
    beyond = (gate.right - pad.right) / (gate.right - gate.left) * PEAK_MA / HV_UNITS
    assert beyond <= 2 * gate.height() * LIMIT_MA_PER_UM[2]
    unit.cuts(VIAS[1], gate, 0.19, 0.22, 0.06, rows=1)
    unit.cuts(VIAS[2], pya.DBox(gate.left, gate.bottom, pad.right, gate.top), 0.19, 0.22, 0.06, rows=1)
    unit.stack(4, 5, pad)
    unit.cuts(VIAS[4], pya.DBox(bus.left + 0.32, bus.bottom, bus.right - 0.32, bus.top), 0.42, 0.42, 0.1, rows=1)

    tie_bottom = source.top + HV_TIE_GAP
    unit.place(pcell(layout, "ptap1", w=f"{width:.3f}u", l="0.8u"), 0.0, tie_bottom)
    return unit, width, collector, tie_bottom + 0.8


def switch_pair(layout):
    lv = pcell(layout, "nmos", w="250u", l="0.13u", ng=25)
    hv = pcell(layout, "nmosHV", w="250u", l="0.45u", ng=25)
    lv_unit, lv_width = mos_unit(layout, "switch_lv_unit", lv, False)
    hv_unit, hv_width, collector, hv_top = cascode_unit(layout, hv)

    # Both columns have the same height: 8 cascode pairs, each sharing its ties with
    # the next, and 18 lv rows.
    pairs = HV_UNITS // 2
    pair_pitch = 2 * (hv_top - collector.bottom) - 0.8
    lv_pitch = snap(pair_pitch * pairs / LV_UNITS + 0.005, 0.01)
    bottom, top = -2.6, LV_UNITS * lv_pitch
    vss_half = BUS_WIDTH / 2
    mid_width = 6.0

    half = Sheet(layout, "switch_half")
    lv_x = vss_half + BUS_GAP
    mid_x = lv_x + lv_width + BUS_GAP
    casc_x = mid_x + mid_width + BUS_GAP
    hv_x = casc_x + GATE_BUS + BUS_GAP
    drain_x = hv_x + hv_width - DRAIN_OVER
    for row in range(LV_UNITS):
        half.place(lv_unit.cell, lv_x, row * lv_pitch)
        tie = pya.DBox(0.3, row * lv_pitch - 1.19, lv_x + 0.4, row * lv_pitch - 0.61)
        half.rect(METALS[0], tie.left, tie.bottom, tie.right, tie.top)
        half.stack(1, 2, pya.DBox(tie.left, tie.bottom, vss_half - 0.3, tie.top))

    # cascode pairs: the lower unit mirrored onto the upper one's collector
    cascodes = Sheet(layout, "switch_hv_pair")
    centre = collector.bottom
    cascodes.place(hv_unit.cell, 0.0, 0.0)
    cascodes.place(hv_unit.cell, 0.0, 2 * centre, mirror=True)
    shared = pya.DBox(0.0, 2 * centre - collector.top, drain_x - hv_x + DRAIN_BUS - 0.3, collector.top)
    for level in (2, 3):
        cascodes.rect(METALS[level - 1], shared.left, shared.bottom, shared.right, shared.top)
    cascodes.cuts(VIAS[1], pya.DBox(0.0, shared.bottom, hv_width, shared.top), 0.19, 0.29, 0.06)
    cascodes.stack(3, 7, pya.DBox(drain_x - hv_x + 0.3, shared.bottom, drain_x - hv_x + DRAIN_BUS - 0.3, shared.top))
    pair_bottom = 2 * centre - hv_top
    cascodes.rect(THICK_OX, -0.6, pair_bottom - 0.6, hv_width + 0.6, hv_top + 0.6)
    for index in range(pairs):
        half.place(cascodes.cell, hv_x, -1.3 - pair_bottom + index * pair_pitch)

    # buses
    half.stack(2, 6, pya.DBox(0.0, bottom, vss_half, top), trim=0.15)
    half.stack(2, 5, pya.DBox(mid_x, bottom, mid_x + mid_width, top))
    half.rect(METALS[6], drain_x, bottom, drain_x + DRAIN_BUS, top)
    half.rect(METALS[5], lv_x + (lv_width - GATE_BUS) / 2, bottom, lv_x + (lv_width + GATE_BUS) / 2, top)
    half.rect(METALS[5], casc_x, bottom, casc_x + GATE_BUS, top)

    pair = Sheet(layout, "switch_pair")
    pair.place(half.cell, 0.0, 0.0)
    pair.place(half.cell, 0.0, 0.0, mirror=True, rotation=180)
    middle = (bottom + top) / 2
    for side, suffix in ((1, "n"), (-1, "p")):
        pair.label(7, f"drain_{suffix}", side * (drain_x + DRAIN_BUS / 2), middle)
        pair.label(6, f"gate_{suffix}", side * (lv_x + lv_width / 2), middle)
        pair.label(6, f"casc_{suffix}", side * (casc_x + GATE_BUS / 2), middle)
    pair.label(6, "vss", 0.0, middle)
    return pair.cell


# cap bank

# schematic sizes: unit and middle cmim sides, and the switch finger, per bit
UNIT_SIDE = [5.42, 7.67, 10.84, 15.33, 21.68]
MID_SIDE = [7.67, 10.84, 15.33, 21.68, 30.66]
SWITCH_FINGER = 5.5
# bit 4 conducts at the reset code, so its switch is twice the binary width
SWITCH_FINGERS = [4, 8, 16, 32, 128]
BANK_STRIPE = 1.7
# space from the node stripe down to the tie along each switch, within the 2 um
# between the stripe and the unit cmim
SWITCH_TIE_GAP = 0.6
# each column's substrate tie stands this far right of its body
COLUMN_TIE_GAP = 0.9
# the gate bar reaches this far left of the Activ, to the gate resistor
GATE_REACH = 1.16
BIT_ORDER = [0, 2, 4, 3, 1]
# bias resistors beside each column: p half and n half, left to right
P_RESISTORS = ["gate_p", "node_p", "mid"]
N_RESISTORS = ["gate_n", "node_n"]
TRACK = 0.8
RESISTOR_L = 39.0
RESISTOR_PITCH = 1.5
# All five bits together carry about 130 mA peak at a 4.1 V drain peak, each its
# binary share. The drain bus (TopMetal2) and the straps from the top plates
# (TopMetal1) are no wider than their current needs, to keep the drains' load on the
# substrate down.
BANK_PEAK_MA = 130.0
BANK_BUS = 8.5
assert BANK_BUS * LIMIT_MA_PER_UM[7] >= BANK_PEAK_MA


def strap_width(bit):
    return max(2.0, snap(BANK_PEAK_MA * 2 ** bit / 31 / LIMIT_MA_PER_UM[6] + 0.1, 0.1))


def bank_switch(layout, bit):
    """A bank switch with the node stripe below its fingers (up to Metal5), the mid
    stripe above its gate bar (up to TopMetal1) and the gate bar reaching left on Metal3.
    Returns the cell, its width and the node, gate and mid boxes in its own um."""
    fingers = SWITCH_FINGERS[bit]
    device = pcell(layout, "nmosHV", w=f"{fingers * SWITCH_FINGER:.1f}u", l="0.45u", ng=fingers)
    unit = Sheet(layout, f"bank_switch{bit}")
    unit.place(device)
    node, gate, mid = split_fingers(unit, device, BANK_STRIPE, BANK_STRIPE)
    unit.stack(2, 5, node)
    unit.stack(2, 6, mid)
    gate = pya.DBox(-GATE_REACH, gate.bottom, gate.right, gate.top)
    for level in (2, 3):
        unit.rect(METALS[level - 1], gate.left, gate.bottom, gate.right, gate.top)
    unit.cuts(VIAS[1], gate, 0.19, 0.22, 0.06, rows=1)
    unit.rect(THICK_OX, gate.left - 0.6, -0.6, node.right + 0.6, gate.top + 0.6)
    return unit.cell, node.width(), {"node": node, "gate": gate, "mid": mid}


def line_inverter(sheet, pmos, nmos, x, y):
    """pmos Activ from (x, y), the nmos below it on the same gate column; returns the
    gate pad and the output pad centres, both with Metal2 on them."""
    sheet.place(pmos, x, y)
    sheet.place(nmos, x, y - 3.2)
    sheet.rect(POLY, x + 0.34, y - 2.2, x + 0.79, y)
    gate = pya.DPoint(x + 0.565, y - 1.1)
    sheet.rect(CONT, gate.x - 0.08, gate.y - 0.08, gate.x + 0.08, gate.y + 0.08)
    output = pya.DPoint(x + 0.98, y + 1.745)
    for pad in (gate, output):
        sheet.rect(METALS[0], pad.x - 0.145, pad.y - 0.17, pad.x + 0.145, pad.y + 0.17)
        sheet.cuts(VIAS[0], pya.DBox(pad.x - 0.145, pad.y - 0.145, pad.x + 0.145, pad.y + 0.145), 0.19, 0.29, 0.05)

    # output, and the sources to their rails
    sheet.rect(METALS[0], x + 0.9, y - 2.2, x + 1.06, y)
    sheet.rect(METALS[0], x + 0.07, y + 2.0, x + 0.23, y + 3.2)
    sheet.rect(METALS[0], x + 0.07, y - 4.5, x + 0.23, y - 2.2)
    return gate, output


def resistor_end(sheet, x, y):
    """Metal1 to Metal3 on a resistor end pad centred at (x, y)."""
    sheet.stack(1, 3, pya.DBox(x - 0.23, y - 0.15, x + 0.23, y + 0.15))
    for level in (2, 3):
        sheet.rect(METALS[level - 1], x - 0.23, y - 0.2, x + 0.23, y + 0.2)


def cap_bank(layout):
    switches = {bit: bank_switch(layout, bit) for bit in BIT_ORDER}
    half = Sheet(layout, "bank_half")
    top = Sheet(layout, "cap_bank")

    # columns: bias resistors on the left, the units in the body, a substrate tie on the right
    columns, x = [], 0.0
    for bit in BIT_ORDER:
        slots = len(P_RESISTORS) * RESISTOR_PITCH + 0.6
        body = max(switches[bit][1] + 2.0, UNIT_SIDE[bit] + 1.2, MID_SIDE[bit] + 1.2)
        columns.append((bit, x, x + slots + body / 2, x + slots + body))
        x += slots + body + 2.8
    right = x

    # n half, below the centre line; the p half is its mirror image
    plates, placed_stripes = [], {}
    for bit, left, centre, body_right in columns:
        cell, width, stripes = switches[bit]
        mid, side = MID_SIDE[bit], UNIT_SIDE[bit]
        origin = pya.DPoint(centre - width / 2, -(mid / 2 + 2.1) - stripes["mid"].top)
        half.place(cell, origin.x, origin.y)
        placed = {name: box.moved(origin.x, origin.y) for name, box in stripes.items()}
        placed_stripes[bit] = placed

        # mid: the stripe's TopMetal1 up into the middle cmim's top plate
        strap = min(width, mid - 0.43) / 2
        half.rect(METALS[5], centre - strap, placed["mid"].bottom, centre + strap, -mid / 2 + 1.2)

        # node: the stripe's Metal5 down into the unit cmim's bottom plate
        cap_top = placed["node"].bottom - 2.0
        unit = pcell(layout, "cmim", w=f"{side}u", l=f"{side}u")
        half.place(unit, centre - side / 2, cap_top - side)
        reach = min(width, side + 1.2) / 2
        half.rect(METALS[4], centre - reach, cap_top + 0.1, centre + reach, placed["node"].top)
        plates.append((centre, side, cap_top - side))

        # a substrate tie along the switch, under its node stripe, out to the column's
        # tie: bit 4's Activ is 75 um long, and every part of it must lie within 20 um
        # of a tie (LU.b)
        tie_y = placed["node"].bottom - SWITCH_TIE_GAP - 0.8
        tie_x = body_right + COLUMN_TIE_GAP
        # its pSD stays 0.44 um from the column tie's (pSD.b), and Metal1 joins the two
        half.place(pcell(layout, "ptap1", w=f"{snap(tie_x - 0.5 - placed['node'].left):.3f}u", l="0.8u"),
                   placed["node"].left, tie_y)
        half.rect(METALS[0], tie_x - 1.2, tie_y + 0.1, tie_x + 0.5, tie_y + 0.7)

    # drain: each top plate down to the bus
    bus_top = min(bottom for centre, side, bottom in plates) - 2.0
    size, space, below, above = CUTS[5]
    edges = []
    for (centre, side, bottom), bit in zip(plates, BIT_ORDER):
        width = strap_width(bit)
        edges += [centre - width / 2, centre + width / 2]
        half.rect(METALS[5], centre - width / 2, bottom + 0.7, centre + width / 2, bus_top - BANK_BUS + 0.3)
        half.cuts(VIAS[5], pya.DBox(centre - width / 2, bus_top - BANK_BUS + 0.3, centre + width / 2, bus_top - 0.3),
                  size, space, max(below, above))
    half.rect(METALS[6], min(edges) - 0.5, bus_top - BANK_BUS, max(edges) + 0.5, bus_top)

    top.place(half.cell)
    top.place(half.cell, mirror=True)

    # middle cmims, the vss strip on Metal5 and the substrate ties
    top.rect(METALS[4], 0.0, -1.0, right, 1.0)
    for bit, left, centre, body_right in columns:
        mid = MID_SIDE[bit]
        top.place(pcell(layout, "cmim", w=f"{mid}u", l=f"{mid}u"), centre - mid / 2, -mid / 2)
        tie_x = body_right + COLUMN_TIE_GAP
        tie = pcell(layout, "ptap1", w="1u", l=f"{2 * (-bus_top - 1.0):.3f}u")
        top.place(tie, tie_x, bus_top + 1.0)
        top.stack(1, 5, pya.DBox(tie_x + 0.08, -0.9, tie_x + 0.92, 0.9))

    # Each resistor has its switch-side end level with the net that it biases, so the
    # RF nodes see a few um of wire; the far ends meet the b and bias tracks outside
    # the drain buses, where the line inverters drive them.
    rppd = pcell(layout, "rppd", w="0.5u", l=f"{RESISTOR_L}u")
    tracks = {}
    for index, name in enumerate(f"{kind}{bit}" for bit in range(5) for kind in ("b", "bias")):
        tracks[name] = -bus_top + BANK_BUS + 1.5 + index * TRACK
    line_x = {name: right + 1.0 + index * TRACK for index, name in enumerate(tracks)}
    for bit, left, centre, body_right in columns:
        placed, width = placed_stripes[bit], switches[bit][1]
        switch_left = centre - width / 2
        ends = {"gate": (placed["gate"].center().y, placed["gate"].left + 0.25),
                "node": (placed["node"].center().y, switch_left + 0.5), "mid": (placed["mid"].center().y, switch_left + 0.5)}
        for sign, names in ((1, P_RESISTORS), (-1, N_RESISTORS)):
            for slot, name in enumerate(names):
                kind = name.split("_")[0]
                level, target = ends[kind]
                inner = -sign * level
                xr = left + 0.5 + slot * RESISTOR_PITCH
                y0 = inner + 0.28 if sign > 0 else inner - 0.28 - RESISTOR_L
                top.place(rppd, xr, y0)
                outer = inner + sign * (RESISTOR_L + 0.56)
                resistor_end(top, xr + 0.25, inner)
                top.rect(METALS[2], xr + 0.25, inner - 0.15, target, inner + 0.15)

                # far end along Metal2 to its track
                track = ("b" if kind == "gate" else "bias") + str(bit)
                y_track = sign * tracks[track]
                top.cuts(VIAS[0], pya.DBox(xr + 0.02, outer - 0.15, xr + 0.48, outer + 0.15), 0.19, 0.29, 0.05)
                top.rect(METALS[1], xr + 0.1, outer - sign * 0.2, xr + 0.4, y_track + sign * 0.15)
                top.rect(VIAS[1], xr + 0.155, y_track - 0.095, xr + 0.345, y_track + 0.095)

    # tracks on Metal3 outside both buses, joined by Metal2 lines on the right
    for name, y in tracks.items():
        for sign in (1, -1):
            top.rect(METALS[2], 0.0, sign * y - 0.15, line_x[name] + 0.15, sign * y + 0.15)
            top.rect(VIAS[1], line_x[name] - 0.095, sign * y - 0.095, line_x[name] + 0.095, sign * y + 0.095)
        top.rect(METALS[1], line_x[name] - 0.15, -y - 0.15, line_x[name] + 0.15, y + 0.15)

    # line inverters, each joined to its two lines on Metal3
    pmos = pcell(layout, "pmosHV", w="2u", l="0.45u", ng=1)
    nmos = pcell(layout, "nmosHV", w="1u", l="0.45u", ng=1)
    first = max(line_x.values()) + 3.0
    for bit in range(5):
        x_inv = first + bit * 3.0
        gate, output = line_inverter(top, pmos, nmos, x_inv, 0.0)
        for pad, name, y in ((gate, f"b{bit}", -6.5 - bit * TRACK), (output, f"bias{bit}", 5.5 + bit * TRACK)):
            top.rect(METALS[1], pad.x - 0.15, min(pad.y, y) - 0.15, pad.x + 0.15, max(pad.y, y) + 0.15)
            top.rect(VIAS[1], pad.x - 0.095, y - 0.095, pad.x + 0.095, y + 0.095)
            top.rect(METALS[2], line_x[name] - 0.15, y - 0.15, pad.x + 0.15, y + 0.15)
            top.rect(VIAS[1], line_x[name] - 0.095, y - 0.095, line_x[name] + 0.095, y + 0.095)
        top.label(2, f"b{bit}", line_x[f"b{bit}"], tracks[f"b{bit}"] - 2.0, 0.3)

    # rails: vdd_pa over an ntap in the well, vss over a ptap
    rail_left, rail_right = first - 1.0, first + 5 * 3.0
    ntap = pcell(layout, "ntap1", w=f"{rail_right - rail_left:.3f}u", l="1u")
    top.place(ntap, rail_left, 3.0)
    top.rect(METALS[0], rail_left, 3.0, rail_right, 4.0)
    top.rect(NWELL, rail_left - 0.3, -0.62, rail_right + 0.3, 4.3)
    top.rect(THICK_OX, rail_left, -3.72, rail_right, 2.62)
    ptap = pcell(layout, "ptap1", w=f"{rail_right - rail_left:.3f}u", l="0.8u")
    top.place(ptap, rail_left, -5.3)
    top.rect(METALS[0], rail_left, -5.3, rail_right, -4.5)
    top.stack(1, 5, pya.DBox(rail_left, -5.3, rail_left + 0.8, -4.5))
    top.rect(METALS[4], rail_left, -5.3, rail_left + 0.8, 1.0)
    top.rect(METALS[4], right, -1.0, rail_left + 0.8, 1.0)

    # ports
    top.label(1, "vdd_pa", rail_left + 0.5, 3.5, 0.3)
    top.label(5, "vss", 0.5, 0.0, 0.5)
    top.label(7, "drain_n", right / 2, bus_top - BANK_BUS / 2)
    top.label(7, "drain_p", right / 2, -bus_top + BANK_BUS / 2)
    return top.cell


# final driver

DRIVER_NMOS_UNITS, DRIVER_PMOS_UNITS = 6, 12
NMOS_PITCH, PMOS_PITCH = 7.4, 7.9
RAIL_STRAP = 8.0
assert RAIL_STRAP * LIMIT_MA_PER_UM[7] >= PEAK_MA


def drv_final(layout):
    nmos = pcell(layout, "nmos", w="250u", l="0.13u", ng=50)
    pmos = pcell(layout, "pmos", w="250u", l="0.13u", ng=50)
    n_unit, width = mos_unit(layout, "driver_n_unit", nmos, False)
    p_unit, _ = mos_unit(layout, "driver_p_unit", pmos, False, well=True)

    # vss at the centre, then the nmos column, the output bus, the pmos column
    # (mirrored, so its sources reach out) and the rail
    half = Sheet(layout, "driver_half")
    vss_half = BUS_WIDTH / 2
    n_x = vss_half + BUS_GAP
    out_x = n_x + width + BUS_GAP
    p_x = out_x + BUS_WIDTH + BUS_GAP
    rail_x = p_x + width + BUS_GAP
    n_top, p_top = DRIVER_NMOS_UNITS * NMOS_PITCH, DRIVER_PMOS_UNITS * PMOS_PITCH
    bottom = -12.0
    for row in range(DRIVER_NMOS_UNITS):
        y = row * NMOS_PITCH
        half.place(n_unit.cell, n_x, y)
        half.rect(METALS[0], 0.3, y - 1.19, n_x + 0.4, y - 0.61)
        half.stack(1, 2, pya.DBox(0.3, y - 1.19, vss_half - 0.3, y - 0.61))
    for row in range(DRIVER_PMOS_UNITS):
        y = row * PMOS_PITCH
        half.place(p_unit.cell, p_x + width, y, mirror=True, rotation=180)
        half.rect(METALS[0], p_x + width - 0.4, y - TIE_TOP - 0.97, rail_x + BUS_WIDTH - 0.3, y - TIE_TOP - 0.03)
        half.stack(1, 2, pya.DBox(rail_x + 0.3, y - TIE_TOP - 0.97, rail_x + BUS_WIDTH - 0.3, y - TIE_TOP - 0.03))
    half.rect(NWELL, p_x - 0.6, -TIE_TOP - 1.5, p_x + width + 0.6, p_top - 2.0)

    # buses, and the input bus over both columns
    half.stack(2, 6, pya.DBox(0.0, bottom, vss_half, n_top), trim=0.15)
    half.stack(2, 5, pya.DBox(out_x, bottom, out_x + BUS_WIDTH, p_top))
    half.stack(2, 6, pya.DBox(rail_x, -2.6, rail_x + BUS_WIDTH, p_top))
    gate_n = (n_x + (width - GATE_BUS) / 2, n_x + (width + GATE_BUS) / 2)
    gate_p = (p_x + (width - GATE_BUS) / 2, p_x + (width + GATE_BUS) / 2)
    half.rect(METALS[5], gate_n[0], -2.6, gate_n[1], n_top + GATE_BUS)
    half.rect(METALS[5], gate_p[0], -2.6, gate_p[1], p_top)
    half.rect(METALS[5], gate_n[0], n_top, gate_p[1], n_top + GATE_BUS)

    # hold-down: its drain on the output bus, its source on the vss bus
    hold = pcell(layout, "nmosHV", w="4u", l="0.45u", ng=1)
    hx, hy = n_x + 4.0, -7.0
    half.place(hold, hx, hy)
    half.rect(THICK_OX, hx - 0.6, hy - 2.0, hx + 1.73, hy + 4.52)
    half.rect(METALS[0], 0.3, hy + 3.0, hx + 0.23, hy + 3.6)
    half.stack(1, 2, pya.DBox(0.3, hy + 3.0, vss_half - 0.3, hy + 3.6))
    half.rect(METALS[0], hx + 0.9, hy, out_x + BUS_WIDTH - 0.3, hy + 0.6)
    half.stack(1, 2, pya.DBox(out_x + 0.3, hy, out_x + BUS_WIDTH - 0.3, hy + 0.6))
    half.rect(POLY, hx + 0.34, hy - 1.3, hx + 0.79, hy)
    half.rect(CONT, hx + 0.485, hy - 1.08, hx + 0.645, hy - 0.92)
    half.rect(METALS[0], 0.0, hy - 1.2, hx + 0.71, hy - 0.8)

    # the two rails meet on TopMetal2 across the top
    half.stack(6, 7, pya.DBox(rail_x, p_top - RAIL_STRAP, rail_x + BUS_WIDTH, p_top))
    half.rect(METALS[6], 0.0, p_top - RAIL_STRAP, rail_x + BUS_WIDTH, p_top)

    top = Sheet(layout, "drv_final")
    top.place(half.cell)
    top.place(half.cell, mirror=True, rotation=180)

    # the hold inverter under the vss bus, nmos on top, on vdd
    inverter = Sheet(layout, "hold_inverter")
    gate, output = line_inverter(inverter, pcell(layout, "pmosHV", w="2u", l="0.45u", ng=1),
                                 pcell(layout, "nmosHV", w="1u", l="0.45u", ng=1), 0.0, 0.0)
    inverter.rect(THICK_OX, -0.62, -3.72, 1.75, 2.62)
    ntap = pcell(layout, "ntap1", w="3u", l="1u")
    inverter.place(ntap, -1.0, 3.0)
    inverter.rect(METALS[0], -1.0, 3.0, 2.0, 4.0)
    inverter.rect(NWELL, -1.3, -0.62, 2.3, 4.3)
    inverter.place(pcell(layout, "ptap1", w="3u", l="0.8u"), -1.0, -5.3)
    inverter.rect(METALS[0], -1.0, -5.3, 2.0, -4.5)
    for pad in (gate, output):
        inverter.rect(METALS[1], pad.x - 0.15, pad.y - 0.25, pad.x + 0.15, pad.y + 0.25)
    inverter.cuts(VIAS[1], pya.DBox(gate.x - 0.15, gate.y - 0.15, gate.x + 0.15, gate.y + 0.15), 0.19, 0.29, 0.05)
    inverter.rect(METALS[2], gate.x - 0.15, gate.y - 0.15, gate.x + 2.5, gate.y + 0.15)
    origin = pya.DPoint(-0.565, bottom - 6.0)
    top.place(inverter.cell, origin.x, origin.y, mirror=True)

    # hold: around the inverter's vss rail on Metal1 and up under the vss bus
    out = pya.DPoint(origin.x + output.x, origin.y - output.y)
    top.rect(METALS[0], out.x - 0.145, out.y - 0.15, 2.15, out.y + 0.15)
    top.rect(METALS[0], 1.85, out.y - 0.15, 2.15, -7.8)

    # the inverter's vss rail joins the vss bus
    top.rect(METALS[1], -1.5, origin.y + 4.5, -0.6, bottom + 0.5)
    top.cuts(VIAS[0], pya.DBox(-1.5, origin.y + 4.5, -0.6, origin.y + 5.3), 0.19, 0.29, 0.05)

    # ports
    middle = n_top / 2
    for side, suffix in ((1, "n"), (-1, "p")):
        top.label(5, f"gate_{suffix}", side * (out_x + BUS_WIDTH / 2), middle)
        top.label(6, f"in_{suffix}", side * (gate_n[0] + gate_n[1]) / 2, middle)
    top.label(6, "rail", rail_x + BUS_WIDTH / 2, middle)
    top.label(6, "vss", 0.0, middle)
    top.label(3, "en", origin.x + gate.x + 2.2, origin.y - gate.y, 0.3)
    top.label(1, "vdd", origin.x + 0.5, origin.y - 3.5, 0.3)
    return top.cell


BLOCKS = {"switch_pair": switch_pair, "cap_bank": cap_bank, "drv_final": drv_final}


def main():
    wanted = (globals().get("cells") or " ".join(BLOCKS)).split()
    folder = globals().get("out") or "build/layout"
    os.makedirs(folder, exist_ok=True)
    for name in wanted:
        layout = pya.Layout()
        layout.dbu = DBU
        layout.technology_name = "sg13g2"
        top = BLOCKS[name](layout)
        path = os.path.join(folder, f"{name}.gds")
        layout.write(path)
        print(f"{name}: {path}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


main()
