"""Drawn receiver: rx_afe and rx_vddr from the kit's PCells, written to build/gds/CELL.gds.

Run with `make layout` (klayout -zz -r layout/rx_layout.py). Coordinates are in um.
"""

import os
import sys
from types import SimpleNamespace

import pya

LIBRARY = "SG13_dev"
OUT = os.environ.get("RX_LAYOUT_OUT", "build/gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}

# widths used for routing
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "GatPoly": 0.13}


class Mos:
    """A placed nmos or pmos PCell: finger stripes and gates in the parent's coordinates."""

    def __init__(self, block, kind, w, l, ng, x, y):
        self.block = block
        self.kind = kind
        self.w, self.l, self.ng = w, l, ng
        cell = block.layout.create_cell(kind, LIBRARY, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        self.instance = block.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        dbu = block.layout.dbu
        metal = block.layout.layer(*LAYERS["Metal1"])
        poly = block.layout.layer(*LAYERS["GatPoly"])
        activ = block.layout.layer(*LAYERS["Activ"])

        def boxes(layer):
            region = pya.Region(cell.begin_shapes_rec(layer)).merged()
            return sorted((b.to_dtype(dbu).moved(x, y) for b in region.each_merged() for b in [b.bbox()]),
                          key=lambda b: b.left)

        self.stripes = boxes(metal)
        self.gates = boxes(poly)
        self.active = pya.Region(cell.begin_shapes_rec(activ)).bbox().to_dtype(dbu).moved(x, y)
        self.finger = w / ng

    def stripe(self, i):
        return self.stripes[i]

    def even(self):
        return self.stripes[0::2]

    def odd(self):
        return self.stripes[1::2]


class Block:
    """One cell under construction, with the few drawing steps the two blocks share."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layer(layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def wire(self, layer, points, width=None):
        width = width or WIDTH[layer]
        path = pya.DPath([pya.DPoint(px, py) for px, py in points], width, width / 2, width / 2)
        self.cell.shapes(self.layer(layer)).insert(path.polygon())

    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        cell = self.layout.create_cell(name, LIBRARY, params)
        trans = pya.DCplxTrans(1, rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def mos(self, kind, w, l, ng, x, y):
        return Mos(self, kind, w, l, ng, x, y)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """A kit via stack centred on (x, y); returns its outline."""
        return self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                        "vn_columns": columns, "vn_rows": rows}, x, y)

    def gate_strap(self, mos, side="top", contact_x=None):
        """Joins every finger's poly beyond the active and contacts it to Metal1 at contact_x."""
        first, last = mos.gates[0], mos.gates[-1]
        if side == "top":
            y0 = mos.gates[0].top
            y1 = y0 + 0.36
        else:
            y1 = mos.gates[0].bottom
            y0 = y1 - 0.36
        x = contact_x if contact_x is not None else (first.left + last.right) / 2
        self.box("GatPoly", min(first.left, x - 0.15), y0, max(last.right, x + 0.15), y1)
        self.via(x, (y0 + y1) / 2, "GatPoly", "Metal1")
        return pya.DPoint(x, (y0 + y1) / 2)

    def stripe_via(self, stripe, y, top="Metal2"):
        """Via from a source or drain stripe up to `top`, at height y inside the stripe."""
        x = stripe.center().x
        self.via(x, y, "Metal1", top)
        return pya.DPoint(x, y)

    def strap(self, mos, stripes, y, layer="Metal2"):
        """Vias on the given stripes at height y, joined by a horizontal bar on `layer`."""
        points = [self.stripe_via(s, y, layer) for s in stripes]
        if len(points) > 1:
            self.wire(layer, [(points[0].x, y), (points[-1].x, y)], 0.3)
        return points

    def tap(self, kind, x, y, w=1.0, l=1.0):
        """ntap1 (1 um, for NBL.a) or ptap1; returns its outline."""
        return self.pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u"}, x, y)

    def label(self, net, layer, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(pya.DText(net, x, y))


def draw_rx_afe(layout):
    block = Block(layout, "rx_afe")
    via = block.via

    def device(kind, w, l, ng, x, y, rotation=0):
        cell = layout.create_cell(kind, LIBRARY, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        trans = pya.DCplxTrans(1, rotation, False, x, y)
        block.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))

        def boxes(name):
            region = pya.Region(cell.begin_shapes_rec(block.layer(name))).merged()
            placed = [polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()]
            return sorted(placed, key=lambda b: (b.bottom, b.left) if rotation else (b.left, b.bottom))

        active = pya.Region(cell.begin_shapes_rec(block.layer("Activ"))).bbox().to_dtype(layout.dbu)
        return SimpleNamespace(stripes=boxes("Metal1"), gates=boxes("GatPoly"), active=active.transformed(trans))

    def m1(x0, y0, x1, y1):
        block.box("Metal1", x0, y0, x1, y1)

    def m2(x0, y0, x1, y1):
        block.box("Metal2", x0, y0, x1, y1)

    def m3(x0, y0, x1, y1):
        block.box("Metal3", x0, y0, x1, y1)

    def poly(x0, y0, x1, y1):
        block.box("GatPoly", x0, y0, x1, y1)

    # offset DAC column: one row of 1.2u/1u fingers, drawn upwards, with the two arrays' bits
    # placed as mirror images about the middle so that each array's centroid is the row's centre
    upper_bits = ["a1", "a2", "b2", "a3", "b3", "a4", "b4", "a4", "b4", "b3", "a3", "b4", "a4", "b4", "a4"]
    lower_bits = [{"a": "b", "b": "a"}[bit[0]] + bit[1] for bit in upper_bits]
    dac_left = 2.4
    dac_right = dac_left + 1.2
    lower = device("nmos", 37.2, 1, 31, dac_right, 0.6, 90)
    middle = device("nmos", 2.4, 1, 2, dac_right, 43.98, 90)
    upper = device("nmos", 37.2, 1, 31, dac_right, 47.34, 90)
    stripe_nets = (["vss"] + [lower_bits[(30 - i) // 2] if i % 2 == 0 else "vss" for i in range(1, 32)]
                   + ["a0", "vss", "b0"]
                   + [upper_bits[(i - 1) // 2] if i % 2 else "vss" for i in range(31)] + ["vss"])
    dac_stripes = lower.stripes + middle.stripes + upper.stripes
    dac_gates = lower.gates[1:] + middle.gates + upper.gates[:-1]

    # substrate ties and vss rail on the left, sources run out to it
    m1(0.2, 0.3, 1.4, 90.7)
    for y in (1.0, 15.0, 29.0, 44.0, 59.0, 73.0, 87.0):
        block.tap("ptap1", 0.3, y)
    dac_bus = {net: dac_right + 0.9 + 0.5 * k
               for k, net in enumerate(["a4", "a3", "a2", "a1", "a0", "b0", "b1", "b2", "b3", "b4"])}
    for stripe, net in zip(dac_stripes, stripe_nets):
        if net == "vss":
            m1(1.3, stripe.bottom, stripe.left + 0.1, stripe.top)
        else:
            x = dac_bus[net]
            m1(stripe.right - 0.1, stripe.bottom, x + 0.145, stripe.top)
            via(x, stripe.center().y, "Metal1", "Metal2")
    switch_y = {}
    for bit in range(5):
        switch_y[f"a{bit}"] = 44.6 + 2.6 * bit
        switch_y[f"b{bit}"] = 45.2 + 2.6 * bit
    for net, x in dac_bus.items():
        ys = [s.center().y for s, n in zip(dac_stripes, stripe_nets) if n == net] + [switch_y[net]]
        m2(x - 0.1, min(ys) - 0.4, x + 0.1, max(ys) + 0.4)

    # end dummies: gates to the vss rail
    for gate in (lower.gates[0], upper.gates[-1]):
        y = gate.center().y
        poly(dac_left - 0.75, y - 0.15, gate.left + 0.05, y + 0.15)
        via(dac_left - 0.45, y, "GatPoly", "Metal1")
        m1(1.3, y - 0.08, dac_left - 0.32, y + 0.08)

    # nbias: gate strap on the right, contacted between drains
    strap_x = dac_right + 0.3
    poly(dac_right + 0.1, dac_gates[0].bottom, dac_right + 0.5, dac_gates[-1].top)
    m2(strap_x - 0.15, dac_gates[0].bottom, strap_x + 0.15, dac_gates[-1].top)
    for gate in dac_gates[2:-2:8]:
        y = gate.center().y
        via(strap_x, y, "GatPoly", "Metal2")
        m1(strap_x - 0.15, y - 0.18, strap_x + 0.15, y + 0.18)

    # receiver chain: PMOS row at the bottom edge (vddr well, then vdd well), NMOS row above,
    # gates and outputs joined in the channel between them
    p_y, n_y, channel = 0.8, 4.6, (3.3, 3.9)
    block.box("NWell", 10.0, 0.0, 24.8, 3.8)
    block.box("NWell", 26.8, 0.0, 40.6, 3.8)
    block.box("pSD", 12.82, 0.5, 24.39, 3.6)
    block.box("pSD", 27.62, 0.5, 37.49, 3.6)
    for x0, x1 in ((10.5, 24.6), (27.0, 40.2)):
        m1(x0, 0.1, x1, 0.5)
        m2(x0, 0.05, x1, 0.5)
        m3(x0, 0.05, x1, 1.5)
        for i in range(int((x1 - x0) / 1.5)):
            via(x0 + 0.5 + 1.5 * i, 0.3, "Metal1", "Metal3")
    m1(10.5, 7.0, 40.4, 7.6)
    for x in (11.3, 38.3):
        block.tap("ntap1", x, 1.3)
        m1(x + 0.1, 0.3, x + 0.9, 1.5)
    for x in (13.2, 16.6, 25.3, 39.0):
        block.tap("ptap1", x, 5.6)
        m1(x + 0.1, 6.5, x + 0.9, 7.2)

    def to_rail(stripe, rail):
        if rail == "bottom":
            m1(stripe.left, 0.3, stripe.right, stripe.bottom + 0.1)
        else:
            m1(stripe.left, stripe.top - 0.1, stripe.right, 7.1)

    def gate_contact(x, y, top="Metal1", patch=(0.13, 0.18)):
        via(x, y, "GatPoly", top)
        m1(x - patch[0], y - patch[1], x + patch[0], y + patch[1])

    def stack(x, y, bottom, top):
        via(x, y, bottom, top)
        m2(x - 0.145, y - 0.25, x + 0.145, y + 0.25)

    def inverter(x, wp, ngp, wn, contact_y=channel[1]):
        pmos = device("pmos", wp, 0.13, ngp, x, p_y)
        nmos = device("nmos", wn, 0.13, 1, x, n_y)
        for stripe in pmos.stripes[0::2]:
            to_rail(stripe, "bottom")
        to_rail(nmos.stripes[0], "top")
        poly(x, pmos.active.top + 0.12, pmos.gates[-1].right, n_y - 0.12)
        poly(x, contact_y - 0.15, x + 0.3, contact_y + 0.15)
        gate_contact(x + 0.15, contact_y)
        out = pmos.stripes[1]
        m1(out.left, out.top - 0.1, out.right, n_y + 0.1)
        return out.center().x

    def join(x0, x1, y, layer="Metal1"):
        if layer == "Metal1":
            m1(x0 - 0.08, y - 0.08, x1 + 0.08, y + 0.08)
        else:
            via(x0, y, "Metal1", "Metal2")
            via(x1, y, "Metal1", "Metal2")
            m2(x0, y - 0.1, x1, y + 0.1)

    # first stage: XM1P with an end dummy each side in one diffusion, XM1L beside it, XM1N above
    dummy_left = device("pmos", 2.5, 0.2, 1, 13.0, p_y)
    first_p = device("pmos", 20, 0.2, 8, 13.58, p_y)
    dummy_right = device("pmos", 2.5, 0.2, 1, 18.22, p_y)
    for stripe in first_p.stripes[0::2] + [dummy_left.stripes[0], dummy_right.stripes[1]]:
        to_rail(stripe, "bottom")
    for dummy in (dummy_left, dummy_right):
        gate = dummy.gates[0]
        x = gate.center().x
        poly(x - 0.15, 0.3, x + 0.15, gate.bottom + 0.05)
        via(x, 0.45, "GatPoly", "Metal1")
        m1(dummy.stripes[0].left, 0.3, dummy.stripes[1].right, 0.6)
    gin_x = first_p.gates[4].left - 0.19
    poly(first_p.gates[0].left, first_p.gates[0].top - 0.05, first_p.gates[-1].right, 3.8)
    gate_contact(gin_x, 3.63, "Metal2", (0.25, 0.105))
    n1p_y = 2.05
    for stripe in first_p.stripes[1::2]:
        via(stripe.center().x, n1p_y, "Metal1", "Metal2")
    load = device("pmos", 2, 0.13, 1, 19.5, p_y)
    via(load.stripes[0].center().x, n1p_y, "Metal1", "Metal2")
    m2(first_p.stripes[1].center().x, n1p_y - 0.15, load.stripes[0].center().x, n1p_y + 0.15)
    pbias = load.gates[0]
    poly(19.5, pbias.top - 0.05, pbias.right, 3.5)
    poly(19.5, 3.2, 19.8, 3.5)
    gate_contact(19.65, 3.35)
    first_n = device("nmos", 0.3, 0.13, 1, 19.5, n_y)
    to_rail(first_n.stripes[0], "top")
    poly(19.5, 3.95, first_n.gates[0].right, first_n.gates[0].bottom + 0.05)
    gate_contact(19.65, 4.1, "Metal2")
    m2(gin_x - 0.15, 3.63, gin_x + 0.15, 4.2)
    m2(gin_x - 0.15, 4.0, 19.65, 4.2)
    n1 = load.stripes[1]
    m1(n1.left, n1.top - 0.1, n1.right, n_y + 0.1)

    # second and third stages and the x6 inverter on vddr
    s2 = inverter(21.0, 1.8, 1, 0.7)
    join(n1.center().x, 21.15, channel[1])
    s3 = inverter(22.2, 2.0, 1, 1.2)
    join(s2, 22.35, channel[1])
    x6 = inverter(23.4, 0.7, 1, 1.4)
    join(s3, 23.55, channel[1])

    # vdd part, from the x6 side: XM7, XM11, XM9, XM8, XM10, XM5 and the XM4 pass gate
    c6 = inverter(27.8, 0.8, 1, 1.0)
    join(x6, 27.95, channel[1])
    rxp = inverter(29.0, 4.0, 2, 2.0)
    join(c6, 29.15, channel[1])
    rxp_keeper = inverter(30.7, 1.2, 1, 0.6)
    join(rxp, rxp_keeper, channel[0])
    rxn_keeper = inverter(31.9, 1.2, 1, 0.6)
    join(rxp_keeper, 32.05, channel[1])
    rxn = inverter(33.1, 4.0, 2, 2.0)
    join(rxn_keeper, rxn, channel[0])
    join(30.85, rxn_keeper, channel[1], "Metal2")
    c4 = inverter(34.8, 0.8, 1, 1.0, channel[0])
    join(33.25, c4, channel[1], "Metal2")

    # XM4 pass gate: PMOS gate to vss on Metal2, NMOS gate to vdd on Metal3
    pass_p = device("pmos", 0.6, 0.13, 1, 36.5, 1.2)
    pass_n = device("nmos", 0.6, 0.13, 1, 36.5, n_y)
    m1(36.57, 1.7, 36.73, n_y + 0.1)
    m1(37.08, 1.7, 37.24, n_y + 0.1)
    join(34.95, 37.16, channel[0], "Metal2")
    via(s3, 5.7, "Metal1", "Metal2")
    via(36.65, 5.0, "Metal1", "Metal2")
    m2(s3 - 0.1, 5.7, s3 + 0.1, 6.4)
    m2(s3 - 0.1, 6.2, 36.75, 6.4)
    m2(36.55, 5.0, 36.75, 6.4)
    gate = pass_p.gates[0]
    poly(gate.left, 0.7, 37.9, 1.0)
    poly(gate.left, 0.7, gate.right, gate.bottom + 0.05)
    gate_contact(37.75, 0.85, "Metal2", (0.25, 0.105))
    m2(37.65, 0.75, 37.85, 7.3)
    via(37.75, 7.3, "Metal1", "Metal2")
    gate = pass_n.gates[0]
    poly(35.85, 5.4, gate.right, 5.7)
    poly(gate.left, gate.top - 0.05, gate.right, 5.7)
    gate_contact(36.0, 5.55, "Metal3")
    stack(36.0, 5.55, "Metal1", "Metal3")
    m3(35.9, 0.3, 36.1, 5.65)
    stack(36.0, 0.3, "Metal1", "Metal3")

    # offset resistor, gin end at the bottom above the first stage
    block.pcell("rsil", {"w": "0.5u", "l": "28u"}, 15.8, 9.4)
    stack(gin_x, 9.2, "Metal1", "Metal2")
    m2(gin_x - 0.1, 4.0, gin_x + 0.1, 9.2)

    # steering at the gin end: XMTG and XMSG, drains on an M1 bus under the resistor's contact
    sink_gin = device("nmos", 2, 0.13, 1, 14.0, 9.6)
    source_gin = device("pmos", 8, 0.13, 4, 18.5, 9.6)
    block.box("NWell", 17.9, 9.29, 22.9, 11.91)
    block.tap("ntap1", 21.4, 10.1)
    m1(sink_gin.stripes[1].left, 9.05, source_gin.stripes[3].right, 9.33)
    for stripe in [sink_gin.stripes[1]] + source_gin.stripes[1::2]:
        m1(stripe.left, 9.2, stripe.right, stripe.bottom + 0.1)
    for stripe in source_gin.stripes[0::2]:
        m1(stripe.left, stripe.top - 0.1, stripe.right, 12.7)
    m1(source_gin.stripes[0].left, 12.4, source_gin.stripes[4].right, 12.7)
    sp_x = source_gin.stripes[4].center().x
    via(sp_x, 12.55, "Metal1", "Metal2")
    sn_x = sink_gin.stripes[0].center().x
    via(sn_x, 10.6, "Metal1", "Metal2")
    gate = sink_gin.gates[0]
    poly(gate.left - 0.085, gate.top - 0.05, gate.right + 0.085, 12.1)
    gate_contact(gate.center().x, 11.95, patch=(0.25, 0.105))
    poly(17.3, 11.73, source_gin.gates[-1].right, 12.15)
    gate_contact(17.45, 11.95, patch=(0.25, 0.105))
    m1(gate.center().x, 11.845, 17.45, 12.055)

    # calibration switch and steering at the pad end: NMOS left of the resistor, a PMOS row in one
    # narrow vdd well to its right, and the three gate-drive inverters with their NMOS row above
    row_p, row_n, row_channel = 38.5, 41.4, 40.95
    m1(10.7, 37.4, 27.8, 37.85)
    cal_n = device("nmos", 12, 0.13, 6, 10.2, row_p)
    sink_pad = device("nmos", 2, 0.13, 1, 14.0, row_p)
    os5_p = device("pmos", 0.6, 0.13, 1, 17.3, row_p)
    source_pad = device("pmos", 8, 0.13, 4, 18.5, row_p)
    cal_p = device("pmos", 24, 0.13, 12, 21.4, row_p)
    calb_p = device("pmos", 2, 0.13, 1, 28.4, row_p)
    calg_p = device("pmos", 2, 0.13, 1, 29.6, row_p)
    os5_n = device("nmos", 0.3, 0.13, 1, 17.3, row_n)
    calb_n = device("nmos", 1, 0.13, 1, 28.4, row_n)
    calg_n = device("nmos", 1, 0.13, 1, 29.6, row_n)
    block.box("NWell", 16.9, 38.19, 32.4, 40.81)
    block.box("pSD", 17.12, 38.2, 30.59, 40.8)
    block.tap("ntap1", 30.9, 39.0)
    block.tap("ptap1", 30.9, 41.6)
    block.tap("ptap1", 20.0, 41.6)
    m1(15.4, 42.8, 31.9, 43.3)
    m1(31.0, 42.4, 31.8, 43.0)
    m1(20.1, 42.4, 20.9, 43.0)
    for stripe in cal_n.stripes[1::2] + [sink_pad.stripes[1]] + source_pad.stripes[1::2] + cal_p.stripes[1::2]:
        m1(stripe.left, 37.6, stripe.right, stripe.bottom + 0.1)
    for stripe in cal_n.stripes[0::2] + cal_p.stripes[0::2]:
        stack(stripe.center().x, 39.5, "Metal1", "Metal3")
    m3(cal_n.stripes[0].center().x, 39.4, cal_p.stripes[-1].center().x, 39.6)
    for stripe in source_pad.stripes[0::2]:
        via(stripe.center().x, 39.5, "Metal1", "Metal2")
    m2(source_pad.stripes[0].center().x, 39.35, sp_x, 39.65)
    m2(sp_x - 0.15, 12.4, sp_x + 0.15, 39.65)
    via(sn_x, 39.5, "Metal1", "Metal2")
    for device_p in (os5_p, calb_p, calg_p):
        stack(device_p.stripes[0].center().x, 38.9, "Metal1", "Metal3")
    stack(31.4, 38.9, "Metal1", "Metal3")
    m3(17.3, 38.75, 35.0, 39.05)
    for device_n in (os5_n, calb_n, calg_n):
        stripe = device_n.stripes[0]
        m1(stripe.left, stripe.top - 0.1, stripe.right, 43.0)

    def row_inverter(device_p, device_n):
        x = device_p.active.left
        poly(x, device_p.active.top + 0.12, device_p.gates[0].right, row_n - 0.12)
        gate_contact(x + 0.15, row_channel)
        out = device_p.stripes[1]
        m1(out.left, out.top - 0.1, out.right, row_n + 0.1)
        return out.center().x

    os5b = row_inverter(os5_p, os5_n)
    calb = row_inverter(calb_p, calb_n)
    calg = row_inverter(calg_p, calg_n)
    join(calb, calg_p.active.left + 0.15, row_channel)

    def gate_bar(device_p, x):
        poly(device_p.gates[0].left, device_p.gates[0].top - 0.05, device_p.gates[-1].right, 41.1)
        gate_contact(x, row_channel)

    gate_bar(source_pad, 19.6)
    join(os5b, 19.6, row_channel)
    gate_bar(cal_p, 24.6)
    join(24.6, calb, row_channel, "Metal2")
    gate_bar(cal_n, 11.85)
    poly(sink_pad.gates[0].left, sink_pad.gates[0].top - 0.05, 14.9, 41.1)
    gate_contact(14.75, row_channel)
    stack(14.75, row_channel, "Metal1", "Metal3")
    stack(os5b, row_channel, "Metal1", "Metal3")
    m3(14.75, 40.9, os5b, 41.1)
    stack(11.85, row_channel, "Metal1", "Metal3")
    stack(calg, row_channel, "Metal1", "Metal3")
    m3(11.75, 40.9, 11.95, 41.7)
    m3(calg - 0.1, 40.9, calg + 0.1, 41.7)
    m3(11.75, 41.5, calg + 0.1, 41.7)
    via(16.9, 11.95, "Metal1", "Metal2")
    via(17.45, row_channel, "Metal1", "Metal2")
    m2(16.8, 11.85, 17.0, 41.05)
    m2(16.8, 40.85, 17.45, 41.05)

    # DAC switches, one row a bit, the source array's on the left
    pd_x = 10.86
    for bit, w in enumerate([0.3, 0.3, 0.3, 0.6, 1.2]):
        join_y = switch_y[f"b{bit}"] + w / 2 + 0.45
        for net, x, drain_x in ((f"a{bit}", 10.2, pd_x), (f"b{bit}", 13.5, sn_x)):
            y_device = switch_y[net]
            switch = device("nmos", w, 0.13, 1, x, y_device - w / 2)
            for stripe in switch.stripes:
                m1(stripe.center().x - 0.145, y_device - 0.16, stripe.center().x + 0.145, y_device + 0.16)
            stack(switch.stripes[0].center().x, y_device, "Metal1", "Metal3")
            via(dac_bus[net], y_device, "Metal2", "Metal3")
            m3(dac_bus[net], y_device - 0.1, switch.stripes[0].center().x, y_device + 0.1)
            via(drain_x, y_device, "Metal1", "Metal2")
            gate = switch.gates[0]
            poly(gate.left, gate.top - 0.05, gate.right, join_y)
            poly(gate.center().x - 0.15, join_y - 0.15, gate.center().x + 0.15, join_y + 0.15)
            gate_contact(gate.center().x, join_y, patch=(0.25, 0.105))
        m1(10.6, join_y - 0.08, 13.9, join_y + 0.08)
        block.label(f"os{bit}", "Metal1", 12.2, join_y)
    m2(pd_x - 0.1, 42.1, pd_x + 0.1, switch_y["a4"] + 0.1)
    m2(sn_x - 0.1, 10.6, sn_x + 0.1, switch_y["b4"] + 0.1)
    for y in (44.6, 49.8, 55.0):
        block.tap("ptap1", 15.3, y)
    m1(15.4, 42.8, 16.2, 56.0)

    # mirror XMPD/XMPS: one rotated row of 0.6 um fingers, pairs in ABBA order, gates all on pd
    mirror_left = 36.6
    mirror = device("pmos", 84, 0.6, 42, mirror_left + 2.0, 9.4, 90)
    block.box("NWell", 33.2, 8.6, 39.3, 51.7)
    m1(34.4, 9.2, 35.7, 51.2)
    for y in (10.0, 20.0, 30.0, 40.0, 49.6):
        block.tap("ntap1", 34.5, y)
    pd_bus, sp_bus = 38.9, 39.6
    for i, stripe in enumerate(mirror.stripes):
        if i % 2 or i in (0, 42):
            m1(35.6, stripe.bottom, stripe.left + 0.1, stripe.top)
        else:
            x = pd_bus if (i // 2 - 1) % 4 in (0, 3) else sp_bus
            m1(stripe.right - 0.1, stripe.bottom, x + 0.145, stripe.top)
            via(x, stripe.center().y, "Metal1", "Metal2")
    for gate in (mirror.gates[0], mirror.gates[-1]):
        y = gate.center().y
        poly(mirror_left - 0.75, y - 0.15, gate.left + 0.05, y + 0.15)
        via(mirror_left - 0.45, y, "GatPoly", "Metal1")
        m1(35.6, y - 0.08, mirror_left - 0.32, y + 0.08)
    gates = mirror.gates[1:-1]
    poly(mirror_left + 2.1, gates[0].bottom, mirror_left + 2.5, gates[-1].top)
    for gate in gates[::4]:
        y = gate.center().y
        via(mirror_left + 2.3, y, "GatPoly", "Metal2")
        m1(mirror_left + 2.15, y - 0.18, mirror_left + 2.45, y + 0.18)
    m2(pd_bus - 0.15, gates[0].bottom, pd_bus + 0.15, gates[-1].top)
    m2(sp_bus - 0.1, mirror.stripes[4].bottom, sp_bus + 0.1, mirror.stripes[-5].top)

    # pd and sp over to the switches and the steering on Metal3
    stack(pd_x, 42.2, "Metal2", "Metal3")
    stack(pd_bus, 42.2, "Metal2", "Metal3")
    m3(pd_x, 42.1, pd_bus, 42.3)
    stack(sp_x, 25.0, "Metal2", "Metal3")
    stack(sp_bus, 25.0, "Metal2", "Metal3")
    m3(sp_x, 24.9, sp_bus, 25.1)

    # supplies: vss rails joined on Metal3, vdd wells joined to the mirror's rail
    for y0, y1, x1 in ((7.05, 7.55, 40.4), (42.8, 43.3, 31.9), (9.85, 10.35, 13.0)):
        m3(0.3, y0, x1, y1)
        for x in (0.8, x1 - 0.5):
            stack(x, (y0 + y1) / 2, "Metal1", "Metal3")
    block.tap("ptap1", 12.5, 9.6)
    m1(12.6, 9.9, 13.4, 10.3)
    for y in (0.3, 9.5):
        via(35.0, y, "Metal1", "Metal4")
        m2(34.855, y - 0.25, 35.145, y + 0.25)
        m3(34.855, y - 0.25, 35.145, y + 0.25)
    block.box("Metal4", 34.85, 0.2, 35.15, 9.6)
    stack(21.9, 10.6, "Metal1", "Metal3")
    stack(35.0, 10.6, "Metal1", "Metal3")
    m3(21.9, 10.45, 35.0, 10.75)
    stack(35.0, 38.9, "Metal1", "Metal3")
    m1(31.0, 38.8, 31.8, 39.5)

    # ports
    for net, layer, x, y in (("pad", "Metal1", 12.0, 37.6), ("vcal", "Metal1", 10.35, 39.0),
                             ("cal", "Metal1", 28.55, row_channel), ("os5", "Metal1", 17.45, row_channel),
                             ("nbias", "Metal2", strap_x, 45.0), ("pbias", "Metal1", 19.65, 3.35),
                             ("vddr", "Metal1", 12.0, 0.3), ("vdd", "Metal1", 30.0, 0.3),
                             ("vss", "Metal1", 0.8, 45.0), ("rxp", "Metal1", rxp, 3.9), ("rxn", "Metal1", rxn, 3.9)):
        block.label(net, layer, x, y)

    return block.cell


def draw_rx_vddr(layout):
    block = Block(layout, "rx_vddr")
    P, N = "pmos", "nmos"

    # decoupling grid: two columns of 70 um caps over the devices, a channel of links, a third
    # column, and more columns of VDDR decoupling to the left of the first
    pitch = 71.2
    decap_columns_left = 5
    height = 216.0

    # device rows from the top edge: rail, channel side, left x, devices (name kind w l ng gate even odd);
    # ("at", x) starts the next device at x, so the buffer's devices leave the loop's where they were
    rows = [
        ("vddr", "down", 96.0, [
            ("XMLD", P, 2.8, 0.13, 1, "pbias", "vddr", "pbias"),
            ("dummy", P, 2.5, 0.2, 1),
            ("XMRP", P, 22.5, 0.2, 9, "vlt", "vddr", "vltp"),
            ("dummy", P, 2.5, 0.2, 1),
            ("XMRL", P, 2.0, 0.13, 1, "pbias", "vltp", "vlt"),
        ]),
        ("vss", "up", 64.0, [
            ("XMCS", N, 20.0, 0.5, 20, "tailg", "vss", "vcal"),
            ("at", 92.0),
            ("XMRN", N, 0.3, 0.13, 1, "vlt", "vss", "vlt"),
            ("XMLN", N, 0.3, 0.13, 1, "vdd", "vss", "pbias"),
            ("XMEN1", N, 0.3, 0.13, 1, "en", "vss", "enb"),
            ("XMTS", N, 0.3, 0.13, 1, "enb", "vss", "tailg"),
            ("XMTG", N, 1.0, 0.13, 1, "en", "tailg", "ibias"),
            ("XMBLS", N, 0.3, 0.13, 1, "enb", "vss", "bleedg"),
            ("XMBLG", N, 1.0, 0.13, 1, "en", "bleedg", "ibias"),
            ("XMB0", N, 1.0, 0.5, 1, "ibias", "vss", "ibias"),
            ("XMV0", N, 2.0, 0.5, 2, "ibias", "vss", "vtail"),
            ("XMW0", N, 1.0, 0.5, 1, "ibias", "vss", "ntail"),
            ("XMN1", N, 2.4, 1.0, 2, "nbias", "vss", "nref"),
        ]),
        ("vss", "down", 24.0, [
            ("XMCT", N, 0.5, 0.5, 1, "tailg", "vss", "ctail"),
            ("dummy", N, 5.0, 2.0, 1),
            ("XMC1", N, 10.0, 2.0, 2, "vcal", "ctail", "cmir"),
            ("XMC2", N, 10.0, 2.0, 2, "vref", "ctail", "cg"),
            ("XMC2", N, 10.0, 2.0, 2, "vref", "ctail", "cg"),
            ("XMC1", N, 10.0, 2.0, 2, "vcal", "ctail", "cmir"),
            ("dummy", N, 5.0, 2.0, 1),
            ("at", 64.0),
            ("dummy", N, 5.0, 2.0, 1),
            ("XMA1", N, 10.0, 2.0, 2, "vlt", "tail", "mir"),
            ("XMA2", N, 10.0, 2.0, 2, "vref", "tail", "pg"),
            ("XMA2", N, 10.0, 2.0, 2, "vref", "tail", "pg"),
            ("XMA1", N, 10.0, 2.0, 2, "vlt", "tail", "mir"),
            ("dummy", N, 5.0, 2.0, 1),
            ("XMT", N, 20.0, 0.5, 20, "tailg", "vss", "tail"),
            ("XMBL", N, 15.0, 0.5, 5, "bleedg", "vss", "vddr"),
            ("XMV1", N, 4.0, 1.0, 2, "vref_r", "vtail", "vmir"),
            ("XMV2", N, 4.0, 1.0, 2, "vref", "vtail", "pref"),
            ("XMW1", N, 4.0, 1.0, 2, "nref", "ntail", "nmir"),
            ("XMW2", N, 4.0, 1.0, 2, "vref", "ntail", "nbias"),
        ]),
        ("vdd", "up", 64.8, [
            ("dummy", P, 4.0, 0.32, 1),
            ("XMA3", P, 8.0, 0.32, 2, "mir", "vdd", "mir"),
            ("XMA4", P, 8.0, 0.32, 2, "mir", "vdd", "pg"),
            ("XMA4", P, 8.0, 0.32, 2, "mir", "vdd", "pg"),
            ("XMA3", P, 8.0, 0.32, 2, "mir", "vdd", "mir"),
            ("dummy", P, 4.0, 0.32, 1),
            ("XMPASS", P, 60.0, 0.13, 12, "pg", "vdd", "vddr"),
            ("XMOFF", P, 1.0, 0.13, 1, "en", "vdd", "pg"),
            ("XMEP1", P, 0.6, 0.13, 1, "en", "vdd", "enb"),
            ("XMCOFF", P, 1.0, 0.13, 1, "en", "vdd", "cg"),
            ("XMC3", P, 3.0, 1.5, 1, "cmir", "vdd", "cmir"),
            ("XMC4", P, 3.0, 1.5, 1, "cmir", "vdd", "cg"),
            ("XMCO", P, 80.0, 0.5, 20, "cg", "vdd", "vcal"),
        ]),
        ("vdd", "down", 80.0, [
            ("XMV3", P, 2.0, 0.5, 1, "vmir", "vdd", "vmir"),
            ("XMV4", P, 2.0, 0.5, 1, "vmir", "vdd", "pref"),
            ("XMVR", P, 12.0, 0.5, 10, "pref", "vdd", "vref_r"),
            ("XMN0", P, 2.4, 0.5, 2, "pref", "vdd", "nref"),
            ("XMW3", P, 2.0, 0.5, 1, "nmir", "vdd", "nmir"),
            ("XMW4", P, 2.0, 0.5, 1, "nmir", "vdd", "nbias"),
        ]),
    ]

    # tracks of the three channels, from the row above down
    channels = [
        ["vltp", "vlt", "pbias", "vdd", "en", "enb", "tailg", "bleedg", "ibias", "vtail", "ntail", "nref",
         "nbias", "vcal"],
        ["tail", "ctail", "vlt", "vref", "tailg", "bleedg", "vtail", "vmir", "vref_r", "ntail", "nmir", "nref",
         "nbias", "pref", "mir", "pg", "cmir", "cg", "vcal", "vddr", "en", "enb"],
        ["vmir", "pref", "nmir", "nref", "nbias", "vref_r", "pg", "pgz"],
    ]
    links = ["vlt", "tailg", "bleedg", "vtail", "ntail", "nref", "en", "enb", "vmir", "vref_r", "nmir", "pg",
             "nbias", "pbias", "pref", "pgz", "vref", "cg", "vcal"]
    # the islands of vref and cg on the caps are wider than the 0.6 um pitch, so their next link
    # keeps 1.4 um
    link_x = {}
    x = 2 * pitch + 1.4
    for net in links:
        link_x[net] = x
        x += 1.4 if net in ("vref", "cg") else 0.6
    link_x["vss"] = link_x[links[-1]] + 1.4
    link_x["vdd"] = link_x["vss"] + 1.6
    link_x["vddr"] = link_x["vdd"] + 2.0
    x3 = link_x["vddr"] + 1.6
    width = x3 + pitch
    link_width = {"vss": 1.0, "vdd": 1.0, "vddr": 2.0}
    link_ys = {net: [] for net in link_x}

    rail_width = 1.0
    margin = 0.8
    strap = 0.7         # channel-side reach of a gate strap and its contact

    def row_height(row):
        return max(spec[2] / spec[4] for spec in row[3] if spec[0] != "at")

    # heights, top down
    rail_y = [height - 2.0]
    edge = [rail_y[0] - rail_width / 2 - margin]
    reach = edge[0] - row_height(rows[0]) - strap
    track_y = []
    for c, tracks in enumerate(channels):
        ys = {}
        y = reach - 0.5
        for net in tracks:
            if net == "vddr":
                y -= 0.3
                ys[net] = y
                y -= 0.9
            else:
                ys[net] = y
                y -= 0.6
        track_y.append(ys)
        bottom = y + 0.6 - 0.5
        if c == 2:
            break
        up_row, down_row = rows[2 * c + 1], rows[2 * c + 2]
        edge.append(bottom - strap - row_height(up_row))
        rail_y.append(edge[-1] - margin - rail_width / 2)
        edge.append(rail_y[-1] - rail_width / 2 - margin)
        reach = edge[-1] - row_height(down_row) - strap
    resistor_top = bottom - 0.5
    rail_y.append(resistor_top - 28.53 - 0.53 - margin - rail_width / 2)

    # device rows
    pins = []           # (x, y from, net, channel)
    row_extent = []
    for k, (rail, side, x, devices) in enumerate(rows):
        up = side == "up"
        channel = k // 2
        r_y = rail_y[(k + 1) // 2]
        rail_edge = r_y + (rail_width / 2 if up else -rail_width / 2)
        left = None
        for spec in devices:
            if spec[0] == "at":
                x = spec[1]
                continue
            name, kind, w, l, ng = spec[:5]
            gate, even, odd = spec[5:] if name != "dummy" else (rail, rail, rail)
            finger = w / ng
            y0 = edge[k] if up else edge[k] - finger
            mos = block.mos(kind, w, l, ng, x, y0)
            active = mos.active
            if left is None:
                left = active.left - 0.6
            near = active.bottom if up else active.top
            far = active.top if up else active.bottom
            for i, stripe in enumerate(mos.stripes):
                net = even if i % 2 == 0 else odd
                if net == rail:
                    block.box("Metal1", stripe.left, near, stripe.right, rail_edge)
                else:
                    pins.append((stripe.center().x, far, net, channel))
            contact = active.left - 0.45
            if name == "dummy":
                point = block.gate_strap(mos, "bottom" if up else "top", contact_x=contact)
                block.box("Metal1", point.x - 0.13, point.y, point.x + 0.13, rail_edge)
            else:
                point = block.gate_strap(mos, "top" if up else "bottom", contact_x=contact)
                pins.append((point.x, point.y, gate, channel))
            x = active.right + 1.55    # room for the next gate contact
        row_extent.append((left, active.right + 0.6))

    # resistors below the last channel, in segments of the offset DAC's 28 um unit
    # SegmentSpacing is the pitch of the segments. Each resistor gets one EXTBlock box, because the
    # segments' own boxes sit 0.14 um apart at this pitch (EXTB.b).
    segment = {"w": "0.5u", "l": "28u", "SegmentConnection": "Serial", "SegmentSpacing": "1u"}
    base = resistor_top - 28.33
    x_ref = 30.0
    block.pcell("rsil", dict(segment, NumberOfSegments="25"), x_ref, base)
    extblock = block.layout.layer(111, 0)
    block.cell.shapes(extblock).insert(pya.DBox(x_ref - 0.18, base - 0.53, x_ref + 24.68, base + 28.53))
    block.box("Metal1", x_ref + 0.02, base - 0.33, x_ref + 0.48, rail_y[3] + rail_width / 2)
    pins.append((x_ref + 24.25, base + 28.33, "vref_r", 2))
    x_z = x_ref + 27.0
    z_segments = 54
    block.pcell("rsil", dict(segment, NumberOfSegments=str(z_segments)), x_z, base + 28.0, mirror=True)
    block.cell.shapes(extblock).insert(pya.DBox(x_z - 0.18, base - 0.53, x_z + z_segments - 0.32, base + 28.53))
    pins.append((x_z + 0.25, base + 28.33, "pg", 2))
    pins.append((x_z + z_segments - 0.75, base + 28.33, "pgz", 2))
    row_extent.append((x_ref - 0.6, x_z + z_segments + 0.1))

    # Metal1 verticals into the channels, Metal2 tracks
    spans = {}
    for x, y, net, channel in pins:
        ty = track_y[channel][net]
        block.box("Metal1", x - 0.08, min(y, ty), x + 0.08, max(y, ty))
        block.via(x, ty, "Metal1", "Metal2")
        spans.setdefault((net, channel), []).append(x)
    for (x, y, net, channel) in pins:
        for (x2, y2, net2, channel2) in pins:
            if channel2 == channel and 0.01 < abs(x - x2) < 0.45:
                a = sorted((y, track_y[channel][net]))
                b = sorted((y2, track_y[channel2][net2]))
                if a[0] < b[1] + 0.3 and b[0] < a[1] + 0.3:
                    raise ValueError(f"{net} and {net2} cross at x = {x:.2f} in channel {channel}")
    for (net, channel), xs in spans.items():
        ty = track_y[channel][net]
        x1 = max(xs)
        if net in link_x:
            x1 = link_x[net]
            link_ys[net].append(ty)
            block.via(x1, ty, "Metal2", "Metal4", 3 if net == "vddr" else 1, 2 if net == "vddr" else 1)
            block.box("Metal3", x1 - 0.145, ty - 0.3, x1 + 0.145, ty + 0.3)
        block.wire("Metal2", [(min(xs), ty), (x1, ty)], 0.9 if net == "vddr" else None)

    # rails with taps, joined to their links
    rail_nets = ["vddr", "vss", "vdd", "vss"]
    for i, (net, y) in enumerate(zip(rail_nets, rail_y)):
        rows_here = [row_extent[k] for k in range(len(rows) + 1) if (k + 1) // 2 == i]
        left = min(r[0] for r in rows_here) - 4.0
        right = max(r[1] for r in rows_here)
        block.box("Metal1", left, y - rail_width / 2, link_x[net] + 1.0, y + rail_width / 2)
        block.via(link_x[net], y, "Metal1", "Metal4", 2, 2)
        link_ys[net].append(y)
        kind = "ntap1" if net in ("vdd", "vddr") else "ptap1"
        tap_x = left + 3.0
        while tap_x < right - 1.0:
            block.tap(kind, tap_x, y - 0.5)
            tap_x += 8.0
        if net == "vss":
            block.via(left + 1.0, y, "Metal1", "Metal5", 2, 2)
        wells_left = left + 3.0 - 1.5
        if net == "vddr":
            block.box("NWell", wells_left, edge[0] - row_height(rows[0]) - 0.31, right + 1.5, height - 0.2)
        if net == "vdd":
            block.box("NWell", wells_left, edge[4] - row_height(rows[4]) - 0.31, right + 1.5,
                      edge[3] + row_height(rows[3]) + 0.31)

    # caps: the two vss columns hold the vddr decoupling
    def cap(w, l, x, y):
        block.pcell("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, x, y)
        return pya.DBox(x, y, x + w, y + l)

    vddr_rows = [[cap(70, 70, 0.6 + pitch * column, height - 0.6 - 70 - pitch * r)
                  for column in range(-decap_columns_left, 2)] for r in range(3)]
    cd7 = cap(70, 70, x3 + 0.6, 0.6)
    cvc = cap(70, 48, x3 + 0.6, height - 143.2)
    xcc = cap(20, 20, x3 + 0.6, cvc.top + 2.2)
    cvr = cap(70, 25, x3 + 0.6, xcc.top + 2.0)
    xcz = cap(40, 40, x3 + 0.6, height - 40.6)
    xcpb = cap(20, 20, width - 20.6, height - 20.6)
    xcn = cap(10, 10, width - 10.6, height - 32.4)
    xcb = cap(10, 10, width - 10.6, height - 44.2)

    def island(net, x, y):
        block.via(x, y, "Metal4", "TopMetal1", 2, 2)
        link_ys[net].append(y)

    def top_strap(box, x, y, width_tm=4.0):
        x0 = min(x, box.center().x)
        x1 = max(x, box.center().x)
        block.box("TopMetal1", x0, y - width_tm / 2, x1, y + width_tm / 2)

    # vddr tops: rows of bridges across the columns and the link channel
    for row in vddr_rows:
        y = row[-1].center().y
        top_strap(row[0], link_x["vddr"], y, 10.0)
        island("vddr", link_x["vddr"], y)
    top_strap(cd7, link_x["vddr"], cd7.center().y, 10.0)

    # CD7 sits 1 um below the vcal cap, its plate bridged on Metal5. The Miller cap's bottom plate
    # (vcal) keeps 1 um of Metal5 clear of the vss plates either side.
    block.box("Metal5", cd7.left, cd7.top, cd7.right, cvc.bottom)
    for box, net in ((cvc, "vcal"), (xcc, "cg"), (cvr, "vref")):
        top_strap(box, link_x[net], box.center().y)
        island(net, link_x[net], box.center().y)
    top_strap(xcz, link_x["pgz"], xcz.center().y)
    island("pgz", link_x["pgz"], xcz.center().y)

    # small caps: tops to the side channel, then Metal3 to the links
    side_x = x3 + 46.0
    jumpers = []

    def clear(y, net):
        """Nearest height to y where a Metal3 jumper to this net's link passes no other via."""
        stops = jumpers + [stop for other, ys in link_ys.items() if link_x[other] >= link_x[net] for stop in ys]
        for step in range(40):
            trial = y + (step + 1) // 2 * 0.2 * (1 if step % 2 else -1)
            if all(abs(trial - stop) >= 0.9 for stop in stops):
                jumpers.append(trial)
                return trial
        raise ValueError(f"no room for a jumper to {net} near {y}")

    for box, net, y in ((xcpb, "pbias", height - 12.0), (xcn, "nbias", height - 27.4), (xcb, "pref", height - 37.0)):
        y = clear(y, net)
        top_strap(box, side_x, y, 2.0)
        block.via(side_x, y, "Metal3", "TopMetal1", 2, 2)
        block.wire("Metal3", [(side_x, y), (link_x[net], y)], 0.3)
        block.via(link_x[net], y, "Metal3", "Metal4")
        link_ys[net].append(y)

    # bottom plates off the vss and vdd rails and the Miller cap's on vcal: Metal3 from the links. The
    # Miller cap splits the third column's vss plate, so the vcal cap's half takes its own via.
    for net, x, y in (("vddr", width - 14.0, height - 4.0), ("vss", width - 5.0, height - 29.0),
                      ("vdd", width - 5.0, height - 40.0), ("vdd", x3 + 20.0, height - 33.0),
                      ("vss", x3 + 35.0, height - 60.0), ("vcal", x3 + 16.0, xcc.bottom + 3.0),
                      ("vss", x3 + 50.0, cvc.center().y - 10.0)):
        y = clear(y, net)
        block.via(x, y, "Metal3", "Metal5", 2, 2)
        block.wire("Metal3", [(link_x[net], y), (x, y)], 0.6)
        block.via(link_x[net], y, "Metal3", "Metal4", 2, 1)
        link_ys[net].append(y)

    # links
    for net, ys in link_ys.items():
        if len(ys) > 1:
            w = link_width.get(net, 0.2)
            block.box("Metal4", link_x[net] - w / 2, min(ys) - 0.3, link_x[net] + w / 2, max(ys) + 0.3)

    # port labels
    for net, channel in (("vref", 1), ("vcal", 1), ("ibias", 0), ("nbias", 0), ("pbias", 0), ("en", 0), ("vddr", 1)):
        xs = spans[(net, channel)]
        block.label(net, "Metal2", min(xs), track_y[channel][net])
    block.label("vdd", "Metal1", row_extent[3][0], rail_y[2])
    block.label("vss", "Metal1", row_extent[1][0], rail_y[1])
    return block.cell


def main():
    if pya.Library.library_by_name(LIBRARY) is None:
        # klayout -r exits 0 on SystemExit with a message, so print and exit with a status
        print(f"rx_layout: no {LIBRARY} PCell library; set KLAYOUT_PATH to the kit's klayout folder",
              file=sys.stderr)
        sys.exit(1)
    os.makedirs(OUT, exist_ok=True)
    for draw in (draw_rx_afe, draw_rx_vddr):
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(os.path.join(OUT, cell.name + ".gds"))


if __name__ == "__main__":
    main()
