import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# SIZES (design/lna_core.sp, design/lna_det.sp)
# name: (kind, w um, l um, ng)
MOS = {
    "M1": ("n", 180, 0.13, 60), "M3": ("n", 18, 0.13, 6),
    "MIR": ("n", 0.5, 0.13, 1), "MIRP": ("p", 1, 0.13, 1), "MRSN": ("n", 1, 0.13, 1),
    "MRSP": ("p", 2, 0.13, 1), "MROFF": ("n", 0.5, 0.13, 1), "MR": ("n", 24, 0.13, 8),
    "MRC": ("n", 16, 0.13, 8), "MRPD": ("p", 330, 0.5, 66), "MRPO": ("p", 40, 0.5, 8),
    "MRPU": ("p", 1, 0.13, 1),
    "MIE": ("n", 0.5, 0.13, 1), "MIEP": ("p", 1, 0.13, 1),
    "MN1": ("n", 10, 0.5, 2), "MN2": ("n", 40, 0.5, 8), "MK1": ("n", 5, 0.5, 1), "MK2": ("n", 5, 0.5, 1),
    "MP1": ("p", 4, 2, 1), "MP2": ("p", 4, 2, 1),
    "MCN": ("n", 0.5, 0.13, 1), "MCP": ("p", 0.5, 0.13, 1),
    "MSP": ("p", 0.15, 4, 1), "MS1": ("n", 10, 0.5, 2), "MS2": ("n", 8, 0.13, 2),
    "MP3": ("p", 4, 2, 1), "MNB": ("n", 40, 0.5, 8),
    "MP4": ("p", 4, 2, 1), "MNC1": ("n", 24, 0.13, 4), "MNC2": ("n", 20, 0.5, 4),
    "MSQ": ("n", 40, 0.5, 8), "MCQ": ("n", 20, 0.13, 4), "MPD": ("p", 8, 1, 4), "MPO": ("p", 8, 1, 4),
    "MP5": ("p", 4, 2, 1), "MNR": ("n", 20, 1, 5), "MRP": ("n", 12, 1, 3),
    "MPF": ("p", 16, 1, 4), "MFO": ("p", 20, 0.25, 4),
    "MGIN": ("n", 1, 0.13, 1), "MGIP": ("p", 2, 0.13, 1), "MGHN": ("n", 2, 0.13, 1), "MGHP": ("p", 20, 0.13, 4),
    "MGLN": ("n", 2, 0.13, 1), "MGLP": ("p", 20, 0.13, 4),
}
# THE SPLIT CASCODE on M1's drains, fingers of 3 um x 0.13 um: name: (gate, drain, fingers)
CASCODE = {"M2A": ("CG", "D", 15), "M2B": ("GH", "D", 45), "M2S": ("GL", "VDD", 45)}
FINGER = (3, 0.13)
# drawn as two halves, NAMEa and NAMEb, for a common centroid
for _name in ("MN2", "MSQ", "MNB", "MRPD"):
    _kind, _w, _l, _ng = MOS.pop(_name)
    MOS[_name + "a"] = MOS[_name + "b"] = (_kind, _w / 2, _l, _ng // 2)
# drawn as one device, drains shared out ABBA over its four drain strips
PAIRS = {"MPD/MPO": ("MPD", "MPO", "ABBA")}
# name: (kind, w um, total l um, segments)
RES = {"RG": ("rhigh", 0.5, 3.4, 2), "RCG": ("rsil", 1, 28, 2), "RB": ("rhigh", 0.5, 11, 2)}
# RREF and R_out's twelve: one rhigh unit each, side by side, RREF in the middle
UNIT = ("rhigh", 0.5, 3)
UNITS = [f"ROUT{i}" for i in range(1, 7)] + ["RREF"] + [f"ROUT{i}" for i in range(7, 13)]
# name: side um
CAP = {"CEXT": 7.4, "CCG": 26, "CB3": 36, "CGH": 22.5, "CGL": 22.5, "CTT": 6.5, "CTB": 6.3, "CSQ": 5, "CF": 5.8, "CK1": 10, "CK2": 6, "CK3": 13}

# WIRING (drain, gate, source; bulk is the row's well or substrate)
NETS = {
    "M1": ("DM", "G", "S"), "M3": ("IB", "IB", "VSS"),
    "MIR": ("REP_ENB", "REP_EN", "VSS"), "MIRP": ("REP_ENB", "REP_EN", "VDD"),
    "MRSN": ("IB", "REP_EN", "RGATE"), "MRSP": ("IB", "REP_ENB", "RGATE"),
    "MROFF": ("RGATE", "REP_ENB", "VSS"), "MR": ("RDM", "RGATE", "S"), "MRC": ("RD", "CG", "RDM"),
    "MRPD": ("RD", "RD", "VDD"), "MRPO": ("IREP", "RD", "VDD"), "MRPU": ("RD", "REP_EN", "VDD"),
    "MIE": ("DET_ENB", "DET_EN", "VSS"), "MIEP": ("DET_ENB", "DET_EN", "VDD"),
    "MN1": ("NREF", "NREF", "VSS"), "MN2": ("N2D", "NREF", "NS"),
    "MK1": ("NCAS", "NCAS", "NREF"), "MK2": ("PREF", "NCAS", "N2D"),
    "MP1": ("NCAS", "PREF", "VDD"), "MP2": ("PREF", "PREF", "VDD"),
    "MCN": ("NREF", "DET_ENB", "VSS"), "MCP": ("PREF", "DET_EN", "VDD"),
    "MSP": ("KICK", "VSS", "DET_EN"), "MS1": ("KICK", "NREF", "VSS"), "MS2": ("NCAS", "KICK", "PREF"),
    "MP3": ("NB", "PREF", "VDD"), "MNB": ("NB", "NB", "VSS"), "MP4": ("VC", "PREF", "VDD"),
    "MNC1": ("VC", "VC", "VC2"), "MNC2": ("VC2", "VC2", "VSS"),
    "MSQ": ("SQD", "TAP", "VSS"), "MCQ": ("SQ", "VC", "SQD"), "MPD": ("SQ", "SQ", "VDD"), "MPO": ("VRC", "SQ", "VDD"),
    "MP5": ("NR", "PREF", "VDD"), "MNR": ("NR", "NR", "VSS"), "MRP": ("VRC", "NR", "VSS"),
    "MPF": ("VDET", "PREF", "VDD"), "MFO": ("VSS", "VRC", "VDET"),
    "MGIN": ("GB", "GAIN", "VSS"), "MGIP": ("GB", "GAIN", "VDD"), "MGHN": ("GH", "GB", "VSS"),
    "MGHP": ("GH", "GB", "CG"), "MGLN": ("GL", "GAIN", "VSS"), "MGLP": ("GL", "GAIN", "CG"),
    "RG": ("IB", "G"), "RCG": ("VDD", "CG"), "RB": ("NB", "TAP"),
    "CEXT": ("G", "S"), "CCG": ("CG", "VSS"), "CB3": ("IB", "VSS"), "CTT": ("D", "TAP"),
    "CTB": ("TAP", "VSS"), "CSQ": ("SQ", "VDD"), "CF": ("VRC", "VSS"), "CK1": ("PREF", "DET_ENB"),
    "CK2": ("NCAS", "DET_EN"), "CK3": ("NREF", "DET_EN"), "CGH": ("GH", "VSS"), "CGL": ("GL", "VSS"),
}

# FLOORPLAN
# ("dummy", NAME): one finger of NAME's, shorted to VSS; "tie": the row's rail up to its track
NROW = [("dummy", "M3"), "M3", "MR", ("dummy", "MR"), "MRC", "MRSN", "MROFF", "MIR", "MGIN", "MGHN", "MGLN", "tie",
        "MIE", "MCN", "MS2", "MS1", "MK1", ("dummy", "MN2a"), "MN2a", "MN1", "MN2b", ("dummy", "MN2b"), "MK2", "tie",
        "MNC2", "MNC1", "MCQ", "tie",
        ("dummy", "MSQa"), "MSQa", "MNBa", "MNBb", "MSQb", ("dummy", "MSQb"), "tie",
        ("dummy", "MNR"), "MNR", "MRP", ("dummy", "MRP"), "tie"]
PROW = ["MIRP", "MGIP", "MGHP", "MGLP", "MRSP", "MRPU", "MRPDa", "MRPO", "MRPDb", "MIEP", "MCP", "MSP", "MP1", "MP2", "MP3", "MP4", "MP5", "MPF", "MPD/MPO"]
FOLLOWER = ["tie", "MFO"]  # in its own NWell on VDET, past the VDD well
WELL_GAP = 4  # slots skipped: 2.05 um between the wells, NW.b1 asks 1.8 um
# over the pair, above the channel: CB3, then CGH over the cascode, its top plate straight above GH's bar
LEFT = ["CB3", "CGH"]
# RF ends nearest the pair; CCG third, its top plate as near M2 as the pair's other ends allow; CGL last,
# in the room that the follower's well leaves at the right
TOP = ["RG", "CTT", "CCG", "CTB", "RCG", "CSQ", "CF", "RB", "CK2", "CK1", "CK3", "CGL"]
# channel tracks, bottom up
# NS and VRC lowest: the resistors below rise to them under the drops from above.
# G between two nets that stop short of the pair, so that its track has no neighbour over it.
TRACKS = ["NS", "VRC", "D", "VSS", "IB", "S", "CG", "RGATE", "G", "RDM", "REP_EN", "REP_ENB", "DET_EN",
          "DET_ENB", "KICK", "NREF", "NCAS", "N2D", "VC2", "VC", "SQD", "TAP", "NB", "NR", "SQ", "PREF", "VDET",
          "RD", "IREP", "GAIN", "GB", "GH", "GL"]
PORTS = ["G", "S", "D", "IB", "DET_EN", "VDET", "REP_EN", "IREP", "GAIN"]  # VDD on TopMetal2, VSS on its rail

# LAYERS
ACTIV, POLY, CONT, METAL = (1, 0), (5, 0), (6, 0), {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
NWELL, TOPVIA1, TOPMETAL1, EXTBLOCK, SALBLOCK = (31, 0), (125, 0), (126, 0), (111, 0), (28, 0)
TOPVIA2, TOPMETAL2 = (133, 0), (134, 0)

PITCH = 1.2  # slot pitch; PMOS slots sit half a pitch over
RAIL = (-2.2, -1.2)  # row-local tap rail
TW = 0.3  # track and riser width
# THE REPLICA'S OWN BRANCH: up to 0.8 mA in replica mode (eight of M1's 60 fingers at 6 mA), against
# 2 mA/um of Metal2 to Metal4 and 0.4 mA a cut (tech LEF). Its tracks are 0.8 um of Metal4, and the
# pins that carry it have 0.8 um straps, a 0.8 um Metal3 riser and 2 x 2 cuts of Via2 and of Via3:
# 0.5 of the limits.
WIDE = 0.8
TRACK_W = {"RDM": WIDE, "RD": WIDE}
WIDE_PINS = {"MR": "d", "MRC": "sd", "MRPDa": "d", "MRPDb": "d"}  # RDM: MR's drain, MRC's source; RD
RISER_SHIFT = 0.25  # each wide riser off its slot's centre, 0.3 um clear of the P row's risers

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")


def snap(value):
    return round(value / 0.005) * 0.005


def put(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def vias(layer, x0, y0, x1, y1, size=0.19, pitch=0.48, enc=0.05):
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    nx, ny = (max(1, int((span - 2 * enc - size) / pitch + 1e-6) + 1) for span in (x1 - x0, y1 - y0))
    cx, cy = (x0 + x1) / 2 - (nx - 1) * pitch / 2, (y0 + y1) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(cx + i * pitch - size / 2), snap(cy + j * pitch - size / 2)
            put(layer, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, low, high):
    for level in range(low, high + 1):
        put(METAL[level], x0, y0, x1, y1)
        if level < high:
            vias(VIA[level], x0, y0, x1, y1)


def topvia(x0, y0, x1, y1):
    """TopVia1 over a Metal5 pad; the caller draws TopMetal1 0.42 um round it."""
    put(METAL[5], x0, y0, x1, y1)
    vias(TOPVIA1, x0, y0, x1, y1, 0.42, 0.84, 0.1)


def pcell(name, trans, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


def boxes(cell, layer):
    """Merged shapes of one layer of a device, in its own um, left to right."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return sorted((box.to_dtype(layout.dbu) for box in (poly.bbox() for poly in region.merged().each())), key=lambda b: (b.left, b.bottom))


def um(value):
    return f"{value:g}u"


# CHANNEL
class Channel:
    def __init__(self, y0):
        self.y, self.w = {}, {}
        for net in TRACKS:  # 0.3 um between tracks
            self.w[net] = TRACK_W.get(net, TW)
            self.y[net] = y0 + self.w[net] / 2
            y0 += self.w[net] + 0.3
        self.top = y0
        self.xs = {net: [] for net in TRACKS}
        self.lines = []

    def riser(self, net, x, y0, y1, level=3, width=TW):
        """A vertical from a pin (y0..y1) to its track, on Metal3 or Metal5."""
        t, tw = self.y[net], self.w[net]
        y0, y1 = min(y0, y1, t - tw / 2), max(y0, y1, t + tw / 2)
        for other in self.lines:  # a check, not a router: verticals of two nets must not meet
            if other[0] == level and other[1] != net and x - width / 2 < other[3] + 0.25 and other[2] < x + width / 2 + 0.25 \
                    and y0 < other[5] and other[4] < y1:
                raise SystemExit(f"{net} at x={x:g} meets {other[1]} on Metal{level}")
        # a riser that overlaps one of its own net's at the track shares that one's cuts: two arrays
        # side by side would merge into cuts of the wrong size
        joined = any(other[0] == level and other[1] == net and x - width / 2 < other[3] and other[2] < x + width / 2
                     and other[4] <= t <= other[5] for other in self.lines)
        self.lines.append((level, net, x - width / 2, x + width / 2, y0, y1))
        put(METAL[level], x - width / 2, y0, x + width / 2, y1)
        if not joined:
            vias(VIA[level if level == 3 else 4], x - width / 2, t - tw / 2, x + width / 2, t + tw / 2)
        self.xs[net] += [x - width / 2, x + width / 2]

    def draw(self):
        for net, xs in self.xs.items():
            if xs:
                put(METAL[4], min(xs) - 0.1, self.y[net] - self.w[net] / 2, max(xs) + 0.1, self.y[net] + self.w[net] / 2)


# ROWS
class Row:
    """A row of MOS: gates toward the channel, sources toward the rail. The PMOS row is mirrored."""

    def __init__(self, base, mirror, rail, x0, offset):
        self.base, self.sign, self.rail, self.slot, self.x0, self.offset = base, -1 if mirror else 1, rail, 0, x0, offset
        self.trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(0, base))

    def y(self, local):
        return self.base + self.sign * local

    def put(self, layer, x0, y0, x1, y1):
        put(layer, x0, self.y(y0), x1, self.y(y1))

    def vias(self, layer, x0, y0, x1, y1):
        vias(layer, x0, self.y(y0), x1, self.y(y1))

    def xslot(self, k):
        return self.x0 + self.offset + PITCH * k

    def span(self, width, pins):
        n = max(pins, math.ceil((width + 0.7) / PITCH))
        first, self.slot = self.slot, self.slot + n
        return [self.xslot(first + i) for i in range(n)]


def mos(row, channel, name, finger=None):
    """One MOS in a row: widened strips, a contacted gate bar, source and drain straps on Metal2, pins on Metal3."""
    if name == "tie":
        (x,) = row.span(0, 1)
        row.vias(VIA[2], x - 0.15, RAIL[0] + 0.3, x + 0.15, RAIL[1] - 0.3)
        channel.riser(row.rail, x, row.y(RAIL[0] + 0.2), row.y(RAIL[1] - 0.2))
        return
    drains = None  # drain strips shared out between two devices of one gate and source
    if finger:
        (kind, w, l, ng), nets = finger, None
    elif name in PAIRS:
        first, second, pattern = PAIRS[name]
        (kind, w, l, ng), nets = MOS[first], dict(zip("dgs", NETS[first]))
        w, ng = 2 * w, 2 * ng
        nets["e"] = NETS[second][0]
        drains = ["d" if side == "A" else "e" for side in pattern]
        assert len(drains) == ng // 2 and NETS[first][1:] == NETS[second][1:]
    else:
        kind, w, l, ng = MOS[name]
        nets = dict(zip("dgs", NETS[name if name in NETS else name[:-1]]))
    pins = [] if nets is None else [term for term in "gdes" if term in nets and not (term == "s" and nets["s"] == row.rail)]
    params = dict(w=um(w), l=um(l), ng=ng)
    probe = layout.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev", {k: str(v) for k, v in params.items()})
    width = probe.dbbox_per_layer(layout.layer(*ACTIV)).width()
    slots = row.span(width, len(pins))
    left, right = slots[0] - 0.45, slots[-1] + 0.45
    x = snap((left + right) / 2 - width / 2)
    cell = pcell("nmos" if kind == "n" else "pmos", row.trans * db.DTrans(db.DVector(x, 0)), **params)
    h = cell.dbbox_per_layer(layout.layer(*ACTIV)).height()
    strips = [b.center().x + x for b in boxes(cell, METAL[1])]
    fingers = [b.moved(x, 0) for b in boxes(cell, POLY)]
    bottom = min(0, h - 0.9)  # short fingers: strips run on past the diffusion to fit both straps (M2.e)
    for cx in strips:
        row.put(METAL[1], cx - 0.13, bottom, cx + 0.13, h)
    # GATE BAR
    for f in fingers:
        row.put(POLY, f.left, f.top - 0.01, f.right, h + 0.22)
    centres = [f.center().x for f in fingers]
    row.put(POLY, centres[0] - 0.15, h + 0.22, centres[-1] + 0.15, h + 0.52)
    for cx in centres:
        row.put(CONT, cx - 0.08, h + 0.29, cx + 0.08, h + 0.45)
    row.put(METAL[1], left, h + 0.22, right, h + 0.52)
    if nets is None:  # dummy: all on VSS
        row.put(METAL[2], left, RAIL[1] - 0.1, right, h + 0.52)
        for cx in strips:
            row.vias(VIA[1], cx - 0.1, bottom, cx + 0.1, bottom + 0.3)
        row.vias(VIA[1], left, h + 0.22, right, h + 0.52)
        return
    # STRAPS
    wide = WIDE_PINS.get(name, "")
    straps = {"s": (bottom, bottom + (WIDE if "s" in wide else 0.3)), "d": (h - (WIDE if "d" in wide else 0.3), h)}
    owner = {cx: "s" for cx in strips[0::2]}
    owner.update(zip(strips[1::2], drains or ["d"] * len(strips[1::2])))
    if drains:  # the second drain's strap between the other two
        straps["e"] = (snap((bottom + h) / 2 - 0.15), snap((bottom + h) / 2 + 0.15))
        assert straps["e"][0] - straps["s"][1] >= 0.21 and straps["d"][0] - straps["e"][1] >= 0.21
    for term, (y0, y1) in straps.items():
        row.put(METAL[2], left, y0, right, y1)
        for cx in strips:
            if owner[cx] == term:
                row.vias(VIA[1], cx - 0.1, y0, cx + 0.1, y1)
    if nets["s"] == row.rail:
        row.put(METAL[2], left, RAIL[1] - 0.1, right, bottom + 0.3)
    # PINS
    for term, sx in zip(pins, slots):
        y0, y1 = straps.get(term, (h + 0.22, h + 0.52))
        if term == "g":
            row.vias(VIA[1], sx - 0.15, y0, sx + 0.15, y1)
            row.put(METAL[2], sx - 0.25, y0, sx + 0.25, y1)
        width, rx = TW, sx
        if term in WIDE_PINS.get(name, ""):  # wide, and off the slot's centre: 0.3 um from the P row's risers
            width, rx = WIDE, sx + RISER_SHIFT
        row.vias(VIA[2], rx - width / 2, y0, rx + width / 2, y1)
        channel.riser(nets[term], rx, min(row.y(y0), row.y(y1)), max(row.y(y0), row.y(y1)), width=width)
    return cell


def taps(row, x0, x1, kind, metal2=True, dy=0.0):
    """A tap rail under the row: ptap1 or ntap1 (1 um wide for NBL.a), Metal2 over it; dy moves it down."""
    length = snap(x1 - x0)
    y0 = min(row.y(RAIL[0]), row.y(RAIL[1])) - dy
    pcell("ptap1" if kind == "n" else "ntap1", db.DTrans(db.DTrans.R90, db.DVector(x1, y0)), w="1u", l=um(length))
    put(METAL[1], x0 + 0.2, y0 + 0.08, x1 - 0.2, y0 + 0.92)
    if metal2:
        put(METAL[2], x0, y0, x1, y0 + 1.0)
        vias(VIA[1], x0 + 0.3, y0 + 0.1, x1 - 0.3, y0 + 0.9)


# RESISTORS
def resistor(name, x, y, mirror):
    """Straight PCell segments in series, joined by Metal1; both ends on the channel side."""
    kind, w, total, count = RES[name]
    pitch = {"rsil": 0.5, "rhigh": 0.7}[kind] + w
    seg = snap(total / count)
    sign = -1 if mirror else 1
    heads, blocks = [], {EXTBLOCK: db.DBox(), SALBLOCK: db.DBox()}
    for i in range(count):
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x + i * pitch, y))
        cell = pcell(kind, trans, w=um(w), l=um(seg))
        ends = [trans * b for b in boxes(cell, METAL[1])]
        heads.append(sorted(ends, key=lambda b: sign * b.bottom))
        for layer in blocks:
            for b in boxes(cell, layer):
                blocks[layer] += trans * b
    # One block layer over the chain: the segments' own would leave gaps under EXTB.b and Sal.b
    for layer, b in blocks.items():
        if not b.empty():
            put(layer, b.left, b.bottom, b.right, b.top)
    for i in range(count - 1):
        a, b = heads[i][1 if i % 2 == 0 else 0], heads[i + 1][1 if i % 2 == 0 else 0]
        put(METAL[1], a.left, a.bottom, b.right, a.top)
    pins = []
    for head, net in zip((heads[0][0], heads[-1][0]), NETS[name]):
        cx = head.center().x
        near = head.bottom if sign > 0 else head.top
        y0, y1 = near - sign * 0.75, near - sign * 0.2
        put(METAL[1], cx - 0.25, near + sign * 0.05, cx + 0.25, y0)
        stack(cx - 0.25, y0, cx + 0.25, y1, 1, 5)
        pins.append((net, cx, y0, y1))
    return pins, x + count * pitch


def units(channel, x, y):
    """RREF among R_out's units, a shorted dummy at each end; heads toward the rail above."""
    kind, w, l = UNIT
    names = ["dummy"] + UNITS + ["dummy"]
    chain = ["VRC"] + [f"RO{i}" for i in range(1, 12)] + ["VSS"]
    heads, blocks = {}, {EXTBLOCK: db.DBox(), SALBLOCK: db.DBox()}
    for i, name in enumerate(names):
        trans = db.DTrans(db.DTrans.M0, db.DVector(x + i * (0.7 + w), y))
        cell = pcell(kind, trans, w=um(w), l=um(l))
        near, far = sorted((trans * b for b in boxes(cell, METAL[1])), key=lambda b: -b.bottom)
        if name == "dummy":
            nets = ("VSS", "VSS")
        elif name == "RREF":
            nets = ("VSS", "NS")
        else:  # R_out's units in series, turning at alternate ends
            k = int(name[4:])
            nets = (chain[k - 1], chain[k]) if k % 2 else (chain[k], chain[k - 1])
        for head, net in zip((near, far), nets):
            heads.setdefault(net, []).append((i, head, head is near))
        for layer in blocks:
            for b in boxes(cell, layer):
                blocks[layer] += trans * b
    for layer, b in blocks.items():
        put(layer, b.left, b.bottom, b.right, b.top)
    for net, ends in heads.items():
        if net == "VSS":
            for i, head, near in ends:
                if near:
                    put(METAL[1], head.left, head.bottom, head.right, RAIL[0] + 0.5)
                else:  # a dummy's far end: Metal2 over its body to the near end
                    other = next(h for j, h, n in ends if j == i and n)
                    put(METAL[2], head.left, head.bottom, head.right, other.top)
                    vias(VIA[1], head.left, head.bottom, head.right, head.top)
                    vias(VIA[1], other.left, other.bottom, other.right, other.top)
        elif net in ("VRC", "NS"):  # a pad beside the head, a stack and a Metal5 riser to the track
            ((i, head, near),) = ends
            cx = head.center().x
            if near:
                y0, y1 = head.top + 0.2, head.top + 0.75
                put(METAL[1], cx - 0.25, head.top - 0.05, cx + 0.25, y1)
            else:
                y0, y1 = head.bottom - 0.75, head.bottom - 0.2
                put(METAL[1], cx - 0.25, y0, cx + 0.25, head.bottom + 0.05)
            stack(cx - 0.25, y0, cx + 0.25, y1, 1, 5)
            channel.riser(net, cx, y0, y1, level=5, width=0.5)
        else:
            (i, a, _), (j, b, _) = sorted(ends, key=lambda e: e[0])
            if j == i + 1:
                put(METAL[1], a.left, a.bottom, b.right, a.top)
            else:  # over RREF's head on Metal2
                put(METAL[2], a.left, a.bottom, b.right, a.top)
                vias(VIA[1], a.left, a.bottom, a.right, a.top)
                vias(VIA[1], b.left, b.bottom, b.right, b.top)


# CAPACITORS
def capacitor(name, x, y, flip=False):
    """A cmim with its pads below it: top plate through TopMetal1 and TopVia1, bottom plate as Metal5."""
    side = CAP[name]
    pcell("cmim", db.DTrans(db.DVector(x + 0.6, y + 2.4)), w=um(side), l=um(side))
    mim = y + 2.4
    plate, bottom = NETS[name]
    inset = min(1.0, side / 2 - 1.5)
    px, bx = x + 0.6 + inset, x + 0.6 + side - inset - 0.8
    if flip:  # top plate's pad on the right
        px, bx = x + 0.6 + side - inset - 1.7, x + 0.6 + inset
    put(TOPMETAL1, px, mim + 1.0, px + 1.7, mim - 2.2)
    topvia(px + 0.54, mim - 1.88, px + 1.16, mim - 1.26)
    put(METAL[5], bx, mim - 0.6, bx + 0.8, mim - 1.26)
    return [(plate, px + 0.85, mim - 1.88, mim - 1.26, 0.62), (bottom, bx + 0.4, mim - 1.26, mim - 0.6, 0.8)], x + side + 1.2 + 2.0


def drop(channel, net, x, y0, y1, width, vdd_rail):
    """A Metal5 line from a passive's pad to its track, or a stack onto the VDD rail."""
    if net == "VDD":
        bottom, top_, left, right = vdd_rail
        if not left + 0.3 <= x <= right - 0.3:
            raise SystemExit(f"VDD pad at x={x:g} is off the VDD rail ({left:g} to {right:g})")
        put(METAL[5], x - width / 2, bottom + 0.2, x + width / 2, y1)
        stack(x - 0.3, bottom + 0.2, x + 0.3, top_ - 0.2, 2, 5)
        return
    channel.riser(net, x, y0, y1, level=5, width=width)


def cascode_fingers():
    """The device of each cascode finger, left to right. Two fingers share each drain strip, so a pair
    never mixes the steering device (drain VDD) with the other two (drain D). The unit is M2A : M2B : M2S
    over their common divisor (1 : 3 : 3), drawn mirrored in twos, A B B B S S S S S S B B B A: each
    device's centroid is the unit's centre, so a linear gradient along the row moves the three alike
    and the low-gain ratio M2A : M2S and the high-gain sum M2A + M2B hold. An odd number of units
    leaves one half unit, drawn reversed at the left end, S S S B B B A, whose first S is alone on the
    end drain strip: M2A's centroid then lies a third of a finger (0.17 um) off M2S's."""
    unit = math.gcd(*(count for _, _, count in CASCODE.values()))
    half = [name for name, (_, _, count) in CASCODE.items() for _ in range(count // unit)]
    fingers = half[::-1] * (unit % 2) + (half + half[::-1]) * (unit // 2)
    for k in range(1, len(fingers) - 1, 2):
        if CASCODE[fingers[k]][1] != CASCODE[fingers[k + 1]][1]:
            raise SystemExit(f"cascode fingers {k} and {k + 1} ({fingers[k]}, {fingers[k + 1]}) would share a drain strip")
    return fingers


def build(path):
    # RF PAIR AND CEXT: the island at the left. Sign-off extracts C only, so each feed's series
    # resistance is the layout's own: every level of the G, S, D and CG feeds is an array of cuts.
    # Each added fF on G (to S, VSS, and twice over to DM by Miller) moves the input match by about
    # 0.25 % of Ct, so the feeds keep away from S, DM and the tap rail where they run along M1.
    channel = Channel(10.3)
    # Cext keeps its top plate's right and lower edges at any size, where the TopMetal1 strap from G
    # lands (a nearer corner breaks TM1.a), and S keeps the Metal5 plate of a 9.5 um cap, on which
    # the Via4 array under the whole island lands.
    cext = layout.create_cell("cmim", "SG13_dev", {"w": um(CAP["CEXT"]), "l": um(CAP["CEXT"])})
    plate = cext.dbbox_per_layer(layout.layer(*TOPMETAL1))
    top.insert(db.DCellInstArray(cext.cell_index(), db.DTrans(db.DVector(snap(9.76 - plate.right), snap(-2.96 - plate.bottom)))))
    put(METAL[5], 0.0, -3.9, 10.7, 6.8)
    # M1: gate bars contacted at both ends, joined at both sides
    xm1 = 13.5
    m1 = pcell("nmos", db.DTrans(db.DVector(xm1, 0)), w=um(MOS["M1"][1]), l=um(MOS["M1"][2]), ng=MOS["M1"][3])
    w1 = m1.dbbox_per_layer(layout.layer(*ACTIV)).width()
    s1 = [b.center().x + xm1 for b in boxes(m1, METAL[1])]
    f1 = [b.moved(xm1, 0) for b in boxes(m1, POLY)]
    for f in f1:
        put(POLY, f.left, -0.23, f.right, 3.23)
    for y0 in (-0.52, 3.22):
        put(POLY, f1[0].center().x - 0.15, y0, f1[-1].center().x + 0.15, y0 + 0.3)
        for f in f1:
            put(CONT, f.center().x - 0.08, y0 + 0.07, f.center().x + 0.08, y0 + 0.23)
    # G: Metal1 bars, the lower one strapped by Metal2 with two rows of Via1 along it. G comes down
    # from TopMetal1 in one block of every level under the middle of M1, below the tap rail (which is
    # Metal1 only under the island), and the strap spreads it both ways. The block's place costs no
    # area; a stack along the whole bar gave 3 fF a level of sidewall to S and to the rail. The upper
    # bar is Metal1 alone, fed round the side joins: DM's Metal2 risers cross it, and Metal2 pads
    # between them with a strap over them added 12 fF from G to DM, which Miller doubles.
    gl, gr, xc = xm1 - 0.6, xm1 + w1 + 0.6, snap(xm1 + w1 / 2)
    put(METAL[1], gl, -1.07, gr, -0.22)  # 0.71 um over the rail's Metal1, 0.22 um under the strips
    put(METAL[1], gl, 3.22, gr, 3.7)
    put(METAL[1], gl - 0.3, -1.07, gl + 0.3, 3.7)  # side joins
    put(METAL[1], gr - 0.3, -1.07, gr + 0.3, 3.7)
    put(METAL[2], gl, -1.07, gr - 0.3, -0.3)  # two rows of Via1; 0.75 um from S's Metal2
    vias(VIA[1], gl, -1.07, gr - 0.3, -0.3)
    block = (xc - 4.0, -5.5, xc + 4.0, -1.07)  # 155 cuts a level, 36 of TopVia1
    put(METAL[2], block[0], block[1], block[2], -0.3)
    stack(*block, 2, 5)
    put(TOPMETAL1, *block)
    put(TOPMETAL1, 8.0, block[1], block[0], -2.6)  # from Cext's top plate
    vias(TOPVIA1, block[0] + 0.32, block[1] + 0.32, block[2] - 0.32, block[3] - 0.32, 0.42, 0.84, 0.1)
    put(METAL[2], gl - 0.3, 3.22, gl + 0.3, 3.7)
    vias(VIA[1], gl - 0.3, 3.22, gl + 0.3, 3.7)
    vias(VIA[2], gl - 0.3, 3.22, gl + 0.3, 3.7)
    channel.riser("G", gl, 3.22, 3.7)
    # S: Cext's bottom plate is S; Metal2 to Metal4 under it, joined to it by 315 cuts a level, and
    # straps of Metal2 to Metal5 on over M1's sources (6.8 mA at ff_cold in replica mode; 7 um of
    # straps carry 14 mA). Metal2 starts 0.45 um up, 0.75 um from G's strap. Source strips widened
    # to 0.26 um where Via1 lands.
    for level in (2, 3, 4):
        put(METAL[level], 0.3, -0.96, 10.4, 6.5)
        vias(VIA[level], 0.3, -0.96, 10.4, 6.5)
    for level in (2, 3, 4, 5):
        put(METAL[level], 0.3, 0.45 if level == 2 else 0.05, xm1 + w1, 1.9)
    for cx in s1[0::2]:
        put(METAL[1], cx - 0.13, 0.05, cx + 0.13, 1.9)
        vias(VIA[1], cx - 0.1, 0.45, cx + 0.1, 1.9)
    vias(VIA[2], xm1, 0.45, xm1 + w1, 1.9)
    vias(VIA[3], xm1, 0.05, xm1 + w1, 1.9)
    vias(VIA[4], xm1, 0.05, xm1 + w1, 1.9)
    # S rises from Cext's Metal3 plate, left of the cascode row, which covers M1's right end
    channel.riser("S", 10.0, 5.5, 6.5)
    # LEFT OF THE ISLAND'S TOP, over the channel: CB3, then CGH, whose top plate sits over GH's bar
    x, left = 0.0, {}
    for name in LEFT:
        left[name] = x
        pins, x = capacitor(name, x, channel.top + 0.5, flip=name == "CB3")  # IB's pad nearest its track's far end
        for net, cx, y0, y1, width in pins:
            drop(channel, net, cx, y0, y1, width, None)
            if net == "GH":
                xgh = cx
    # THE SPLIT CASCODE: M2A, M2B and M2S in one row of 3 um fingers on M1's drains (cascode_fingers),
    # all of one orientation, and a dummy finger past each end, two poly pitches out, all on VSS as the
    # rows' dummies are (the kit's LVS drops a device whose terminals are all on one net).
    order = cascode_fingers()
    gates = [CASCODE[name][0] for name in order]
    strips = ["DM" if k % 2 == 0 else CASCODE[order[k - 1]][1] for k in range(1, len(order) + 2)]
    m2 = layout.create_cell("nmos", "SG13_dev", {"w": um(FINGER[0] * len(order)), "l": um(FINGER[1]), "ng": str(len(order))})
    s2 = [b.center().x for b in boxes(m2, METAL[1])]
    assert len(s2) == len(strips)
    xm2 = snap(s1[3] - s2[1])  # strip on strip: DM's strips on M1's drains
    top.insert(db.DCellInstArray(m2.cell_index(), db.DTrans(db.DVector(xm2, 4.3))))
    s2 = [cx + xm2 for cx in s2]
    f2 = [b.moved(xm2, 4.3) for b in boxes(m2, POLY)]
    w2 = m2.dbbox_per_layer(layout.layer(*ACTIV)).width()
    dummies = []
    for xdum in (xm2 - 0.21 - 0.81, xm2 + w2 + 0.21):
        cell = pcell("nmos", db.DTrans(db.DVector(snap(xdum), 4.3)), w=um(FINGER[0]), l=um(FINGER[1]), ng=1)
        (f,) = [b.moved(snap(xdum), 4.3) for b in boxes(cell, POLY)]
        cx = f.center().x
        put(POLY, f.left, f.top - 0.01, f.right, 7.52)
        put(POLY, cx - 0.15, 7.52, cx + 0.15, 7.82)
        put(CONT, cx - 0.08, 7.59, cx + 0.08, 7.75)
        put(METAL[1], snap(xdum) + 0.07, 6.9, snap(xdum) + 0.74, 8.4)  # both strips onto the gate head
        stack(cx - 0.15, 7.9, cx + 0.15, 8.4, 1, 5)
        channel.riser("VSS", cx, 7.9, 8.4, level=5, width=0.3)
        dummies.append(cx)
    xr = s2[-1] + 0.13
    # DM: M1's drains and the cascode's sources on a bar of Metal2 to Metal4. The row runs 24 um past M1,
    # so up to 0.45 of M1's current (2.7 mA at 6 mA) runs along the bar at M1's end: three levels of
    # 0.55 um. Past G's side join the bar widens down to 1.6 um; over M1 it keeps off G's upper bar.
    # Strips stay 0.16 um (wider ones add to the finger-to-finger capacitance) but where the current
    # needs more at 1 mA/um: 0.2 mA a drain strip of M1's, 0.12 mA a source strip of the cascode's.
    for level in (2, 3, 4):
        put(METAL[level], xm1, 2.4, xr, 2.95)
        put(METAL[level], gr + 0.6, 2.4, xr, 4.0)
        if level < 4:
            vias(VIA[level], xm1, 2.4, gr + 0.3, 2.95)
            vias(VIA[level], gr + 0.6, 2.4, xr, 4.0)
    for cx in s1[1::2]:
        put(METAL[1], cx - 0.13, 2.0, cx + 0.13, 2.95)
        vias(VIA[1], cx - 0.1, 2.4, cx + 0.1, 2.95)
    # D AND THE STEERING FEED: two straps over the drains' upper half, VDD nearer the sources, each
    # strip through Via1 to its own strap and under the other. VDD carries 3/4 of the core current in
    # low gain (4.5 mA at 6 mA): Metal2 to Metal5, two cuts a strip, TopVia1 all along into TopMetal1
    # pads and TopVia2 into the VDD port's TopMetal2 bus. D keeps Metal2 and Metal3 (the pin) so that
    # it adds little to the output's capacitance, and rises on a 2 um Metal5 line to its track.
    straps = {"VDD": (5.65, 6.47), "D": (6.72, 7.3)}
    for cx, net in zip(s2, strips):
        if net == "DM":
            put(METAL[1], cx - 0.13, 4.3, cx + 0.13, 5.7)
            put(METAL[2], cx - 0.13, 2.4, cx + 0.13, 5.35)
            vias(VIA[1], cx - 0.1, 4.3, cx + 0.1, 5.35)
        else:
            put(METAL[1], cx - 0.13, 5.65, cx + 0.13, 7.3)
            vias(VIA[1], cx - 0.1, straps[net][0], cx + 0.1, straps[net][1])
    for net, (y0, y1) in straps.items():
        xs = [cx for cx, other in zip(s2, strips) if other == net]
        stack(min(xs) - 0.13, y0, max(xs) + 0.13, y1, 2, 5 if net == "VDD" else 3)
    xd = min((cx for cx, net in zip(s2, strips) if net == "D"), key=lambda cx: abs(cx - (xm2 + 16.0)))
    stack(xd - 1.0, 6.72, xd + 1.0, 7.3, 3, 5)
    channel.riser("D", xd, 6.72, 7.3, level=5, width=2.0)
    # GATES: each finger's own contacted head and a Metal1 stub up to its net's bar, which is strapped on
    # Metal2 to Metal4 with a cut at every stub and arrays between the levels (review E1). Each bar is fed
    # from its MIM's top plate by TopMetal1 onto a Metal5 pad over the three bars, through TopVia1 and
    # Via4 into its own bar: GH in the row under CGH's plate, CG and GL past its right end.
    bars = {"CG": (7.9, 8.4), "GH": (8.7, 9.2), "GL": (9.5, 10.0)}
    x0 = snap(left["CGH"] + 0.6 + CAP["CGH"] + 1.2)  # CGH's TopMetal1 plate ends 0.54 um inside the MIM
    xgl = max(x0 + 5.6, snap(dummies[1] + 0.75))  # 1.7 um of TopMetal1 past CG's, 0.6 um of Metal5 past the dummy's
    columns = {"GH": (snap(xgh - 1.5), snap(xgh + 1.5)), "CG": (x0, x0 + 3.9), "GL": (xgl, xgl + 3.0)}
    for f, net in zip(f2, gates):
        cx = f.center().x
        put(POLY, f.left, f.top - 0.01, f.right, 7.52)
        put(POLY, cx - 0.15, 7.52, cx + 0.15, 7.82)
        put(CONT, cx - 0.08, 7.59, cx + 0.08, 7.75)
        y0, y1 = bars[net]
        put(METAL[1], cx - 0.13, 7.52, cx + 0.13, y1)
        vias(VIA[1], cx - 0.1, y0, cx + 0.1, y1)
    for net, (y0, y1) in bars.items():
        xs = [f.center().x for f, other in zip(f2, gates) if other == net]
        c0, c1 = columns[net]
        stack(min(min(xs) - 0.13, c0), y0, max(max(xs) + 0.13, c1), y1, 2, 4)
        put(METAL[5], c0, 7.9, c1, 10.0)
        channel.lines.append((5, net, c0, c1, 7.9, 10.0))
        vias(VIA[4], c0, y0, c1, y1)
        vias(TOPVIA1, c0 + 0.32, 8.22, c1 - 0.32, 9.68, 0.42, 0.84, 0.1)
        put(TOPMETAL1, c0, 7.9, c1, 10.0)
    put(TOPMETAL1, columns["GH"][0], 7.9, columns["GH"][1], channel.top + 1.0)  # to CGH's top plate pad
    channel.riser("CG", sum(columns["CG"]) / 2, 7.9, 10.0, level=5, width=1.0)  # MRC's gate, the drivers
    # VDD: TopMetal1 pads along the row clear of the gate columns, on the TopMetal2 bus
    vdd_x = [x for x, net in zip(s2, strips) if net == "VDD"]
    pads = [(min(vdd_x) - 0.13, columns["GH"][0] - 1.7), (columns["GH"][1] + 1.7, min(max(vdd_x) + 0.13, columns["CG"][0] - 1.7))]
    for a, b in pads:
        put(TOPMETAL1, a, 5.0, b, 7.0)
        vias(TOPVIA1, a + 0.32, 5.65, b - 0.32, 6.47, 0.42, 0.84, 0.1)
        vias(TOPVIA2, a, 5.0, b, 7.0, 0.9, 1.96, 0.5)
    island = max(gr, xr, columns["GL"][1]) + 0.6

    # NMOS ROW
    nrow = Row(0.0, False, "VSS", island + 1.2, 0.0)
    at = {}
    for entry in NROW:
        at.setdefault(entry, nrow.xslot(nrow.slot))
        if isinstance(entry, tuple):
            kind, w, l, ng = MOS[entry[1]]
            mos(nrow, channel, "dummy", (kind, w / ng, l, 1))
        else:
            mos(nrow, channel, entry)
    nend = nrow.xslot(nrow.slot) - 0.45
    # MR's source joins S's Metal4 strap over M3: the replica's share (0.8 mA at ff_cold) is more than
    # a 0.3 um track and its single cuts carry (0.6 mA, 0.4 mA)
    mr0, mr1 = at["MR"] - 0.45, at[("dummy", "MR")] - PITCH + 0.45
    put(METAL[3], mr0, 0.0, mr1, 1.0)
    vias(VIA[2], mr0, 0.0, at["MR"] + 2 * PITCH - 0.45, 0.3)  # left of its source pin's own cut
    put(METAL[4], xm1 + w1, 0.05, mr1, 1.9)
    vias(VIA[3], mr0, 0.05, mr1, 1.0)
    taps(nrow, island, nend, "n")
    # Under the island the rail is Metal1 only (G's strap crosses it) and 0.5 um lower (G's bar keeps
    # 0.7 um from it); a Metal1 piece joins the two rails.
    taps(nrow, 0.0, island, "n", metal2=False, dy=0.5)
    put(METAL[1], island - 0.3, RAIL[0] - 0.5 + 0.08, island + 0.3, RAIL[1] - 0.08)

    # PMOS ROW: the VDD well, then the follower's well on VDET
    hp = max(MOS[name][1] / MOS[name][3] for name in MOS if MOS[name][0] == "p")
    yp = channel.top + 0.8 + 0.52 + hp
    prow = Row(yp, True, "VDD", island + 1.2, PITCH / 2)
    for name in PROW:
        mos(prow, channel, name)
    vdd_end = prow.xslot(prow.slot)
    prow.slot += WELL_GAP
    prow.rail = "VDET"
    follower = prow.xslot(prow.slot) - 0.75
    for name in FOLLOWER:
        mos(prow, channel, name)
    pend = prow.xslot(prow.slot)
    vdd_rail = (yp - RAIL[1], yp - RAIL[0], island, vdd_end)
    taps(prow, island, vdd_end, "p")
    taps(prow, follower, pend, "p")
    for x0, x1 in ((island, vdd_end), (follower, pend)):
        put(NWELL, x0 - 1.0, channel.top + 0.5, x1 + 1.0, vdd_rail[1] + 0.6)

    # PASSIVES ABOVE: pads face down
    x, ytop = island, vdd_rail[1] + 1.5
    for name in TOP:
        if name in RES:
            pins, x2 = resistor(name, x, ytop + 1.5, False)
            for net, cx, y0, y1 in pins:
                drop(channel, net, cx, y0, y1, 0.5, vdd_rail)
            x = x2 + 1.5
        else:
            pins, x = capacitor(name, x, ytop)
            for net, cx, y0, y1, width in pins:
                drop(channel, net, cx, y0, y1, width, vdd_rail)
                # CG's and GL's TopMetal1 lines: up past the row's right end, along over the P row in two
                # lanes (CG's under the passives' pads, GL's under CG's) and up to the plate's pad
                yt = ytop + 0.2 - 1.7  # 1.7 um under the passives' pads
                lanes = {"CG": (yt - 3.0, yt), "GL": (yt - 6.7, yt - 4.7)}
                if (name, net) in (("CCG", "CG"), ("CGL", "GL")):
                    c0, c1 = columns[net]
                    l0, l1 = lanes[net]
                    put(TOPMETAL1, c0, 7.9, c1, l1)
                    put(TOPMETAL1, c0, l0, cx + 0.85, l1)
                    put(TOPMETAL1, cx - 0.85, l0, cx + 0.85, ytop + 0.7)
                    if net == "CG":
                        lx = cx + 0.85 + 1.7
    # VDD: the TopMetal2 bus from over the steering strap lands on the P row's rail past CG's lane,
    # TopVia2 and TopVia1 into a stack on the rail
    put(TOPMETAL2, pads[0][0], 4.9, lx + 3.0, 7.1)
    put(TOPMETAL2, lx, 4.9, lx + 3.0, yp + 2.25)
    put(TOPMETAL1, lx, yp - 0.2, lx + 3.0, yp + 2.25)
    vias(TOPVIA2, lx, yp - 0.2, lx + 3.0, yp + 2.25, 0.9, 1.96, 0.5)
    put(METAL[5], lx, yp + 0.3, lx + 3.0, vdd_rail[1] - 0.1)
    vias(TOPVIA1, lx + 0.32, yp + 0.3, lx + 2.68, yp + 1.75, 0.42, 0.84, 0.1)
    stack(lx + 0.2, vdd_rail[0] + 0.1, lx + 2.8, vdd_rail[1] - 0.1, 2, 5)
    # RESISTOR UNITS BELOW: under the reference pair, pads face up
    width = (len(UNITS) + 2) * (0.7 + UNIT[1])
    units(channel, snap(at["MN1"] - width / 2), RAIL[0] - 1.5)

    channel.draw()
    # PORTS: the RF ones on their widest metal, the others at their track's left end
    labels = {"G": (126, 9.0, -2.5), "S": (67, 5.0, -3.0), "D": (30, xd, 7.0),
              "VSS": (10, island + 1.0, sum(RAIL) / 2), "VDD": (134, pads[0][0] + 2.0, 6.0)}
    for net in PORTS:
        labels.setdefault(net, (50, min(channel.xs[net]) + 0.05, channel.y[net]))
    for net, (level, x, y) in labels.items():
        top.shapes(layout.layer(level, 25)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))

    for inst in top.each_inst():
        inst.convert_to_static()
    layout.cleanup()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
    box = top.dbbox()
    print(f"{path}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
