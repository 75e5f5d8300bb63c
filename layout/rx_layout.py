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
    P, N = "pmos", "nmos"

    # decoupling grid: two columns of 70 um caps, a channel of links, a third column
    pitch = 71.2
    height = 216.0

    # device rows from the top edge: rail, channel side, left x, devices (name kind w l ng gate even odd)
    rows = [
        ("vddr", "down", 96.0, [
            ("XMLD", P, 2.8, 0.13, 1, "pbias", "vddr", "pbias"),
            ("dummy", P, 2.5, 0.2, 1),
            ("XMRP", P, 22.5, 0.2, 9, "vlt", "vddr", "vltp"),
            ("dummy", P, 2.5, 0.2, 1),
            ("XMRL", P, 2.0, 0.13, 1, "pbias", "vltp", "vlt"),
        ]),
        ("vss", "up", 92.0, [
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
        ("vss", "down", 64.0, [
            ("dummy", N, 5.0, 2.0, 1),
            ("XMA1", N, 10.0, 2.0, 2, "vlt", "tail", "mir"),
            ("XMA2", N, 10.0, 2.0, 2, "vref", "tail", "pg"),
            ("XMA2", N, 10.0, 2.0, 2, "vref", "tail", "pg"),
            ("XMA1", N, 10.0, 2.0, 2, "vlt", "tail", "mir"),
            ("dummy", N, 5.0, 2.0, 1),
            ("XMT", N, 20.0, 0.5, 20, "tailg", "vss", "tail"),
            ("XMBL", N, 5.0, 0.5, 5, "bleedg", "vss", "vddr"),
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
         "nbias"],
        ["tail", "vlt", "vref", "tailg", "bleedg", "vtail", "vmir", "vref_r", "ntail", "nmir", "nref", "nbias",
         "pref", "mir", "pg", "vddr", "en", "enb"],
        ["vmir", "pref", "nmir", "nref", "nbias", "vref_r", "pg", "pgz"],
    ]
    links = ["vlt", "tailg", "bleedg", "vtail", "ntail", "nref", "en", "enb", "vmir", "vref_r", "nmir", "pg",
             "nbias", "pbias", "pref", "pgz", "vref"]
    link_x = {net: 2 * pitch + 1.4 + 0.6 * i for i, net in enumerate(links)}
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
        return max(spec[2] / spec[4] for spec in row[3])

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
    x_ref = 64.0
    block.pcell("rsil", dict(segment, NumberOfSegments="25"), x_ref, base)
    extblock = block.layout.layer(111, 0)
    block.cell.shapes(extblock).insert(pya.DBox(x_ref - 0.18, base - 0.53, x_ref + 24.68, base + 28.53))
    block.box("Metal1", x_ref + 0.02, base - 0.33, x_ref + 0.48, rail_y[3] + rail_width / 2)
    pins.append((x_ref + 24.25, base + 28.33, "vref_r", 2))
    x_z = x_ref + 27.0
    block.pcell("rsil", dict(segment, NumberOfSegments="50"), x_z, base + 28.0, mirror=True)
    block.cell.shapes(extblock).insert(pya.DBox(x_z - 0.18, base - 0.53, x_z + 49.68, base + 28.53))
    pins.append((x_z + 0.25, base + 28.33, "pg", 2))
    pins.append((x_z + 49.25, base + 28.33, "pgz", 2))
    row_extent.append((x_ref - 0.6, x_z + 50.1))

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

    vddr_caps = []
    for column in range(2):
        for r in range(3):
            vddr_caps.append(cap(70, 70, 0.6 + pitch * column, height - 0.6 - 70 - pitch * r))
    cd7 = cap(70, 70, x3 + 0.6, 0.6)
    cvr = [cap(70, 48, x3 + 0.6, height - 45.4 - 0.6 - 48 - 49.2 * i) for i in range(2)]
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

    # vddr tops: rows of bridges across both columns and the link channel
    for r in range(3):
        left_cap, right_cap = vddr_caps[r], vddr_caps[3 + r]
        y = right_cap.center().y
        top_strap(left_cap, link_x["vddr"], y, 10.0)
        island("vddr", link_x["vddr"], y)
    top_strap(cd7, link_x["vddr"], cd7.center().y, 10.0)

    # The 48 um caps' TopMetal1 comes within 0.06 um of the MIM edge, so the vref halves are joined on
    # it and CD7 sits 1 um lower, its plate bridged on Metal5.
    block.box("Metal5", cd7.left, cd7.top, cd7.right, cvr[1].bottom)
    block.box("TopMetal1", cvr[1].left + 0.35, cvr[1].top - 1.0, cvr[1].right - 0.35, cvr[0].bottom + 1.0)
    for box in cvr:
        top_strap(box, link_x["vref"], box.center().y)
        island("vref", link_x["vref"], box.center().y)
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

    # bottom plates off the vss and vdd rails: Metal3 from the links
    for net, x, y in (("vddr", width - 14.0, height - 4.0), ("vss", width - 5.0, height - 29.0),
                      ("vdd", width - 5.0, height - 40.0), ("vdd", x3 + 20.0, height - 33.0),
                      ("vss", x3 + 35.0, height - 60.0)):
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
    for net, channel in (("vref", 1), ("ibias", 0), ("nbias", 0), ("pbias", 0), ("en", 0), ("vddr", 1)):
        xs = spans[(net, channel)]
        block.label(net, "Metal2", min(xs), track_y[channel][net])
    block.label("vdd", "Metal1", row_extent[3][0], rail_y[2])
    block.label("vss", "Metal1", row_extent[1][0], rail_y[1])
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
