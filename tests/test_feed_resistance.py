import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import feed_resistance as fr  # noqa: E402
import layout_rules  # noqa: E402
from layout_rules import LayoutError  # noqa: E402

# Typed out apart from the script
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
VIA_NAMES = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1"}
ACTIV, POLY, CONT, MIM, VMIM = (1, 0), (5, 0), (6, 0), (36, 0), (129, 0)
SHEET = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018}  # ohm a square, typical
CUT = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2}  # ohm a cut, typical
CUT_LIMIT = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 1.4}  # mA a cut
POLY_CONTACT, DIFFUSION_CONTACT = 15.0, 17.0
STACK = sum(CUT.values())  # one cut of each level, TopMetal1 to Metal1: 38.2 ohm

# Metal with next to no resistance: what is left is the cuts' and contacts' own
CUTS_ONLY = dict(fr.TYPICAL, **{name: 1e-7 for name in fr.LEVELS})


class Drawing:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))

    def text(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(layer[0], 25)).insert(kdb.DText(name, x, y))

    def cut(self, level, x, y):
        """One cut of a via level centred at (x, y): 0.19 um, TopVia1 0.42 um."""
        half = 0.21 if level == 5 else 0.095
        self.box(VIA[level], x - half, y - half, x + half, y + half)

    def stack(self, x0, y0, x1, y1, low, high):
        """Pads from level low to high, one cut between each two in the middle."""
        for level in range(low, high + 1):
            self.box(METAL[level], x0, y0, x1, y1)
            if level < high:
                self.cut(level, (x0 + x1) / 2, (y0 + y1) / 2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def load(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell("top")


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPTS / "layout_rules.py"), *arguments],
                          capture_output=True, text=True)


CURRENTS = ["--current", "S=6.8", "--current", "DM=6", "--current", "D=6", "--current", "STEER=4.5"]
ONE_MA = {"S": 1.0, "DM": 1.0, "D": 1.0, "STEER": 1.0}


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# KIT FIGURES

def test_figures_are_the_kits_typical():
    assert {name: fr.TYPICAL[name] for name in NAMES.values()} == {NAMES[k]: SHEET[k] for k in SHEET}
    assert {name: fr.TYPICAL[name] for name in VIA_NAMES.values()} == {VIA_NAMES[k]: CUT[k] for k in CUT}
    assert (fr.TYPICAL["poly_contact"], fr.TYPICAL["diffusion_contact"]) == (POLY_CONTACT, DIFFUSION_CONTACT)
    assert {name: fr.CUTS[name][3] for name in VIA_NAMES.values()} == {VIA_NAMES[k]: CUT_LIMIT[k] for k in CUT}
    assert {fr.LEVELS[NAMES[k]][1] for k in (2, 3, 4, 5)} == {2.0}
    assert (fr.LEVELS["Metal1"][1], fr.LEVELS["TopMetal1"][1]) == (1.0, 15.0)


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the kit's figures can't be checked"
    path = Path(root, "ihp-sg13g2", *parts)
    assert path.is_file(), f"{path}: no such file"
    return path.read_text()


def test_figures_read_from_the_kit():
    # magic's typical style: the block after "variants (),(lvs)" up to the next "variants"
    text = kit_file("libs.tech", "magic", "ihp-sg13g2-extract.tech")
    block = text.split("variants (),(lvs)\n", 1)[1].split("variants", 1)[0]
    resist = {m[0]: int(m[1]) / 1000 for m in re.findall(r"resist \(allm(\d)\)/metal\d\s+(\d+)", block)}
    contact = {m[0]: int(m[1]) / 1000 for m in re.findall(r"^\s*contact (\w+)\s+(\d+)", block, re.M)}
    assert {NAMES[k]: resist[str(k)] for k in SHEET} == {NAMES[k]: fr.TYPICAL[NAMES[k]] for k in SHEET}
    assert {VIA_NAMES[k]: contact[f"via{k}"] for k in CUT} == {VIA_NAMES[k]: fr.TYPICAL[VIA_NAMES[k]] for k in CUT}
    assert (contact["pc"], contact["alldiffcont"]) == (fr.TYPICAL["poly_contact"], fr.TYPICAL["diffusion_contact"])
    assert (resist["7"], contact["via6"]) == (fr.TYPICAL["TopMetal2"], fr.TYPICAL["TopVia2"])
    # the tech LEF's DC current density of each layer, and none for Cont
    lef = kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    blocks = dict(re.findall(r"^LAYER (\w+)\s*$(.*?)^END \1", lef, re.S | re.M))
    density = {name: m.group(1) for name, body in blocks.items()
               if (m := re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+)", body))}
    for name, (_, limit) in fr.LEVELS.items():
        assert float(density[name]) == limit, name
    for name, spec in fr.CUTS.items():
        assert float(density[name]) == spec[3], name
    assert "Cont" in blocks and "Cont" not in density


# MESH: known answers

def pad_path(tmp_path, drawing, a, b, kit=fr.TYPICAL, step_um=fr.H_UM):
    layout, cell = load(drawing.write(tmp_path / "case.gds"))
    nets = fr.Nets(layout, cell)
    net, pins = nets.pin("P")
    level = pins[0][0]
    region = kdb.Region()
    for _, part in pins:
        region += part
    return nets, fr.path(nets, net, "case", fr.Terminal("P pin", level, region) if a is None else a(nets),
                         b(nets), kit, step_um)


def end(level, box, ohm=0.0):
    """A terminal that joins the cells of a box on a level, through ohm."""
    return lambda nets: fr.Terminal("end", NAMES[level], kdb.Region(kdb.DBox(*box).to_itype(nets.dbu)), ohm)


@pytest.mark.parametrize("level", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("count", [1, 4, 16])
def test_cut_array(tmp_path, level, count):
    # The pin pad above and the end pad below are each one node: only the cuts are left
    d = Drawing()
    d.box(METAL[level + 1], 0, 0, 4, 4)
    d.box(METAL[level], 0, 0, 4, 4)
    side = int(count ** 0.5)
    for i in range(side):
        for j in range(side):
            d.cut(level, 0.8 + i * 0.8, 0.8 + j * 0.8)
    d.text(METAL[level + 1], "P", 2, 2)
    _, path = pad_path(tmp_path, d, None, end(level, (0, 0, 4, 4)))
    assert path.ohm == pytest.approx(CUT[level] / count, rel=1e-9)


@pytest.mark.parametrize("level", [1, 2, 6])
def test_strap_squares(tmp_path, level):
    # 10 um by 0.5 um, its first and last 1 um joined to the ends: 16 squares between them
    d = Drawing()
    d.box(METAL[level], 0, 0, 10, 0.5)
    d.text(METAL[level], "P", 5, 0.25)
    _, path = pad_path(tmp_path, d, end(level, (0, 0, 1, 0.5)), end(level, (9, 0, 10, 0.5)))
    assert path.ohm == pytest.approx(16 * SHEET[level], rel=1e-9)


@pytest.mark.parametrize("step, squares, within", [(fr.H_UM, 0.559, 0.1), (0.0125, 0.559, 0.005)])
def test_strap_corner(tmp_path, step, squares, within):
    # An L of 0.5 um Metal2: 4 squares in each arm between the ends and a square corner of 0.559
    # squares (the conformal map of an L bend of equal widths). The mesh rule's step counts the
    # corner about 0.09 squares over, halving as the step halves.
    d = Drawing()
    d.box(METAL[2], 0, 0, 3, 0.5)
    d.box(METAL[2], 2.5, 0, 3, 3)
    d.text(METAL[2], "P", 1, 0.25)
    _, path = pad_path(tmp_path, d, end(2, (0, 0, 0.5, 0.5)), end(2, (2.5, 2.5, 3, 3)), step_um=step)
    corner = path.ohm / SHEET[2] - 8
    assert squares <= corner < squares + within


def test_mesh_rule_converges(tmp_path):
    # A Metal2 strap fed through one Via2 at one end and left through one Via1 at the other: the
    # spreading round the cuts is the part that the mesh only approximates
    d = Drawing()
    d.box(METAL[3], 0, 0, 1, 1)
    d.box(METAL[2], 0, 0, 6, 1)
    d.box(METAL[1], 5, 0, 6, 1)
    d.cut(2, 0.5, 0.5)
    d.cut(1, 5.5, 0.5)
    d.text(METAL[3], "P", 0.5, 0.5)
    figures = []
    for step in (fr.H_UM, 0.025):
        _, path = pad_path(tmp_path, d, None, end(1, (5, 0, 6, 1)), step_um=step)
        figures.append((path.ohm, max(item[0] for item in path.density(1.0) if "Metal2" in item[2])))
    (coarse, coarse_em), (fine, fine_em) = figures
    assert coarse == pytest.approx(fine, rel=0.01)
    assert coarse_em == pytest.approx(fine_em, rel=0.01)
    # 18 ohm of cuts and about 4 squares of Metal2 between the two cuts
    assert 18 + 4 * 0.088 < fine < 18 + 6 * 0.088


def tower(d, top_label):
    """One cut of each level from Metal1 to TopMetal1, 1 um pads (TopMetal1 2 um)."""
    d.stack(0, 0, 1, 1, 1, 5)
    d.cut(5, 0.5, 0.5)
    d.box(METAL[6], -0.5, -0.5, 1.5, 1.5)
    d.text(METAL[6] if top_label else METAL[1], "P", 0.5, 0.5)


def test_stack_top_down(tmp_path):
    # TopMetal1 label down to one poly contact on Metal1
    d = Drawing()
    tower(d, True)
    d.box(CONT, 0.42, 0.42, 0.58, 0.58)
    contact = lambda nets: fr.Terminal("contact", "Metal1", kdb.Region(kdb.DBox(0.42, 0.42, 0.58, 0.58).to_itype(nets.dbu)),
                                      POLY_CONTACT)
    _, exact = pad_path(tmp_path, d, None, contact, kit=CUTS_ONLY)
    assert exact.ohm == pytest.approx(STACK + POLY_CONTACT, rel=1e-5)
    _, typical = pad_path(tmp_path, d, None, contact)
    assert STACK + POLY_CONTACT < typical.ohm < (STACK + POLY_CONTACT) * 1.01


def test_stack_bottom_up(tmp_path):
    # Metal1 label up to a MIM top plate through Vmim (no resistance of its own)
    d = Drawing()
    tower(d, False)
    d.box(MIM, 2, -0.5, 6, 3.5)
    d.box(METAL[6], -0.5, -0.5, 6.5, 3.5)
    for x in (3, 4, 5):
        d.box(VMIM, x - 0.21, 1.29, x + 0.21, 1.71)
    d.write(tmp_path / "case.gds")

    def plate(nets):
        net, _ = nets.pin("P")
        return fr.Terminal("plate", "TopMetal1", nets.shapes(net, "Vmim"), 0)

    _, exact = pad_path(tmp_path, d, None, plate, kit=CUTS_ONLY)
    assert exact.ohm == pytest.approx(STACK, rel=1e-5)
    _, typical = pad_path(tmp_path, d, None, plate)
    assert STACK < typical.ohm < STACK * 1.01


def test_cross_section_density(tmp_path):
    # 1 mA along a 0.5 um strap: 2 mA/um, twice Metal1's limit and Metal2's own
    for level, ratio in ((1, 2.0), (2, 1.0)):
        d = Drawing()
        d.box(METAL[level], 0, 0, 10, 0.5)
        d.text(METAL[level], "P", 5, 0.25)
        _, path = pad_path(tmp_path, d, end(level, (0, 0, 1, 0.5)), end(level, (9, 0, 10, 0.5)))
        (found,) = path.density(1.0)
        assert found[0] == pytest.approx(ratio, rel=1e-6)
        assert found[1] == pytest.approx(2.0, rel=1e-6)
        assert found[2].startswith(f"{NAMES[level]} cross-section x = ")


@pytest.mark.parametrize("count", [1, 4])
def test_cut_current(tmp_path, count):
    # 1 mA through Via1 cuts between two pads, each one node: 1 mA / count a cut against 0.4 mA
    d = Drawing()
    d.box(METAL[2], 0, 0, 4, 4)
    d.box(METAL[1], 0, 0, 4, 4)
    for i in range(count):
        d.cut(1, 1 + 2 * (i % 2), 1 + 2 * (i // 2))
    d.text(METAL[2], "P", 2, 2)
    _, path = pad_path(tmp_path, d, None, end(1, (0, 0, 4, 4)))
    found = {item[2].split()[0]: item for item in path.density(1.0)}
    assert found["Via1"][1] == pytest.approx(1.0 / count, rel=1e-6)
    assert found["Via1"][0] == pytest.approx(1.0 / count / 0.4, rel=1e-6)


def test_end_off_the_net_fails(tmp_path):
    d = Drawing()
    d.box(METAL[1], 0, 0, 2, 0.5)
    d.box(METAL[1], 3, 0, 5, 0.5)
    d.text(METAL[1], "P", 1, 0.25)
    with pytest.raises(fr.FeedError, match="no cut lands"):
        # the end is on another net: its shapes are not in the mesh of P's net
        pad_path(tmp_path, d, None, end(1, (4, 0, 5, 0.5)))


def test_pieces_joined_off_the_mesh_fail(tmp_path):
    # Two TopMetal1 pads joined only by a MIM plate through Vmim: one net, but no path that has
    # a resistance to measure
    d = Drawing()
    d.box(METAL[6], 0, 0, 2, 2)
    d.box(METAL[6], 4, 0, 6, 2)
    d.box(MIM, 0, 0, 6, 2)
    for x in (1, 5):
        d.box(VMIM, x - 0.21, 0.79, x + 0.21, 1.21)
    d.text(METAL[6], "P", 0.5, 0.5)
    with pytest.raises(fr.FeedError, match="never reaches"):
        pad_path(tmp_path, d, None, end(6, (5, 0, 6, 2)))


# A SMALL CORE: M1 and the split cascode with their feeds, one cut of each level

def mini_core(path, gate_contacts=1, strip_contacts=1, labels=("G", "S", "D", "VDD"), g_via2=True, decoy=True,
              replica=None):
    """M1 (gate 0.2 x 2 um) with its gate contacts on a poly head, sources left and drains right; the
    cascode above it on one diffusion, fingers left to right M2A (0.2 um), M2B (0.3 um), M2S (0.2 um)
    between strips DM, D, DM, VDD; the first DM strip on M1's drain strip, the second joined to it by
    Metal2 through one Via1 at each end. G from TopMetal1, S from Metal5, D and VDD from Metal3; each
    cascode gate from its own MIM through Vmim. Each feed: one cut of each level it passes."""
    d = Drawing()
    # M1
    d.box(ACTIV, 0, 0, 4, 2)
    d.box(POLY, 1.9, -0.2, 2.1, 2.6)
    head = max(2.1, 0.4 + 0.4 * gate_contacts)
    d.box(POLY, 0.2, 2.4, head, 2.8)
    for k in range(gate_contacts):
        d.box(CONT, 0.32 + 0.4 * k, 2.52, 0.48 + 0.4 * k, 2.68)
    d.box(METAL[1], -3, 2.35, head, 2.85)
    for k in range(strip_contacts):
        y = 0.3 + 0.4 * k
        d.box(CONT, 0.5, y, 0.66, y + 0.16)  # source
        d.box(CONT, 3.3, y, 3.46, y + 0.16)  # drain
    # G: stack at the left of the gate head, TopMetal1 with the label
    if g_via2:
        d.stack(-3, 2.35, -2, 3.35, 1, 5)
    else:  # Via2 left out: G reaches no gate
        d.stack(-3, 2.35, -2, 3.35, 1, 2)
        d.stack(-3, 2.35, -2, 3.35, 3, 5)
    d.cut(5, -2.5, 2.85)
    d.box(METAL[6], -3.5, 1.85, -1.5, 3.85)
    # S: the source strip down to a stack, Metal5 with the label
    d.box(METAL[1], 0.35, -3, 0.81, 1.85)
    d.stack(0, -3, 1, -2, 1, 5)
    # DM: one Metal1 strip over M1's drain contacts and M2A's source contacts
    d.box(METAL[1], 3.15, 0.15, 3.61, 5.85)
    # THE CASCODE: fingers at x 4.3, 6.25 and 8.3, strips at x 3.3 (DM), 5.3 (D), 7.3 (DM), 9.3 (VDD)
    d.box(ACTIV, 3.0, 4.0, 9.6, 6.0)
    for x0, x1 in ((4.3, 4.5), (6.25, 6.55), (8.3, 8.5)):
        d.box(POLY, x0, 3.8, x1, 6.8)
        centre = (x0 + x1) / 2
        d.box(POLY, centre - 0.4, 6.4, centre + 0.4, 6.8)
        d.box(CONT, centre - 0.08, 6.52, centre + 0.08, 6.68)
    for k in range(strip_contacts):
        y = 4.3 + 0.4 * k
        for x in (3.3, 5.3, 7.3, 9.3):
            d.box(CONT, x, y, x + 0.16, y + 0.16)
    # the second DM strip: Metal2 over to the first, one Via1 at each end
    d.box(METAL[1], 7.15, 3.3, 7.61, 5.85)
    d.box(METAL[2], 3.15, 3.3, 7.61, 3.7)
    d.cut(1, 3.38, 3.5)
    d.cut(1, 7.38, 3.5)
    # D and VDD: each drain strip down to a stack, Metal3 with the label
    for x, net in ((5.3, "D"), (9.3, "VDD")):
        d.box(METAL[1], x - 0.15, 2.5, x + 0.31, 5.85)
        d.stack(x - 0.4, 1.5, x + 0.6, 2.5, 1, 3)
    # the gates: each head's Metal1 up to a stack, TopMetal1 over its MIM through Vmim
    for x in (4.4, 6.4, 8.4):
        d.box(METAL[1], x - 0.3, 6.35, x + 0.3, 8.0)
        d.stack(x - 0.5, 8.0, x + 0.5, 9.0, 1, 5)
        d.cut(5, x, 8.5)
        d.box(METAL[6], x - 0.8, 7.5, x + 0.8, 14.0)
        d.box(MIM, x - 0.6, 10.0, x + 0.6, 13.5)
        for y in (10.5, 11.5, 12.5):
            d.box(VMIM, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    if decoy:  # a smaller transistor with its gate on G too
        d.box(ACTIV, -1.5, 4.0, -0.5, 5.0)
        d.box(POLY, -1.1, 3.8, -0.9, 5.8)
        d.box(POLY, -1.3, 5.4, -0.7, 5.8)
        d.box(CONT, -1.08, 5.52, -0.92, 5.68)
        d.box(METAL[1], -2.6, 3.0, -2.3, 5.85)
        d.box(METAL[1], -2.6, 5.35, -0.7, 5.85)
    if replica:
        mini_replica(d, replica)
    places = {"G": (METAL[6], -2.5, 2.85), "S": (METAL[5], 0.5, -2.5), "D": (METAL[3], 5.4, 2.0),
              "VDD": (METAL[3], 9.4, 2.0)}
    for name in labels:
        layer, x, y = places[name]
        d.text(layer, name, x, y)
    return d.write(path)


def mosfet(d, x, y, gate_net_box=None):
    """A one-finger transistor: diffusion x..x+2 um, y..y+2 um, gate 0.2 um at x+0.9 with a contacted
    head above; one contact at each strip (x+0.3 and x+1.5); the head's Metal1 box returned."""
    d.box(ACTIV, x, y, x + 2, y + 2)
    d.box(POLY, x + 0.9, y - 0.2, x + 1.1, y + 2.8)
    d.box(POLY, x + 0.8, y + 2.4, x + 1.2, y + 2.8)
    d.box(CONT, x + 0.92, y + 2.52, x + 1.08, y + 2.68)
    for cx in (x + 0.3, x + 1.5):
        d.box(CONT, cx, y + 0.3, cx + 0.16, y + 0.46)
    return (x + 0.7, y + 2.35, x + 1.3, y + 2.85)


def mini_replica(d, kind):
    """The replica's branch right of the cascode: MR (x 12..14, y 0..2) with its source on S by a 0.5 um
    Metal1 strip under everything to S's stack, and its drain up a 0.26 um Metal1 strip to MRC's source (x 12..14,
    y 4..6); MRC's drain over Metal2 (0.4 um, one Via1 at each end) to the diode-connected load's drain
    (x 16..18, y 4..6), whose source joins VDD's strip by Metal1. "two": a second transistor on S."""
    # MR: source contact at x 12.3, drain at 13.5
    d.box(METAL[1], *mosfet(d, 12, 0))
    d.box(METAL[1], 0.35, -3.0, 12.55, -2.6)
    d.box(METAL[1], 12.05, -3.0, 12.55, 0.6)
    # RDM: MR's drain strip on to MRC's source contact at x 13.5
    d.box(METAL[1], 13.45, 0.15, 13.71, 4.6)
    # MRC: source at x 12.3 would face MR's drain, so its source is the right strip: mirrored
    d.box(ACTIV, 12, 4, 14, 6)
    d.box(POLY, 12.9, 3.8, 13.1, 6.8)
    d.box(POLY, 12.8, 6.4, 13.2, 6.8)
    d.box(CONT, 12.92, 6.52, 13.08, 6.68)
    d.box(METAL[1], 12.7, 6.35, 13.3, 6.85)
    d.box(CONT, 13.5, 4.3, 13.66, 4.46)  # source (RDM)
    d.box(CONT, 12.3, 5.3, 12.46, 5.46)  # drain (RD)
    # RD: MRC's drain strip, Metal2 over to the load's drain strip, one Via1 at each end
    d.box(METAL[1], 12.2, 5.2, 12.56, 5.85)
    d.box(METAL[2], 12.2, 5.4, 16.56, 5.8)
    d.cut(1, 12.38, 5.6)
    d.cut(1, 16.38, 5.6)
    # the load: drain contact at x 16.3 (RD), source at 17.5 (VDD), gate on its drain
    d.box(ACTIV, 16, 4, 18, 6)
    d.box(POLY, 16.9, 3.8, 17.1, 6.8)
    d.box(POLY, 16.8, 6.4, 17.2, 6.8)
    d.box(CONT, 16.92, 6.52, 17.08, 6.68)
    d.box(CONT, 16.3, 5.3, 16.46, 5.46)
    d.box(CONT, 17.5, 4.3, 17.66, 4.46)
    d.box(METAL[1], 16.2, 5.2, 16.56, 6.85)
    d.box(METAL[1], 16.2, 6.35, 17.3, 6.85)
    # VDD: the load's source strip up and over to VDD's strip
    d.box(METAL[1], 17.45, 4.15, 17.71, 7.6)
    d.box(METAL[1], 9.15, 5.85, 9.61, 7.6)
    d.box(METAL[1], 9.15, 7.2, 17.71, 7.6)
    if kind == "two":  # another transistor with its source strip on S's Metal1
        d.box(METAL[1], 20.2, -3.0, 20.46, 0.6)
        d.box(METAL[1], 12.05, -3.0, 20.46, -2.6)
        d.box(METAL[1], *mosfet(d, 20, 0))


def mini_feeds(tmp_path, kit=fr.TYPICAL, currents=None, **options):
    layout, cell = load(mini_core(tmp_path / "core.gds", **options))
    lines = []
    figures = fr.feeds(layout, cell, currents or ONE_MA, kit=kit, log=lines.append)
    return figures, lines


@pytest.mark.parametrize("gate_contacts", [1, 4])
@pytest.mark.parametrize("strip_contacts", [1, 4])
def test_contact_array_to_device_terminal(tmp_path, gate_contacts, strip_contacts):
    figures, lines = mini_feeds(tmp_path, kit=CUTS_ONLY, gate_contacts=gate_contacts, strip_contacts=strip_contacts)
    assert figures["rf_gate_ohm"] == pytest.approx(STACK + POLY_CONTACT / gate_contacts, rel=1e-5)
    assert figures["rf_source_ohm"] == pytest.approx(36 + DIFFUSION_CONTACT / strip_contacts, rel=1e-5)
    assert figures["rf_drain_ohm"] == pytest.approx(18 + DIFFUSION_CONTACT / strip_contacts, rel=1e-5)
    assert figures["rf_steer_ohm"] == pytest.approx(18 + DIFFUSION_CONTACT / strip_contacts, rel=1e-5)
    for name in ("rf_cascode_gate_ohm", "rf_gh_gate_ohm", "rf_gl_gate_ohm"):
        assert figures[name] == pytest.approx(STACK + POLY_CONTACT, rel=1e-5), name
    # DM: M1's drains, then M2A's sources beside them in parallel with M2B's and M2S's past two Via1
    strip = DIFFUSION_CONTACT / strip_contacts
    dm = re.search(r"DM path \(.*?\): ([\d.]+) ohm", "\n".join(lines)).group(1)
    assert float(dm) == pytest.approx(strip + 1 / (1 / strip + 1 / (18 + strip)), abs=2e-3)


def test_core_with_typical_metal(tmp_path):
    figures, _ = mini_feeds(tmp_path, strip_contacts=4, gate_contacts=4)
    exact, _ = mini_feeds(tmp_path, kit=CUTS_ONLY, strip_contacts=4, gate_contacts=4)
    for name in ("rf_gate_ohm", "rf_source_ohm", "rf_drain_ohm", "rf_cascode_gate_ohm", "rf_gh_gate_ohm",
                 "rf_gl_gate_ohm", "rf_steer_ohm"):
        # the metal of a few um of 0.5 um strips adds under 2 ohm
        assert exact[name] < figures[name] < exact[name] + 2.0, name


def test_shares_add_up(tmp_path):
    # Each layer's dissipation over the current squared, summed, is the resistance
    layout, cell = load(mini_core(tmp_path / "core.gds", gate_contacts=4, strip_contacts=4))
    paths = []
    original = fr.Path._solve

    def keep(self, edges):
        original(self, edges)
        paths.append(self)

    fr.Path._solve = keep
    try:
        fr.feeds(layout, cell, ONE_MA)
    finally:
        fr.Path._solve = original
    assert len(paths) == 8
    for path in paths:
        shares = path.shares()
        assert sum(shares.values()) == pytest.approx(path.ohm, rel=1e-6), path.name
    gate = paths[0].shares()
    # a cut shares its current out by area, so a pad a little uneven under it adds a trace
    assert [gate[name] for name in VIA_NAMES.values()] == pytest.approx(list(CUT.values()), rel=1e-4)


def test_core_current_density(tmp_path):
    # S, D and STEER: all the current through single cuts, 0.4 mA each; DM: along a 0.46 um Metal1 strip
    figures, lines = mini_feeds(tmp_path, currents={"S": 0.8, "DM": 0.46, "D": 0.2, "STEER": 0.3}, strip_contacts=4)
    assert figures["em_ratio_s"] == pytest.approx(2.0, rel=1e-6)
    assert figures["em_ratio_dm"] == pytest.approx(1.0, rel=1e-3)
    assert figures["em_ratio_d"] == pytest.approx(0.5, rel=1e-6)
    assert figures["em_ratio_steer"] == pytest.approx(0.75, rel=1e-6)
    assert figures["em_ratio"] == pytest.approx(2.0, rel=1e-6)
    assert (figures["em_current_s_ma"], figures["em_current_dm_ma"], figures["em_current_d_ma"],
            figures["em_current_steer_ma"]) == (0.8, 0.46, 0.2, 0.3)
    assert any(line.startswith("em STEER at 0.3 mA: worst 0.750") for line in lines)
    assert any(line.startswith("em DM at 0.46 mA: worst") and "Metal1 cross-section y = " in line for line in lines)


def test_replica_current_density(tmp_path):
    # REP = 0.2 mA: S to MR's source through one cut of each level (0.5) and a 0.5 um strip (0.4); RDM
    # along a 0.26 um Metal1 strip (0.769); RD along the load's 0.36 um drain strip (0.556), through one
    # Via1 at each end (0.5) and 0.4 um of Metal2 (0.25)
    figures, lines = mini_feeds(tmp_path, currents=dict(ONE_MA, REP=0.2), replica="one")
    assert figures["em_ratio_rep_s"] == pytest.approx(0.5, rel=1e-6)
    assert figures["em_ratio_rep_rdm"] == pytest.approx(0.2 / 0.26, rel=1e-3)
    assert figures["em_ratio_rep_rd"] == pytest.approx(0.2 / 0.36, rel=1e-3)
    assert figures["em_ratio_replica"] == figures["em_ratio_rep_rdm"]
    assert figures["em_current_rep_ma"] == 0.2
    assert any(line.startswith("em REP RDM at 0.2 mA: worst 0.769") and "Metal1 cross-section y = " in line
               for line in lines)
    assert any(line.startswith("em REP RD, worst of each layer: Metal1 0.556, Via1 0.500, Metal2 0.250")
               for line in lines)
    # the replica's current is judged on its own: M1's paths read the same with it or without it
    without, _ = mini_feeds(tmp_path, replica="one")
    assert not any("rep" in name for name in without)
    assert {name: figures[name] for name in without} == without


@pytest.mark.parametrize("replica, message", [(None, "0 transistors besides M1"), ("two", "2 transistors besides M1")])
def test_replica_not_found_fails(tmp_path, replica, message):
    with pytest.raises(fr.FeedError, match=message):
        mini_feeds(tmp_path, currents=dict(ONE_MA, REP=0.2), replica=replica)


def test_core_script_prints_feeds(tmp_path):
    gds = mini_core(tmp_path / "core.gds")
    figures = figures_of(run_script(str(gds), "top", *CURRENTS))
    for name in ("rf_gate_ohm", "rf_source_ohm", "rf_drain_ohm", "rf_cascode_gate_ohm", "rf_gh_gate_ohm",
                 "rf_gl_gate_ohm", "rf_steer_ohm", "em_ratio", "em_ratio_s", "em_ratio_dm", "em_ratio_d",
                 "em_ratio_steer"):
        assert figures[name] > 0, name
    assert figures["em_ratio_s"] == pytest.approx(6.8 / 0.4, rel=1e-3)
    assert figures["em_ratio_steer"] == pytest.approx(4.5 / 0.4, rel=1e-3)
    assert (figures["em_current_s_ma"], figures["em_current_dm_ma"], figures["em_current_d_ma"],
            figures["em_current_steer_ma"]) == (6.8, 6.0, 6.0, 4.5)
    assert "lub_nplus_um2" in figures


def test_no_currents_no_feeds(tmp_path):
    figures = figures_of(run_script(str(mini_core(tmp_path / "core.gds")), "top"))
    assert not any(name.startswith(("rf_", "em_")) for name in figures)


# FAILURES: never a printed figure

def bad_cores(tmp_path):
    good = mini_core(tmp_path / "good.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good.read_bytes()[:200])
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    return {
        "missing": tmp_path / "missing.gds",
        "empty": empty,
        "garbled": garbled,
        "no_d_label": mini_core(tmp_path / "nod.gds", labels=("G", "S", "VDD")),
        "no_g_label": mini_core(tmp_path / "nog.gds", labels=("S", "D", "VDD")),
        "no_vdd_label": mini_core(tmp_path / "novdd.gds", labels=("G", "S", "D")),
        "g_reaches_no_gate": mini_core(tmp_path / "broken.gds", g_via2=False, decoy=False),
    }


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "no_d_label", "no_g_label", "no_vdd_label",
                                  "g_reaches_no_gate"])
def test_bad_core_fails(tmp_path, case):
    gds = bad_cores(tmp_path)[case]
    with pytest.raises(LayoutError):
        layout_rules.measure(gds, "top", currents={"S": 6.8, "DM": 6.0, "D": 6.0, "STEER": 4.5})
    result = run_script(str(gds), "top", *CURRENTS)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "layout_rules:" in result.stderr


def test_label_on_no_shape_fails(tmp_path):
    d = Drawing()
    d.box(METAL[1], 0, 0, 1, 1)
    d.text(METAL[1], "P", 5, 5)
    layout, cell = load(d.write(tmp_path / "case.gds"))
    with pytest.raises(fr.FeedError, match="on no Metal1 shape"):
        fr.Nets(layout, cell).pin("P")


@pytest.mark.parametrize("currents", [
    ["--current", "S=6.8", "--current", "DM=6", "--current", "STEER=4.5"],
    ["--current", "S=6.8", "--current", "DM=6", "--current", "D=6"],
    ["--current", "S=6.8", "--current", "DM=6", "--current", "D=-1", "--current", "STEER=4.5"],
    ["--current", "S=6.8", "--current", "DM=6", "--current", "D=six", "--current", "STEER=4.5"],
    ["--current", "S=6.8", "--current", "DM=6", "--current", "D=6", "--current", "STEER=4.5", "--current", "X=1"],
    ["--current", "S=6.8", "--current", "S=6", "--current", "DM=6", "--current", "D=6", "--current", "STEER=4.5"],
])
def test_bad_currents_fail(tmp_path, currents):
    result = run_script(str(mini_core(tmp_path / "core.gds")), "top", *currents)
    assert result.returncode != 0
    assert result.stdout == ""
