import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

ROOT = Path(__file__).resolve().parents[1]

# LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

WIRE = 0.26            # Metal2 buses and tracks, Metal3 risers
PAD = 0.38             # square pad of a stacked via on Metal2 to Metal5
VIA = 0.19
PITCH = 0.6            # channel track pitch
TOP_PAD = 1.64         # TopMetal1 minimum width
TOP_VIA = 0.42
TAP_GAP = 1.0          # device active to tap active
GRID = 0.005
RISER_PITCH = 0.8      # bit risers beside a unit array


def um(value):
    return f"{value:g}u"


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.risers = []
        self.tracks = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        index = self.layout.layer(*LAYER[layer])
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, x, y, text):
        index = self.layout.layer(*TEXT[layer])
        self.top.shapes(index).insert(db.DText(text, x, y))

    def variant(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def pcell(self, name, x, y, flip=False, **params):
        cell = self.variant(name, **params)
        trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def shapes_of(self, cell, layer):
        index = self.layout.find_layer(*LAYER[layer])
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda box: (box.left, box.bottom))

    # VIAS
    def cut(self, layer, x, y):
        x, y = snap(x), snap(y)
        size = TOP_VIA if layer == "TopVia1" else VIA
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower, upper):
        x, y = snap(x), snap(y)
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            self.cut(VIAS[level], x, y)
        for level in range(first, last + 1):
            metal = METALS[level]
            half = PAD / 2
            if metal == "TopMetal1":
                half = TOP_PAD / 2
            elif metal == "Metal5" and last == METALS.index("TopMetal1"):
                half = TOP_VIA / 2 + 0.1
            self.box(metal, x - half, y - half, x + half, y + half)

    # ROUTING
    def pin(self, net, x, y, layer):
        self.risers.append((net, snap(x), snap(y), layer))

    def channel(self, nets, bottom):
        for index, net in enumerate(nets):
            self.tracks[net] = bottom + index * PITCH + WIRE / 2
        return bottom + len(nets) * PITCH

    def route(self):
        self.check_risers()
        spans = self.spans = {}
        for net, x, y, layer in self.risers:
            track = self.tracks[net]
            if layer == "Metal2":
                self.cut("Via2", x, y)
            elif layer != "Metal3":
                self.via(x, y, layer, "Metal3")
            self.box("Metal3", x - WIRE / 2, min(y, track) - PAD / 2, x + WIRE / 2, max(y, track) + PAD / 2)
            self.cut("Via2", x, track)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            track = self.tracks[net]
            high = max(high, low + 0.6 - PAD)  # Metal2 area rule for a net with one riser
            self.box("Metal2", low - PAD / 2, track - WIRE / 2, high + PAD / 2, track + WIRE / 2)

    def check_risers(self):
        wires = []
        for net, x, y, layer in self.risers:
            track = self.tracks[net]
            wires.append((net, x, min(y, track) - PAD / 2, max(y, track) + PAD / 2))
        for i, (net, x, low, high) in enumerate(wires):
            for other, x2, low2, high2 in wires[i + 1:]:
                if net != other and abs(x - x2) < PAD + 0.21 - 1e-6 and low < high2 + 0.21 and low2 < high + 0.21:
                    raise SystemExit(f"risers of {net} and {other} collide at x = {x:.2f}, {x2:.2f}")

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# DEVICES
def mos(sheet, x, y, model, w, l, ng, d, g, s, rail, flip=False, offsets=(0.25, 0.85, 1.45)):
    """Places a MOS with its gate bar away from the rail and returns its width."""
    sign = -1 if flip else 1
    cell = sheet.pcell(model.split("_")[-1], x, y, flip, model=model, w=um(w), l=um(l), ng=ng)
    active = sheet.shapes_of(cell, "Activ")[0]
    strips = sheet.shapes_of(cell, "Metal1")
    fingers = sheet.shapes_of(cell, "GatPoly")
    width, finger = active.width(), active.height()

    def at(u):
        return y + sign * u

    # gate bar
    bar_low, bar_high = finger + 0.25, finger + 0.55
    for poly in fingers:
        sheet.box("GatPoly", x + poly.left, at(finger), x + poly.right, at(bar_low))
    sheet.box("GatPoly", x, at(bar_low), x + width, at(bar_high))
    sheet.box("Metal1", x, at(bar_low), x + width, at(bar_high))
    for poly in fingers:
        centre = x + poly.center().x
        sheet.box("Cont", centre - 0.08, at(bar_low + 0.07), centre + 0.08, at(bar_low + 0.23))

    # sources and drains
    nets = {}
    for k, strip in enumerate(strips):
        nets.setdefault(s if k % 2 == 0 else d, []).append(x + strip.center().x)
    buses = [net for net in (s, d) if net != rail and net in nets]
    levels = [finger / 2] if len(buses) == 1 else [0.25, finger - 0.25]
    if len(buses) == 2 and finger < 1.0:
        # Two buses do not fit across a narrow finger, so the source bus runs on the rail side.
        levels = [-0.6, finger / 2]
        for centre in nets[s]:
            sheet.box("Metal1", centre - 0.08, at(0.1), centre + 0.08, at(-0.6))
    riser = {"g": x + offsets[0], d: x + offsets[1], s: x + offsets[2]}
    if g == rail:
        sheet.box("Metal1", x + strips[0].left, at(0), x + strips[0].right, at(bar_low))
    else:
        sheet.pin(g, riser["g"], at((bar_low + bar_high) / 2), "Metal1")
    for net, level in zip(buses, levels):
        xs = nets[net] + [riser[net]]
        for centre in nets[net]:
            sheet.box("Metal1", centre - 0.13, at(level - 0.18), centre + 0.13, at(level + 0.18))
            sheet.box("Via1", centre - VIA / 2, at(level) - VIA / 2, centre + VIA / 2, at(level) + VIA / 2)
        right = max(max(xs) + 0.2, min(xs) + 0.4)  # Metal2 area rule on a short bus
        sheet.box("Metal2", min(xs) - 0.2, at(level) - WIRE / 2, right, at(level) + WIRE / 2)
        sheet.pin(net, riser[net], at(level), "Metal2")
    for centre in nets.get(rail, []):
        sheet.box("Metal1", centre - 0.08, at(0.1), centre + 0.08, at(-TAP_GAP - 0.5))
    return width


def tap_rail(sheet, kind, x1, x2, y, flip=False):
    """Draws a 1 um tap from x1 to x2 whose inner edge is TAP_GAP from y."""
    edge = y - TAP_GAP - 1.0 if not flip else y + TAP_GAP
    sheet.pcell(kind, x1, edge, w=um(round(x2 - x1, 3)), l="1u")
    return edge


def resistors(sheet, model, x, top, w, length, order, pitch, channel_nets):
    """Straight segments side by side with their bodies ending at top.

    order holds (top_net, bottom_net) for each segment, and None for a dummy. Nets outside
    channel_nets join neighbouring heads on Metal1 and distant ones on Metal2."""
    if abs(length * 200 - round(length * 200)) > 1e-6:
        raise SystemExit(f"draw.py: a {model} segment of {length:g} um is off the 5 nm grid")
    heads = {}
    for k, nets in enumerate(order):
        left = x + k * pitch
        bottom = top - length
        cell = sheet.pcell(model, left, bottom, model=f"res_{model}", w=um(w), l=um(length), b=0)
        pads = [pad.moved(db.DVector(left, bottom)) for pad in sheet.shapes_of(cell, "Metal1")]
        if nets is None:
            # A dummy is shorted over its own body and held on vss from its top head.
            centre = pads[0].center().x
            sheet.box("Metal1", centre - 0.15, pads[0].bottom, centre + 0.15, pads[-1].top)
            sheet.pin("vss", centre, pads[-1].center().y, "Metal1")
            continue
        for box, net in zip((pads[-1], pads[0]), nets):
            if net in channel_nets:
                sheet.pin(net, box.center().x, box.center().y, "Metal1")
            else:
                heads.setdefault(net, []).append(box)
    for net, boxes in heads.items():
        for first, second in zip(boxes, boxes[1:]):
            if abs(second.left - first.left - pitch) < 1e-6:
                sheet.box("Metal1", first.left, first.bottom, second.right, first.top)
            else:
                for box in (first, second):
                    sheet.via(box.center().x, box.center().y, "Metal1", "Metal2")
                y = first.center().y
                sheet.box("Metal2", first.center().x, y - WIRE / 2, second.center().x, y + WIRE / 2)
    return x + len(order) * pitch


def capacitor(sheet, x, y, size, top_net, bottom_net):
    """cmim with its lower left MIM corner at (x, y); both plates leave at the bottom row."""
    sheet.pcell("cmim", x, y, model="cap_cmim", w=um(size), l=um(size))
    level = y + 1.0
    top_x, bottom_x = x - 1.9, x + size + 1.4
    sheet.box("TopMetal1", top_x - TOP_PAD / 2, level - TOP_PAD / 2, x + 2.0, level + TOP_PAD / 2)
    sheet.via(top_x, level, "Metal3", "TopMetal1")
    sheet.box("Metal5", x + size, level - 0.5, bottom_x + PAD / 2, level + 0.5)
    sheet.via(bottom_x, level, "Metal3", "Metal5")
    sheet.pin(top_net, top_x, level, "Metal3")
    sheet.pin(bottom_net, bottom_x, level, "Metal3")


def row_width(sheet, devices, gap=1.0):
    widths = [sheet.shapes_of(sheet.variant(model.split("_")[-1], model=model, w=um(w), l=um(l), ng=ng), "Activ")[0].width()
              for model, w, l, ng, *_ in devices]
    return sum(max(width + gap, 1.8) for width in widths) - gap


def row(sheet, devices, x, y, rail, flip=False, gap=1.0):
    for model, w, l, ng, d, g, s in devices:
        # a narrow device still needs room for its three risers
        x += max(mos(sheet, x, y, model, w, l, ng, d, g, s, rail, flip) + gap, 1.8)
    return x - gap


def pair(model, w, l, a, b):
    """ABBA input pair with dummies: A in two single fingers, B as one device of two."""
    finger = w / 2
    dummy = (model, finger, l, 1, "vss", "vss", "vss")
    half = (model, finger, l, 1) + a
    return [dummy, half, (model, w, l, 2) + b, half, dummy]


def series(start, end, pieces, name):
    """(top, bottom) nets of a straight chain that starts and ends on top heads."""
    links = [start] + [f"{name}{k}" for k in range(1, pieces)] + [end]
    return [(links[k], links[k + 1]) if k % 2 == 0 else (links[k + 1], links[k]) for k in range(pieces)]


def split_series(start, end, pieces, name):
    """A chain in two halves that meet on their bottom heads, for the outer places of ABBA."""
    assert pieces % 4 == 2, "each half needs an odd count to start and end on top"
    links = [start] + [f"{name}{k}" for k in range(1, pieces)] + [end]
    half = pieces // 2
    chain = []
    for k in range(pieces):
        down = (half - 1 - k) % 2 == 0 if k < half else (k - half) % 2 == 1
        chain.append((links[k], links[k + 1]) if down else (links[k + 1], links[k]))
    return chain[:half], chain[half:]


def amplifier(sheet, nmos_row, pmos_row, nets):
    """NMOS row on a substrate rail, PMOS row under a well rail, one routing channel between."""
    tallest_n = max(w / ng for _, w, _, ng, *_ in nmos_row)
    tallest_p = max(w / ng for _, w, _, ng, *_ in pmos_row)
    bottom = tallest_n + 1.5
    top = sheet.channel(["vss"] + nets, bottom)
    upper = top + 1.5 + tallest_p
    right_n = row(sheet, nmos_row, 0, 0, "vss")
    right_p = row(sheet, pmos_row, 0, upper, "vdd", flip=True)
    tap_rail(sheet, "ptap1", -1.0, right_n + 1.5, 0)
    sheet.pin("vss", right_n + 1.0, -TAP_GAP - 0.5, "Metal1")
    tap_rail(sheet, "ntap1", -1.0, right_p + 1.0, upper, flip=True)
    sheet.box("NWell", -1.24, upper - tallest_p - 0.8, right_p + 1.24, upper + TAP_GAP + 1.24)
    return bottom, top, right_n, right_p, upper


def ports(sheet, signals, upper):
    for net in signals:
        sheet.label("Metal2", sheet.spans[net][0], sheet.tracks[net], net)
    sheet.label("Metal1", 0.0, -TAP_GAP - 0.5, "vss")
    sheet.label("Metal1", 0.0, upper + TAP_GAP + 0.5, "vdd")


def ota(sheet):
    SIZE = {
        "XMdiode": (8, 4, 1), "XMtailp": (40, 4, 4), "XMtailn": (40, 4, 4),
        "XMtailcm": (16, 4, 2), "XMref": (8, 4, 1), "XMrc": (1, 4, 1),
        "XMinp": (5, 4, 2), "XMinn": (5, 4, 2),
        "XMpb": (48, 4, 4), "XMloadp": (151.2, 4, 12), "XMloadn": (151.2, 4, 12),
        "XMcmp": (48, 4, 4), "XMcmn": (48, 4, 4),
        "XMcmsense": (10, 1, 1), "XMcmref": (10, 1, 1), "XMpg": (24, 4, 2), "XMpx": (24, 4, 2),
        "XMoffibias": (0.3, 0.13, 1), "XMoffsp": (0.3, 0.13, 1), "XMoffsn": (0.3, 0.13, 1),
        "XMoffpb": (0.5, 1, 1), "XMoffpg": (0.5, 1, 1), "XMoffpx": (0.5, 1, 1),
        "XMofftcm": (0.5, 1, 1), "XMoffpr": (0.5, 1, 1),
        "XRdeg": (1, 115, 2),       # w, l of each half, segments per half
        "XRsense": (0.5, 1460, 20),
        "XCsense": 8.2,
    }
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"

    def device(name, model, d, g, s):
        return (model, *SIZE[name], d, g, s)

    # TRANSISTORS
    w_in, l_in, _ = SIZE["XMinp"]
    nmos_row = [
        device("XMoffibias", n, "ibias", "enb", "vss"),
        device("XMoffsp", n, "sp", "enb", "vss"),
        device("XMoffsn", n, "sn", "enb", "vss"),
        device("XMdiode", n, "ibias", "ibias", "vss"),
        device("XMref", n, "pr", "ibias", "vss"),
        device("XMrc", n, "pb", "vcm", "pr"),
        device("XMtailp", n, "sp", "ibias", "vss"),
        *pair(n, w_in, l_in, ("outn", "inp", "sp"), ("outp", "inn", "sn")),
        device("XMtailn", n, "sn", "ibias", "vss"),
        device("XMtailcm", n, "tcm", "ibias", "vss"),
        device("XMcmsense", n, "px", "cm", "tcm"),
        device("XMcmref", n, "pg", "vcm", "tcm"),
    ]
    pmos_row = [
        device("XMpx", p, "px", "px", "vdd"),
        device("XMpg", p, "pg", "pg", "vdd"),
        device("XMcmp", p, "outp", "pg", "vdd"),
        device("XMloadp", p, "outp", "pb", "vdd"),
        device("XMpb", p, "pb", "pb", "vdd"),
        device("XMloadn", p, "outn", "pb", "vdd"),
        device("XMcmn", p, "outn", "pg", "vdd"),
        device("XMoffpx", p, "px", "en", "vdd"),
        device("XMoffpg", p, "pg", "en", "vdd"),
        device("XMoffpb", p, "pb", "en", "vdd"),
        device("XMofftcm", p, "tcm", "en", "vdd"),
        device("XMoffpr", p, "pr", "en", "vdd"),
    ]
    nets = ["enb", "ibias", "pr", "tcm", "sp", "sn", "smid", "inp", "inn", "vcm", "cm",
            "px", "pg", "outp", "outn", "pb", "en"]
    bottom, top, right_n, right_p, upper = amplifier(sheet, nmos_row, pmos_row, nets)
    channel = ["vss"] + nets

    # DEGENERATION, ABBA WITH DUMMIES
    w_deg, l_deg, pieces = SIZE["XRdeg"]
    outer = split_series("sp", "smid", pieces, "xa")
    order = [None, *outer[0], *series("smid", "sn", pieces, "xb"), *outer[1], None]
    res_top = bottom - 2.5
    x = resistors(sheet, "rppd", right_n + 4.0, res_top, w_deg, l_deg / pieces, order, 2.5, channel)

    # CMFB SENSE RESISTORS
    w_sense, l_sense, pieces = SIZE["XRsense"]
    order = [None, *series("outp", "cm", pieces, "rp"), *series("outn", "cm", pieces, "rn")[::-1], None]
    resistors(sheet, "rhigh", x + 3.0, res_top, w_sense, l_sense / pieces, order, 2.0, channel)

    # CMFB CAPACITORS
    size = SIZE["XCsense"]
    capacitor(sheet, right_p + 6.0, top + 2.0, size, "outp", "cm")
    capacitor(sheet, right_p + size + 12.0, top + 2.0, size, "outn", "cm")

    sheet.route()
    ports(sheet, ("inp", "inn", "outp", "outn", "ibias", "vcm", "en", "enb"), upper)


def ota_agc(sheet):
    SIZE = {
        "XMdiode": (8, 4, 1), "XMtailp": (16, 4, 2), "XMtailn": (16, 4, 2),
        "XMshiftp": (4, 4, 1), "XMshiftn": (4, 4, 1),
        "XMrefa": (9.5, 4, 1), "XMrefb": (9.5, 4, 1), "XMrca": (6.25, 1, 1), "XMrcb": (6.25, 1, 1),
        "XMinp": (10, 1, 1), "XMinn": (10, 1, 1),
        "XMpb": (120, 4, 8), "XMloadp": (120, 4, 8), "XMloadn": (120, 4, 8),
        "XMoffibias": (0.3, 0.13, 1), "XMoffsp": (0.3, 0.13, 1), "XMoffsn": (0.3, 0.13, 1),
        "XMoffpra": (0.5, 1, 1), "XMoffprb": (0.5, 1, 1), "XMoffpb": (0.5, 1, 1),
        "XRshift": (0.5, 233, 4),   # w, l, segments
        "XRdeg": (1, 350, 10),      # w, l of each half, segments per half
    }
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"

    def device(name, model, d, g, s):
        return (model, *SIZE[name], d, g, s)

    # TRANSISTORS
    w_in, l_in, _ = SIZE["XMinp"]
    nmos_row = [
        device("XMoffibias", n, "ibias", "enb", "vss"),
        device("XMoffsp", n, "sp", "enb", "vss"),
        device("XMoffsn", n, "sn", "enb", "vss"),
        device("XMdiode", n, "ibias", "ibias", "vss"),
        device("XMshiftp", n, "gp", "ibias", "vss"),
        device("XMrefa", n, "pra", "ibias", "vss"),
        device("XMrca", n, "pb", "gp", "pra"),
        device("XMtailp", n, "sp", "ibias", "vss"),
        *pair(n, w_in, l_in, ("outn", "gp", "sp"), ("outp", "gn", "sn")),
        device("XMtailn", n, "sn", "ibias", "vss"),
        device("XMrcb", n, "pb", "gn", "prb"),
        device("XMrefb", n, "prb", "ibias", "vss"),
        device("XMshiftn", n, "gn", "ibias", "vss"),
    ]
    pmos_row = [
        device("XMoffpra", p, "pra", "en", "vdd"),
        device("XMoffprb", p, "prb", "en", "vdd"),
        device("XMloadp", p, "outp", "pb", "vdd"),
        device("XMpb", p, "pb", "pb", "vdd"),
        device("XMloadn", p, "outn", "pb", "vdd"),
        device("XMoffpb", p, "pb", "en", "vdd"),
    ]
    nets = ["enb", "ibias", "pra", "prb", "sp", "sn", "smid", "inp", "inn", "gp", "gn", "outp", "outn", "pb", "en"]
    bottom, top, right_n, right_p, upper = amplifier(sheet, nmos_row, pmos_row, nets)
    channel = ["vss"] + nets

    # DEGENERATION, ABBA WITH DUMMIES
    w_deg, l_deg, pieces = SIZE["XRdeg"]
    outer = split_series("sp", "smid", pieces, "xa")
    order = [None, *outer[0], *series("smid", "sn", pieces, "xb"), *outer[1], None]
    res_top = bottom - 2.5
    x = resistors(sheet, "rppd", right_n + 4.0, res_top, w_deg, l_deg / pieces, order, 2.5, channel)

    # INPUT SHIFT RESISTORS
    w_shift, l_shift, pieces = SIZE["XRshift"]
    order = [None, *series("inp", "gp", pieces, "rp"), *series("inn", "gn", pieces, "rn")[::-1], None]
    resistors(sheet, "rppd", x + 3.0, res_top, w_shift, l_shift / pieces, order, 2.0, channel)

    sheet.route()
    ports(sheet, ("inp", "inn", "outp", "outn", "ibias", "en", "enb"), upper)


def unit_slots(columns, rows):
    """Common-centroid places for the binary units: (column, row) -> bit, or None for the spare.

    Slots pair with their point reflection and the pairs go out from the centre. Pair i of
    1 .. 63 belongs to bit 6 - (trailing zeros of i), so every bit has its share at every
    radius. The outermost pair, two corners, holds bit 0 and the spare."""
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    pairs = []
    for column in range(columns):
        for row_index in range(rows):
            mirror = (columns - 1 - column, rows - 1 - row_index)
            if (column, row_index) < mirror:
                dx, dy = column - centre[0], row_index - centre[1]
                pairs.append((dx * dx + dy * dy, (column, row_index), mirror))
    pairs.sort()
    assert len(pairs) == 64
    slots = {pairs[-1][1]: 0, pairs[-1][2]: None}
    for i, (_, first, second) in enumerate(pairs[:-1], start=1):
        bit = 6 - ((i & -i).bit_length() - 1)
        slots[first] = slots[second] = bit
    return slots


def unit_array(sheet, x0, y0, side, pitch, size, outward):
    """16 x 8 units of one side in a ring of dummies, with the side's top plate on TopMetal1.

    Bottom plates drop to one Metal4 line a bit under each row, and the lines leave on the
    outward side (-1 left, +1 right) to one Metal3 riser a bit. Returns the x of both ends
    of the top plate's TopMetal1 bars."""
    columns, rows = 16, 8
    slots = unit_slots(columns, rows)
    half = snap(size / 2)
    if outward < 0:
        risers = {k: x0 - pitch - 3.0 - k * RISER_PITCH for k in range(7)}
    else:
        risers = {k: x0 + columns * pitch + size + 3.0 + k * RISER_PITCH for k in range(7)}
    lines = {}
    for column in range(-1, columns + 1):
        for row_index in range(-1, rows + 1):
            x, y = x0 + column * pitch, y0 + row_index * pitch
            middle = y + half
            inside = 0 <= column < columns and 0 <= row_index < rows
            bit = slots.get((column, row_index)) if inside else None
            if inside and bit is None:
                # The spare corner stays empty: a dummy there could not reach the top plate
                # without a TopVia1 in the gap between plates.
                continue
            sheet.pcell("cmim", x, y, model="cap_cmim", w=um(size), l=um(size))
            if bit is None:
                # Dummies are shorted to the top plate through a TopVia1 outside the MIM.
                if column in (-1, columns):
                    direction = -1 if column < 0 else 1
                    via_x = snap(x - 1.4 if direction < 0 else x + size + 1.4)
                    sheet.box("Metal5", via_x, middle - 0.5, x + half, middle + 0.5)
                    sheet.box("TopMetal1", via_x + TOP_PAD / 2 * direction, middle - TOP_PAD / 2, x + half, middle + TOP_PAD / 2)
                    sheet.cut("TopVia1", via_x, middle)
                    sheet.box("Metal5", via_x - 0.31, middle - 0.31, via_x + 0.31, middle + 0.31)
                else:
                    direction = -1 if row_index < 0 else 1
                    via_y = snap(y - 1.4 if direction < 0 else y + size + 1.4)
                    sheet.box("Metal5", x + half - 0.5, via_y, x + half + 0.5, middle)
                    sheet.box("TopMetal1", x + half - TOP_PAD / 2, via_y + TOP_PAD / 2 * direction, x + half + TOP_PAD / 2, middle)
                    sheet.cut("TopVia1", x + half, via_y)
                    sheet.box("Metal5", x + half - 0.31, via_y - 0.31, x + half + 0.31, via_y + 0.31)
                continue
            line_y = middle + (bit - 3) * 0.8
            sheet.via(x + half, line_y, "Metal4", "Metal5")
            low, high = lines.get((row_index, bit), (x + half, x + half))
            lines[(row_index, bit)] = (min(low, x + half), max(high, x + half))

    # BIT LINES
    tops = {}
    for (row_index, bit), (low, high) in lines.items():
        y = y0 + row_index * pitch + half + (bit - 3) * 0.8
        end = risers[bit]
        sheet.box("Metal4", min(low, end) - PAD / 2, y - WIRE / 2, max(high, end) + PAD / 2, y + WIRE / 2)
        sheet.via(end, y, "Metal3", "Metal4")
        tops[bit] = max(tops.get(bit, y), y)
    for bit, y in tops.items():
        sheet.pin(f"bot{side}{bit}", risers[bit], y, "Metal3")

    # TOP PLATE
    left, right = x0 - pitch + half, x0 + columns * pitch + half
    for row_index in range(-1, rows + 1):
        middle = y0 + row_index * pitch + half
        sheet.box("TopMetal1", left, middle - TOP_PAD / 2, right, middle + TOP_PAD / 2)
    for x in (left, right):
        sheet.box("TopMetal1", x - TOP_PAD / 2, y0 - pitch + half, x + TOP_PAD / 2, y0 + rows * pitch + half)
    return left, right


def trim_array(sheet):
    SIZE = {
        "XDkAP": (0.3, 0.13, 1), "XDkAN": (0.15, 0.13, 1), "XDkBP": (0.6, 0.13, 1), "XDkBN": (0.3, 0.13, 1),
        "XSk": [(0.3, 1), (0.6, 1), (1.2, 1), (2.4, 2), (4.8, 4), (9.6, 8), (19.2, 16)],  # w, ng of A and B
        "XSkP": (0.3, 0.13, 1),
        "l_switch": 0.13,
        "XC": 5.225,                # unit
        "XF": 26.0,                 # fixed, four per side
    }
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    l_switch = SIZE["l_switch"]

    # TRANSISTORS
    switches_p, drivers, switches_n, pmos_row = [], [], [], []
    for k in range(7):
        w, ng = SIZE["XSk"][k]
        drivers += [
            (n, *SIZE["XDkAN"], f"bb{k}", f"b{k}", "vss"),
            (n, *SIZE["XDkBN"], f"on{k}", f"bb{k}", "vss"),
        ]
        switches_p += [
            (n, w, l_switch, ng, f"botp{k}", f"on{k}", f"midp{k}"),
            (n, w, l_switch, ng, f"midp{k}", f"on{k}", "vss"),
        ]
        switches_n = [
            (n, w, l_switch, ng, f"midn{k}", f"on{k}", "vss"),
            (n, w, l_switch, ng, f"botn{k}", f"on{k}", f"midn{k}"),
        ] + switches_n
        pmos_row += [
            (p, *SIZE["XDkAP"], f"bb{k}", f"b{k}", "vdd"),
            (p, *SIZE["XDkBP"], f"on{k}", f"bb{k}", "vdd"),
            (p, *SIZE["XSkP"], f"midp{k}", f"on{k}", "vdd"),
            (p, *SIZE["XSkP"], f"midn{k}", f"on{k}", "vdd"),
        ]
    nets = [f"{name}{k}" for name in ("b", "bb", "on", "midp", "midn", "botp", "botn") for k in range(7)]
    pitch, size = 7.5, SIZE["XC"]
    x_p = -5.0
    x_n = x_p + 19 * pitch

    # ONE ROW
    # Each side's switches sit under the end of its array where the bit risers come down, to
    # keep the floating bottom nodes short. The PMOS share one well between them.
    tallest = max(w / ng for _, w, _, ng, *_ in switches_p + drivers + pmos_row)
    top = sheet.channel(["vss"] + nets, tallest + 1.5)
    right_n = row(sheet, switches_p + drivers, 0, 0, "vss")
    left_p = right_n + 4.0
    right_p = row(sheet, pmos_row, left_p, 0, "vdd")
    end = x_n + 16 * pitch + size
    left_n = max(right_p + 4.0, end - row_width(sheet, switches_n))
    row(sheet, switches_n, left_n, 0, "vss")
    tap_rail(sheet, "ptap1", -1.0, right_n + 1.5, 0)
    sheet.pin("vss", right_n + 1.0, -TAP_GAP - 0.5, "Metal1")
    tap_rail(sheet, "ptap1", left_n - 1.5, end + 1.0, 0)
    sheet.pin("vss", left_n - 1.0, -TAP_GAP - 0.5, "Metal1")
    tap_rail(sheet, "ntap1", left_p - 1.0, right_p + 1.0, 0)
    sheet.box("NWell", left_p - 1.24, -TAP_GAP - 1.24, right_p + 1.24, tallest + 1.0)

    # UNIT ARRAYS
    y0 = top + 12.0
    arrays = {"p": unit_array(sheet, x_p, y0, "p", pitch, size, -1),
              "n": unit_array(sheet, x_n, y0, "n", pitch, size, 1)}

    # TOP PLATE PORTS
    middle = y0 + 4 * pitch + snap(size / 2)
    port_x = {"p": x_p + 16 * pitch + size + 3.0, "n": x_n - pitch - 3.0}
    for side, x in port_x.items():
        left, right = arrays[side]
        sheet.box("TopMetal1", min(x, left), middle - TOP_PAD / 2, max(x, right), middle + TOP_PAD / 2)
        sheet.via(x, middle, "Metal2", "TopMetal1")
        sheet.label("Metal2", x, middle, side)

    # FIXED CAPACITORS
    fixed = SIZE["XF"]
    y_fixed = y0 + 8 * pitch + 12.0
    for side, x0 in (("p", x_p), ("n", x_n)):
        left = arrays[side][0]
        places = [x0 + k * (fixed + 4.0) for k in range(4)]
        for x in places:
            sheet.pcell("cmim", x, y_fixed, model="cap_cmim", w=um(fixed), l=um(fixed))
        centre = y_fixed + fixed / 2
        sheet.box("TopMetal1", left - TOP_PAD / 2, centre - TOP_PAD / 2, places[-1] + fixed - 1.0, centre + TOP_PAD / 2)
        sheet.box("TopMetal1", left - TOP_PAD / 2, y0 + 8 * pitch, left + TOP_PAD / 2, centre + TOP_PAD / 2)
        sheet.box("Metal5", places[0] - 0.6, y_fixed - 0.6, places[-1] + fixed + 0.6, y_fixed + 0.4)
        tie_x = x0 - pitch - 3.0 - 7 * RISER_PITCH - 2.0 if side == "p" else x0 + 16 * pitch + size + 3.0 + 7 * RISER_PITCH + 2.0
        end = places[0] - 0.6 if side == "p" else places[-1] + fixed + 0.6
        sheet.box("Metal5", min(tie_x, end), y_fixed - 0.6, max(tie_x, end), y_fixed + 0.4)
        sheet.via(tie_x, y_fixed - 0.1, "Metal3", "Metal5")
        sheet.pin("vss", tie_x, y_fixed - 0.1, "Metal3")

    sheet.route()
    for k in range(7):
        sheet.label("Metal2", sheet.spans[f"b{k}"][0], sheet.tracks[f"b{k}"], f"b{k}")
    sheet.label("Metal1", 0.0, -TAP_GAP - 0.5, "vss")
    sheet.label("Metal1", left_p, -TAP_GAP - 0.5, "vdd")


CELLS = {"ota": ota, "ota_agc": ota_agc, "trim_array": trim_array}


def main(names):
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"draw.py: no cell {name}; known: {' '.join(CELLS)}")
        sheet = Sheet(name)
        CELLS[name](sheet)
        sheet.write(ROOT / "build" / "gds" / f"{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
