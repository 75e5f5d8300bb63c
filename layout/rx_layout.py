"""Drawn receiver: rx_afe and rx_vddr from the kit's PCells, written to build/gds/CELL.gds.

Run with `make layout` (klayout -zz -r layout/rx_layout.py). Coordinates are in um.
"""

import os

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
    return block.cell


def draw_rx_vddr(layout):
    block = Block(layout, "rx_vddr")
    return block.cell


def main():
    os.makedirs(OUT, exist_ok=True)
    for draw in (draw_rx_afe, draw_rx_vddr):
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(os.path.join(OUT, cell.name + ".gds"))


if __name__ == "__main__":
    main()
