import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import layout_rules  # noqa: E402
from layout_rules import LayoutError  # noqa: E402

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)

# Typed out apart from the script: name, layer, width above, space, run above (um)
SPACING_RULES = [
    ("m1_wide", (8, 0), 0.3, 0.22, 1.0),
    ("m2_wide", (10, 0), 0.39, 0.24, 1.0),
    ("m3_wide", (30, 0), 0.39, 0.24, 1.0),
    ("m4_wide", (50, 0), 0.39, 0.24, 1.0),
    ("m5_wide", (67, 0), 0.39, 0.24, 1.0),
    ("m1_wide10", (8, 0), 10.0, 0.6, 10.0),
    ("m2_wide10", (10, 0), 10.0, 0.6, 10.0),
    ("m3_wide10", (30, 0), 10.0, 0.6, 10.0),
    ("m4_wide10", (50, 0), 10.0, 0.6, 10.0),
    ("m5_wide10", (67, 0), 10.0, 0.6, 10.0),
    ("tm2_wide", (134, 0), 5.0, 5.0, 50.0),
]
VIOLATION_NAMES = [f"space_{rule[0]}_violations" for rule in SPACING_RULES]


def draw(path, shapes, child_shapes=(), child_offset=(0, 0)):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    if child_shapes:
        child = layout.create_cell("child")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
        top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(kdb.DVector(*child_offset))))
    layout.write(str(path))
    return path


def tie(x, y, size=1.0):
    return [
        (ACTIV, (x, y, x + size, y + size)),
        (PSD, (x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)),
        (CONT, (x + 0.3, y + 0.3, x + 0.46, y + 0.46)),
    ]


def measure(tmp_path, shapes, **child):
    return layout_rules.measure(draw(tmp_path / "case.gds", shapes, **child), "top")


# LU.B

@pytest.mark.parametrize("tie_x, far_um2, worst_um", [(19.0, 0.0, 19.0), (21.0, 1.0, 21.0)])
def test_lub_tie_reach(tmp_path, tie_x, far_um2, worst_um):
    # N+ strip 4 um long, so the part beyond 20 um is tie_x - 20 long
    figures = measure(tmp_path, [(ACTIV, (0, 0, 4, 1))] + tie(tie_x, 0))
    assert figures["lub_nplus_um2"] == pytest.approx(4.0)
    assert figures["lub_ties"] == 1
    assert figures["lub_far_um2"] == pytest.approx(far_um2, abs=0.01)
    assert figures["lub_far_areas"] == (1 if far_um2 else 0)
    assert figures["lub_worst_um"] == pytest.approx(worst_um, abs=0.01)


def test_lub_distance_is_euclidean(tmp_path):
    # 15 um in x and in y is 21.2 um, which a square metric would pass. All but the
    # corner nearest the tie is beyond 20 um: 0.960 um2 by numerical integration.
    figures = measure(tmp_path, [(ACTIV, (0, 0, 1, 1))] + tie(15, 15))
    assert figures["lub_worst_um"] == pytest.approx(15 * 2 ** 0.5, abs=0.02)
    assert figures["lub_far_um2"] == pytest.approx(0.960, abs=0.005)


def test_lub_tie_needs_contact(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1))] + [shape for shape in tie(3, 0) if shape[0] != CONT]
    figures = measure(tmp_path, shapes)
    assert figures["lub_ties"] == 0
    assert figures["lub_far_um2"] == pytest.approx(1.0)
    assert "lub_worst_um" not in figures


def test_lub_tie_in_nwell_does_not_count(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1))] + tie(3, 0) + [(NWELL, (2, -1, 5, 2))]
    figures = measure(tmp_path, shapes)
    assert figures["lub_ties"] == 0
    assert figures["lub_far_um2"] == pytest.approx(1.0)


def test_lub_nwell_pwell_block_and_pplus_are_not_nplus(tmp_path):
    shapes = [
        (ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2)),
        (ACTIV, (40, 0, 41, 1)), (PSD, (39.9, -0.1, 41.1, 1.1)),
        (ACTIV, (60, 0, 61, 1)), ((46, 21), (59, -1, 62, 2)),
    ]
    figures = measure(tmp_path, shapes + tie(100, 0))
    assert figures["lub_nplus_um2"] == 0
    assert figures["lub_far_um2"] == 0
    assert "lub_worst_um" not in figures


def test_lub_ring_tie_hole(tmp_path):
    # N+ in the middle of a 60 um ring tie, 28 um from its inner side
    sides = [(-30, -30, 30, -28), (-30, 28, 30, 30), (-30, -28, -28, 28), (28, -28, 30, 28)]
    shapes = [(ACTIV, side) for side in sides] + [(CONT, (-29.3, 0, -29.14, 0.16))]
    shapes += [(PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)) for x1, y1, x2, y2 in sides]
    figures = measure(tmp_path, shapes, child_shapes=[(ACTIV, (-0.5, -0.5, 0.5, 0.5))])
    assert figures["lub_ties"] == 1
    assert figures["lub_worst_um"] == pytest.approx(28.0, abs=0.01)
    assert figures["lub_far_um2"] == pytest.approx(1.0)


def test_lub_reads_subcells(tmp_path):
    figures = measure(tmp_path, tie(0, 0), child_shapes=[(ACTIV, (0, 0, 1, 1))],
                      child_offset=(-25, 0))
    assert figures["lub_nplus_um2"] == pytest.approx(1.0)
    assert figures["lub_worst_um"] == pytest.approx(25.0, abs=0.01)


# WIDE-METAL SPACING

def run_step(rule):
    return 1.0 if rule[0].startswith("tm2") else 0.1


def space_step(rule):
    return 0.1 if rule[0].startswith("tm2") else 0.01


def pair(rule, gap, run, wide_width=None, wide_left=True, wide_short=False):
    name, layer, width, space, run_limit = rule
    wide_width = width + 0.02 if wide_width is None else wide_width
    narrow_width = max(0.2, width / 5)
    long = run + 2 * max(wide_width, narrow_width)
    wide_length, narrow_length = (run, long) if wide_short else (long, run)
    wide_y = (long - wide_length) / 2
    narrow_y = (long - narrow_length) / 2
    if wide_left:
        wide_x, narrow_x = 0, wide_width + gap
    else:
        narrow_x, wide_x = 0, narrow_width + gap
    return [
        (layer, (wide_x, wide_y, wide_x + wide_width, wide_y + wide_length)),
        (layer, (narrow_x, narrow_y, narrow_x + narrow_width, narrow_y + narrow_length)),
    ]


def violations(figures):
    return {name: figures[name] for name in VIOLATION_NAMES}


def expect(rule, count):
    return {name: (count if name == f"space_{rule[0]}_violations" else 0)
            for name in VIOLATION_NAMES}


RULE_IDS = [rule[0] for rule in SPACING_RULES]
ORDERS = [
    pytest.param(True, False, id="wide_left"),
    pytest.param(False, False, id="wide_right"),
    pytest.param(True, True, id="wide_short"),
]


@pytest.mark.parametrize("wide_left, wide_short", ORDERS)
@pytest.mark.parametrize("rule", SPACING_RULES, ids=RULE_IDS)
def test_space_limit(tmp_path, rule, wide_left, wide_short):
    name, layer, width, space, run = rule
    for gap, count in [(space - space_step(rule), 1), (space + space_step(rule), 0)]:
        shapes = pair(rule, gap, run + run_step(rule), wide_left=wide_left, wide_short=wide_short)
        figures = measure(tmp_path, shapes)
        assert violations(figures) == expect(rule, count), gap
        assert figures[f"space_{name}_least_um"] == pytest.approx(gap, abs=0.001)


@pytest.mark.parametrize("wide_left, wide_short", ORDERS)
@pytest.mark.parametrize("rule", SPACING_RULES, ids=RULE_IDS)
def test_space_needs_run(tmp_path, rule, wide_left, wide_short):
    name, layer, width, space, run = rule
    shapes = pair(rule, space - space_step(rule), run - run_step(rule),
                  wide_left=wide_left, wide_short=wide_short)
    figures = measure(tmp_path, shapes)
    assert violations(figures)[f"space_{name}_violations"] == 0
    assert f"space_{name}_least_um" not in figures


@pytest.mark.parametrize("rule", SPACING_RULES, ids=RULE_IDS)
def test_space_needs_width(tmp_path, rule):
    name, layer, width, space, run = rule
    shapes = pair(rule, space - space_step(rule), run + run_step(rule), wide_width=width)
    figures = measure(tmp_path, shapes)
    assert violations(figures)[f"space_{name}_violations"] == 0
    assert f"space_{name}_least_um" not in figures


def test_space_two_places_counted_apart(tmp_path):
    rule = SPACING_RULES[0]
    shapes = pair(rule, 0.2, 2.0) + [((8, 0), (-0.4, 0, -0.2, 3))]
    figures = measure(tmp_path, shapes)
    assert figures["space_m1_wide_violations"] == 2
    assert figures["space_m1_wide_least_um"] == pytest.approx(0.2, abs=0.001)


def test_space_least_beyond_search(tmp_path):
    rule = SPACING_RULES[0]
    figures = measure(tmp_path, pair(rule, 0.5, 2.0))
    assert figures["space_m1_wide_violations"] == 0
    assert "space_m1_wide_least_um" not in figures


# INPUTS

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPTS / "layout_rules.py"), *arguments],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    gds = draw(tmp_path / "case.gds", [(ACTIV, (0, 0, 4, 1))] + tie(21, 0))
    result = run_script(str(gds), "top")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["lub_far_um2"]) == pytest.approx(1.0, abs=0.01)
    assert float(figures["lub_worst_um"]) == pytest.approx(21.0, abs=0.01)
    assert set(VIOLATION_NAMES) <= set(figures)


def bad_inputs(tmp_path):
    good = draw(tmp_path / "good.gds", tie(0, 0))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good.read_bytes()[:150])
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    layout = kdb.Layout()
    layout.create_cell("top")
    blank = tmp_path / "blank.gds"
    layout.write(str(blank))
    return {
        "missing": (tmp_path / "missing.gds", "top"),
        "garbled": (garbled, "top"),
        "text": (text, "top"),
        "empty": (empty, "top"),
        "blank_cell": (blank, "top"),
        "missing_cell": (good, "lna_core"),
    }


@pytest.mark.parametrize("case", ["missing", "garbled", "text", "empty", "blank_cell", "missing_cell"])
def test_bad_input_fails(tmp_path, case):
    gds, cell = bad_inputs(tmp_path)[case]
    with pytest.raises(LayoutError):
        layout_rules.measure(gds, cell)
    result = run_script(str(gds), cell)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "layout_rules:" in result.stderr


# PORT LABELS

def labelled(path, labels):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in tie(0, 0):
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    for name, layer in labels:
        top.shapes(layout.layer(*layer)).insert(kdb.DText(name, 0.5, 0.5))
    layout.write(str(path))
    return path


def netlist(path, text):
    path.write_text(text)
    return path


def test_ports_all_labelled(tmp_path):
    gds = labelled(tmp_path / "case.gds", [("A", (8, 25)), ("vss", (10, 25))])
    spice = netlist(tmp_path / "top.spice", "* cell\n.subckt top A\n+ VSS\nX1 A VSS res\n.ends\n")
    assert layout_rules.measure(gds, "top", spice)["ports_unlabelled"] == 0


def test_ports_label_off_metal_or_missing(tmp_path):
    # B's text is on Activ, not metal; C has no text at all
    gds = labelled(tmp_path / "case.gds", [("A", (8, 25)), ("B", (1, 0))])
    spice = netlist(tmp_path / "top.spice", ".subckt top A B C\n.ends\n")
    assert layout_rules.measure(gds, "top", spice)["ports_unlabelled"] == 2


@pytest.mark.parametrize("text", [None, "* no subcircuit here\n", ".subckt other A\n.ends\n", ".subckt top\n.ends\n"])
def test_ports_bad_netlist_fails(tmp_path, text):
    gds = labelled(tmp_path / "case.gds", [("A", (8, 25))])
    spice = tmp_path / "top.spice"
    if text is not None:
        spice.write_text(text)
    with pytest.raises(LayoutError):
        layout_rules.measure(gds, "top", spice)
    result = run_script(str(gds), "top", "--netlist", str(spice))
    assert result.returncode != 0
    assert result.stdout == ""


# FEED CURRENTS: one for each DC path that the feeds judge, the steering feed's among them

def test_feed_currents_read():
    words = ["S=6.8", "dm=6", "D=6.0", "steer=4.5"]
    assert layout_rules.feed_currents(words) == {"S": 6.8, "DM": 6.0, "D": 6.0, "STEER": 4.5}
    assert layout_rules.feed_currents(None) is None
    assert layout_rules.FEED_CURRENTS == ("S", "DM", "D", "STEER")


def test_replica_current_read():
    words = ["S=6.8", "DM=6", "D=6", "STEER=4.5", "rep=0.8"]
    assert layout_rules.feed_currents(words) == {"S": 6.8, "DM": 6.0, "D": 6.0, "STEER": 4.5, "REP": 0.8}
    assert layout_rules.REPLICA_CURRENT == "REP"


@pytest.mark.parametrize("words", [
    ["REP=0.8"],
    ["S=6.8", "DM=6", "D=6", "STEER=4.5", "REP=0"],
    ["S=6.8", "DM=6", "D=6", "STEER=4.5", "REP=-0.8"],
    ["S=6.8", "DM=6", "D=6", "STEER=4.5", "REP=0.8", "REP=0.9"],
])
def test_replica_current_bad(words):
    with pytest.raises(LayoutError):
        layout_rules.feed_currents(words)


def test_replica_figure_known_answer(tmp_path):
    # The mini core of tests/test_feed_resistance.py with its replica branch: the worst of the branch
    # at 0.2 mA is RDM's 0.26 um Metal1 strip, 0.2/0.26 of Metal1's 1 mA/um
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_feed_resistance import mini_core

    gds = mini_core(tmp_path / "core.gds", replica="one")
    figures = layout_rules.measure(gds, "top", currents={"S": 1, "DM": 1, "D": 1, "STEER": 1, "REP": 0.2})
    assert figures["em_ratio_replica"] == pytest.approx(0.2 / 0.26, rel=1e-3)
    result = run_script(str(gds), "top", "--current", "S=1", "--current", "DM=1", "--current", "D=1",
                        "--current", "STEER=1", "--current", "REP=0.2")
    assert result.returncode == 0, result.stderr
    assert "em_ratio_replica = 0.769" in result.stdout.splitlines()
    # without REP no replica figure: a row that judges it fails for want of a value
    result = run_script(str(gds), "top", "--current", "S=1", "--current", "DM=1", "--current", "D=1",
                        "--current", "STEER=1")
    assert result.returncode == 0, result.stderr
    assert "em_ratio_replica" not in result.stdout
    # a core with no replica branch: no figure at all
    plain = mini_core(tmp_path / "plain.gds")
    result = run_script(str(plain), "top", "--current", "S=1", "--current", "DM=1", "--current", "D=1",
                        "--current", "STEER=1", "--current", "REP=0.2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "replica" in result.stderr


@pytest.mark.parametrize("words", [
    ["S=6.8", "DM=6", "D=6"],
    ["S=6.8", "DM=6", "D=6", "STEER=0"],
    ["S=6.8", "DM=6", "D=6", "STEER=nan"],
    ["S=6.8", "DM=6", "D=6", "STEER=4.5", "STEER=4"],
])
def test_feed_currents_steer_needed(words):
    with pytest.raises(LayoutError):
        layout_rules.feed_currents(words)
