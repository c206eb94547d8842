import sys

import gdstk

GRID = 0.005

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "boundary": (235, 4),
}
MET1_LABEL = (68, 5)

# DRAWING RULES (um)
COLUMN = 0.29
ISLAND_GAP = 0.3
ENDCAP = 0.13
# The poly contact sits 0.24 above the diffusion so that it keeps 0.11 from a pfet's psdm.
GATE_CONTACT = 0.24
HEAD = 0.49
IMPLANT = 0.125
# Implants of neighbouring islands overlap rather than leave a gap under the 0.38 spacing.
IMPLANT_SIDE = ISLAND_GAP / 2 + 0.05
LVT_MARGIN = 0.18
TAP = 0.29
RING_CLEAR = 0.4
NWELL_MARGIN = 0.18
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.3
TRACK_MARGIN = 0.6
HALF_GAP = 0.7
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.4

PORTS = ["VDD", "VSS", "G", "X", "IOUT", "ibn", "ibp", "vcn", "vcp", "xt", "xb",
         "yp_drv", "yp_gate", "yn_drv", "yn_gate"]

# XR1C's drain, and the net on PF's own n-well
XR1C_DRAIN = "o1"
PF_WELL = "X"


def snap(v):
    return round(v / GRID) * GRID


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []

    def box(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer_number, datatype=datatype))

    def cut(self, layer, cx, cy, size):
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def cut_line(self, layer, a0, a1, fixed, size, pitch, vertical):
        count = max(1, int((a1 - a0 - size) / pitch + 1e-6) + 1)
        first = snap(a0 + (a1 - a0 - (count - 1) * pitch) / 2)
        centres = [first + i * pitch for i in range(count)]
        for c in centres:
            if vertical:
                self.cut(layer, fixed, c, size)
            else:
                self.cut(layer, c, fixed, size)
        return centres

    def pin(self, net, x, y, direction, width, reach=None):
        reach = y if reach is None else reach
        self.pins.append(dict(net=net, x=snap(x), y=snap(y), reach=snap(reach), direction=direction, width=width))

    def add(self, other, dy):
        for polygon in other.cell.polygons:
            self.cell.add(polygon.copy().translate(0, dy))
        for p in other.pins:
            self.pin(p["net"], p["x"], p["y"] + dy, p["direction"], p["width"], p["reach"] + dy)


# DEVICES

def island_width(spec):
    fingers = (len(spec["nets"]) - 1) // 2
    return fingers * (spec["l"] + COLUMN) + COLUMN


def mos(lay, x0, ytop, spec):
    """Fingers share diffusion; nets alternate diffusion, gate, diffusion, ..."""
    kind, w, l, nets = spec["kind"], spec["w"], spec["l"], spec["nets"]
    fingers = (len(nets) - 1) // 2
    pitch = l + COLUMN
    x1 = x0 + island_width(spec)
    ybot = ytop - w
    lay.box("diff", x0, ybot, x1, ytop)
    lay.box("nsdm" if kind == "n" else "psdm", x0 - IMPLANT_SIDE, ybot - IMPLANT, x1 + IMPLANT_SIDE, ytop + IMPLANT)
    lay.box("npc", x0, ytop + GATE_CONTACT - 0.1, x1, ytop + GATE_CONTACT + 0.27)
    if spec["lvt"]:
        lay.box("lvtn", x0 + COLUMN - LVT_MARGIN, ybot - LVT_MARGIN, x1 - COLUMN + LVT_MARGIN, ytop + LVT_MARGIN)

    # source and drain columns
    for i in range(fingers + 1):
        cx = x0 + i * pitch + COLUMN / 2
        licons = lay.cut_line("licon", ybot + 0.04, ytop - 0.04, cx, 0.17, 0.34, True)
        lay.box("li1", cx - 0.085, licons[0] - 0.165, cx + 0.085, licons[-1] + 0.165)
        mcons = lay.cut_line("mcon", licons[0] - 0.085, licons[-1] + 0.085, cx, 0.17, 0.36, True)
        lay.pin(nets[2 * i], cx, mcons[-1] + 0.145, "down", 0.26, mcons[0] - 0.145)

    # gates, contacted above the diffusion
    gy = ytop + GATE_CONTACT + 0.085
    for j in range(fingers):
        gx0 = x0 + COLUMN + j * pitch
        lay.box("poly", gx0, ybot - ENDCAP, gx0 + l, ytop + HEAD)
        lay.cut_line("licon", gx0 + 0.08, gx0 + l - 0.08, gy, 0.17, 0.34, False)
        lay.box("li1", gx0, gy - 0.085, gx0 + l, gy + 0.085)
        lay.cut("mcon", gx0 + l / 2, gy, 0.17)
        lay.pin(nets[2 * j + 1], gx0 + l / 2, gy - 0.115, "up", 0.29)
    return (x0 - IMPLANT_SIDE, ybot - ENDCAP - 0.05, x1 + IMPLANT_SIDE, ytop + HEAD + 0.02)


def tap_bar(lay, x0, y0, x1, y1, kind):
    implant = "nsdm" if kind == "n" else "psdm"
    lay.box("tap", x0, y0, x1, y1)
    lay.box("li1", x0, y0, x1, y1)
    lay.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if x1 - x0 > y1 - y0:
        lay.cut_line("licon", x0 + 0.5, x1 - 0.5, (y0 + y1) / 2, 0.17, 0.5, False)
    else:
        lay.cut_line("licon", y0 + 0.5, y1 - 0.5, (x0 + x1) / 2, 0.17, 0.5, True)


def ring(lay, box, kind, net=None):
    """Tap ring whose outer edge is box, with a pin at its lower left corner if it has a net."""
    x0, y0, x1, y1 = box
    sides = [(x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1),
             (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)]
    for side in sides:
        tap_bar(lay, *side, kind)
    if net:
        c = TAP / 2
        lay.cut("mcon", x0 + c, y0 + c, 0.17)
        lay.pin(net, x0 + c, y0 + c + 0.145, "down", 0.29)


def grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def well_ring(lay, device_box, net):
    """Own n-well tapped by an n-tap ring around the devices."""
    outer = grow(device_box, RING_CLEAR + TAP)
    ring(lay, outer, "n", net)
    well = grow(outer, NWELL_MARGIN)
    lay.box("nwell", *well)
    return well


def pocket(lay, device_box, body, supply):
    """Isolated p-well: p-tap ring on the body net inside a deep n-well ringed by n-well on the supply."""
    # The n-well ring is 1.9 um wide and overhangs the deep n-well by 0.4 um, as in the kit's own isolated devices.
    inner = grow(device_box, RING_CLEAR + TAP)
    ring(lay, inner, "p", body)
    well_inner = grow(inner, 0.6)
    well_outer = grow(well_inner, 1.9)
    for x0, y0, x1, y1 in [(well_outer[0], well_outer[1], well_outer[2], well_inner[1]),
                           (well_outer[0], well_inner[3], well_outer[2], well_outer[3]),
                           (well_outer[0], well_outer[1], well_inner[0], well_outer[3]),
                           (well_inner[2], well_outer[1], well_outer[2], well_outer[3])]:
        lay.box("nwell", x0, y0, x1, y1)
    ring(lay, grow(well_inner, 0.84), "n", supply)
    lay.box("dnwell", *grow(well_outer, -0.4))
    return well_outer


# ARRAYS

def dev(kind, w, l, *nets, lvt=False, sep=ISLAND_GAP, group=None):
    return dict(kind=kind, w=w, l=l, nets=list(nets), lvt=lvt, sep=sep, group=group)


def dummy(kind, w, l, sep=ISLAND_GAP):
    rail = "VSS" if kind == "n" else "VDD"
    return dev(kind, w, l, rail, rail, rail, sep=sep)


def row(kind, w, l, units, sep=ISLAND_GAP):
    """Units as (gate, left, right) in order, one dummy at each end."""
    return ([dummy(kind, w, l, sep)] + [dev(kind, w, l, left, gate, right) for gate, left, right in units]
            + [dummy(kind, w, l)])


def bands():
    output_unit = ("yn_gate", "VSS", "o1")
    output_cascode = ("vcn", "o1", "IOUT")
    removal = ("ibp", "VDD", "r1")

    # XNBP2 XNBP2S XNBP1S XNBP1: the two Ib_p stacks mirrored about their shared VSS side
    b0 = row("n", 5, 20, [("ibn", "xb", "nbp2s"), ("ibn", "nbp2s", "VSS"),
                          ("ibn", "VSS", "nbp1s"), ("ibn", "nbp1s", "nbp1")])

    # NF in its isolated p-well
    b0.append(dev("n", 2, 2.5, "X", "G", "xt", lvt=True, group="nf"))

    # XO1..XO5 XN2 XO6..XO10: the 1:10 mirror, XN2 at the centre
    b1 = row("n", 4, 8, [output_unit] * 5 + [("yn_gate", "VSS", "n2")] + [output_unit] * 5)

    # XO1C..XO5C XN2C XO6C..XO10C, then XN1 XNBP1C, then XND XND2
    b2 = row("n", 4, 1, [output_cascode] * 5 + [("vcn", "n2", "xb")] + [output_cascode] * 5)
    b2 += [dev("n", 4, 1, "xb", "vcn", "yn_drv", lvt=True, sep=1.0),
           dev("n", 5, 1, "nbp1", "vcn", "yp_drv", lvt=True, sep=1.0)]
    b2 += row("n", 2, 8, [("ibn", "VSS", "ibn")] * 2, sep=1.5)

    # XP3 XP4 XP4 XP3 XP3 XP4: the 1:1 mirror, one finger per island
    a, b = ("yp_gate", "VDD", "p3"), ("yp_gate", "VDD", "p4")
    b3 = row("p", 8, 12, [a, b, b, a, a, b])

    # XP3C XP4C, XP1, XR1C, XPBN1K, then XPD1..XPD5
    b4 = row("p", 8, 4, [("vcp", "p3", "xt"), ("vcp", "p4", "xb")])
    b4 += [dev("p", 10, 1, "xt", "vcp", "yp_drv", "vcp", "xt", sep=1.0),
           dev("p", 4.85, 2, "r1", "vcp", XR1C_DRAIN, "vcp", "r1", sep=1.0),
           dev("p", 1, 2, "pbn1", "vcp", "yn_drv", sep=1.0)]
    b4 += row("p", 2, 8, [("ibp", "VDD", "ibp")] * 5, sep=1.5)

    # PF, five fingers in its own n-well, hangs from this band's top past the band below
    b4.append(dev("p", 20, 1, "X", "G", "xb", "G", "X", "G", "xb", "G", "X", "G", "xb",
                  lvt=True, group="pf"))

    # XPBN1B XPBN1A XPBN1C XPBN1D: the two Ib_n stacks mirrored about pbn1
    b5 = row("p", 2, 16, [("ibp", "VDD", "pbn1a"), ("ibp", "pbn1a", "pbn1"),
                          ("ibp", "pbn1", "pbn1b"), ("ibp", "pbn1b", "VDD")])

    # XR1..XR5, then XR6..XR10 in the row above
    b6 = row("p", 1.735, 16, [removal] * 5)
    b7 = row("p", 1.735, 16, [removal] * 5)

    # The channel under the first PMOS band keeps the p-tap ring clear of the n-wells.
    return [(b0, 0, "nmos"), (b1, 0, "nmos"), (b2, 0, "nmos"), (b3, 3.0, "pmos"),
            (b4, 0, "pmos"), (b5, 0, "pmos"), (b6, 0, "pmos"), (b7, 0, "pmos")]


# FLOORPLAN

def place(band_list):
    right = {"nmos": 0.0, "pmos": 0.0}
    for islands, _, region in band_list:
        x = 0.0
        for spec in islands:
            if spec["group"]:
                continue
            x += spec["sep"] if spec is not islands[0] else 0.0
            spec["x"] = snap(x)
            x += island_width(spec)
            right[region] = max(right[region], x)
    # NF's pocket and PF's well sit right of their region's ring, PF 1.27 um or more from the VDD well
    for islands, _, region in band_list:
        for spec in islands:
            if spec["group"] == "nf":
                spec["x"] = snap(right["nmos"] + 5.5)
            elif spec["group"] == "pf":
                spec["x"] = snap(right["pmos"] + 4.0)


def draw_band(islands, region):
    """The band's own islands, and PF apart: it hangs through the channel below."""
    lay, hanging = Layout("band"), Layout("hanging")
    boxes = []
    for spec in islands:
        if spec["group"] == "pf":
            well_ring(hanging, mos(hanging, spec["x"], 0.0, spec), PF_WELL)
            continue
        box = mos(lay, spec["x"], 0.0, spec)
        if spec["group"] == "nf":
            box = pocket(lay, box, "X", "VDD")
            boxes.append(("nmos", grow(box, 0.6)))
        else:
            boxes.append((region, box))
    return lay, hanging, boxes


def nets(lay, direction):
    return {p["net"] for p in lay.pins if p["direction"] == direction}


def channel_height(lower, upper, least):
    h = 2 * TRACK_MARGIN + TRACK_PITCH * (max(len(lower) - 1, 0) + max(len(upper) - 1, 0))
    if lower and upper:
        h += HALF_GAP
    return snap(max(h, least))


def build(name, band_list, ports):
    top = Layout(name)
    place(band_list)
    drawn = [draw_band(islands, region) for islands, _, region in band_list]

    # nets of each band's diffusions (down) and gates (up)
    downs = [nets(lay, "down") for lay, _, _ in drawn]
    ups = [nets(lay, "up") | nets(hanging, "up") for lay, hanging, _ in drawn]
    for i, (_, hanging, _) in enumerate(drawn[1:]):
        downs[i] |= nets(hanging, "down")

    # stack bands and channels
    channels = []
    group_boxes = {"nmos": [], "pmos": []}
    y = 0.0
    for i, ((_, least, _), (lay, hanging, boxes)) in enumerate(zip(band_list, drawn)):
        (_, by0), (_, by1) = lay.cell.bounding_box()
        if hanging.cell.polygons:
            by1 = max(by1, hanging.cell.bounding_box()[1][1])
        lower = sorted(ups[i - 1]) if i else []
        h = channel_height(lower, sorted(downs[i]), least)
        channels.append((y, y + h, lower, sorted(downs[i])))
        dy = snap(y + h - by0)
        top.add(lay, dy)
        top.add(hanging, dy)
        for region, (x0, y0, x1, y1) in boxes:
            group_boxes[region].append((x0, y0 + dy, x1, y1 + dy))
        y = snap(by1 + dy)
    channels.append((y, y + channel_height(sorted(ups[-1]), [], 0), sorted(ups[-1]), []))

    # region guard rings and the PMOS well
    rails = []
    for region, net, kind in (("nmos", "VSS", "p"), ("pmos", "VDD", "n")):
        boxes = group_boxes[region]
        if not boxes:
            continue
        inner = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                 max(b[2] for b in boxes), max(b[3] for b in boxes))
        outer = grow(inner, RING_CLEAR + TAP)
        ring(top, outer, kind)
        rails.append((net, outer))
        if kind == "n":
            top.box("nwell", *grow(outer, NWELL_MARGIN))

        # Tap bars across the inner channels keep every diffusion within the 15 um latch-up distance of a tap.
        for c0, c1, _, _ in channels:
            if outer[1] < c0 and c1 < outer[3]:
                yc = snap((c0 + c1) / 2)
                tap_bar(top, outer[0], yc - TAP / 2, outer[2], yc + TAP / 2, kind)

    # tracks: the band below's gates in the lower half, the band above's diffusions in the upper
    tracks = {}
    for c0, c1, lower, upper in channels:
        for i, net in enumerate(lower):
            tracks.setdefault(net, []).append(dict(y=snap(c0 + TRACK_MARGIN + i * TRACK_PITCH), xs=[]))
        for i, net in enumerate(upper):
            tracks.setdefault(net, []).append(dict(y=snap(c1 - TRACK_MARGIN - i * TRACK_PITCH), xs=[]))

    def nearest_track(p):
        up = p["direction"] == "up"
        candidates = [t for t in tracks[p["net"]] if (t["y"] > p["reach"] if up else t["y"] < p["reach"])]
        return min(candidates, key=lambda t: abs(t["y"] - p["reach"]))

    for p in top.pins:
        track = nearest_track(p)
        half = p["width"] / 2
        if p["direction"] == "up":
            top.box("met1", p["x"] - half, p["y"], p["x"] + half, track["y"] + 0.16)
        else:
            top.box("met1", p["x"] - half, track["y"] - 0.16, p["x"] + half, p["y"])
        top.cut("via1", p["x"], track["y"], 0.15)
        track["xs"].append(p["x"])

    # region rings join their rail's tracks on their left side
    for net, (x0, y0, x1, y1) in rails:
        for track in tracks.get(net, []):
            if y0 + 0.5 < track["y"] < y1 - 0.5:
                x = x0 + TAP / 2
                top.cut("mcon", x, track["y"], 0.17)
                top.box("met1", x - 0.145, track["y"] - 0.16, x + 0.145, track["y"] + 0.16)
                top.cut("via1", x, track["y"], 0.15)
                track["xs"].append(x)

    # met3 spines join a net's tracks where their pins overlap, nudged apart where spines meet
    spines = []
    for net in sorted((n for n, ts in tracks.items() if len(ts) > 1), key=lambda n: -len(tracks[n])):
        ys = [t["y"] for t in tracks[net]]
        y0, y1 = min(ys) - 0.3, max(ys) + 0.3
        lo = max(min(t["xs"]) for t in tracks[net])
        hi = min(max(t["xs"]) for t in tracks[net])
        ends = sorted(x for t in tracks[net] for x in (min(t["xs"]), max(t["xs"])))
        start = snap((lo + hi) / 2 if lo <= hi else ends[len(ends) // 2])
        offsets = (SPINE_PITCH * ((k + 1) // 2) * (1 if k % 2 else -1) for k in range(1000))
        x = next(snap(start + d) for d in offsets
                 if all(abs(start + d - sx) >= SPINE_PITCH or y1 < sy0 or sy1 < y0 for sx, sy0, sy1 in spines))
        spines.append((x, y0, y1))
        top.box("met3", x - SPINE_WIDTH / 2, y0, x + SPINE_WIDTH / 2, y1)
        for track in tracks[net]:
            top.cut("via2", x, track["y"], 0.2)
            track["xs"].append(x)
    for net, ts in tracks.items():
        for track in ts:
            top.box("met2", min(track["xs"]) - 0.3, track["y"] - TRACK_WIDTH / 2,
                    max(track["xs"]) + 0.3, track["y"] + TRACK_WIDTH / 2)

    # labels on a met1 pin of each net: ports, and internal nets by their schematic names
    for net in ports + sorted({p["net"] for p in top.pins} - set(ports)):
        p = next(p for p in top.pins if p["net"] == net)
        y = p["y"] + (0.1 if p["direction"] == "up" else -0.1)
        top.cell.add(gdstk.Label(net, (p["x"], snap(y)), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    (x0, y0), (x1, y1) = top.cell.bounding_box()
    top.box("boundary", x0, y0, x1, y1)
    return top.cell


if __name__ == "__main__":
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build("rect_core", bands(), PORTS))
    library.write_gds(sys.argv[1])
