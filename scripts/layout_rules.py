#!/usr/bin/env python3
import argparse
import math
import sys
import time
from pathlib import Path

import klayout.db as kdb

from feed_resistance import EM_PATHS, FeedError, feeds

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LU.B
TIE_REACH_UM = 20.0
CIRCLE_POINTS = 64  # inscribed, so the reach is under-estimated by 0.12 % at most

# WIDE-METAL SPACING: name, layer, width above, space, run above (um)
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
SEARCH_FACTOR = 2.0  # least spacing is looked for out to twice the rule

# PORT LABELS: text on any metal layer of the top cell
METAL_LAYERS = (8, 10, 30, 50, 67, 126, 134)

# RF FEEDS: series resistance and current density by a resistor mesh (scripts/feed_resistance.py);
# the greatest DC currents (mA) of M1's path and of the steering feed come in on the command line
FEED_CURRENTS = tuple(key for key, _ in EM_PATHS)
# the replica branch's current (mA), REP: optional; without it no em_ratio_replica is printed,
# and a row that judges that figure fails for want of a value
REPLICA_CURRENT = "REP"


class LayoutError(Exception):
    pass


def load_cell(gds, cell_name):
    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"{gds}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{gds}: empty file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{gds}: unreadable ({error})") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{gds}: no cell {cell_name}")
    if cell.bbox().empty():
        raise LayoutError(f"{gds}: cell {cell_name} holds no shapes")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius):
    points = [
        kdb.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return kdb.Polygon(points)


def beyond(area, ties, reach):
    if reach <= 0:
        return area.dup()
    return area - ties.minkowski_sum(disk(reach)).merged()


def latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    substrate_free = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)

    # N+ area and contacted p+ ties in the substrate
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) - substrate_free
    ties = ((activ & psd) - substrate_free).merged()
    ties = ties.interacting(region(layout, cell, CONT))

    reach = round(TIE_REACH_UM / dbu)
    far = beyond(nplus, ties, reach)
    figures = {
        "lub_nplus_um2": nplus.area() * dbu * dbu,
        "lub_ties": ties.count(),
        "lub_far_um2": far.area() * dbu * dbu,
        "lub_far_areas": far.merged().count(),
    }
    if not nplus.is_empty() and not ties.is_empty():
        figures["lub_worst_um"] = worst_distance(nplus, ties) * dbu
    return figures


def worst_distance(nplus, ties):
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def spacing(layout, cell, layer, width, space, run):
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal

    # Projection metrics measure the parallel run; min_projection is inclusive.
    def pairs(distance):
        return metal.separation_check(
            wide, round(distance / dbu), False, kdb.Region.Projection, None,
            round(run / dbu) + 1, None)

    violations = pairs(space).polygons().merged().count()
    nearby = pairs(SEARCH_FACTOR * space)
    least = min((pair.distance() * dbu for pair in nearby), default=None)
    return violations, least


def netlist_ports(netlist, cell_name):
    path = Path(netlist)
    if not path.is_file():
        raise LayoutError(f"{netlist}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell_name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            if ports:
                return ports
    raise LayoutError(f"{netlist}: no .subckt {cell_name} with ports")


def unlabelled_ports(layout, cell, ports):
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).layer not in METAL_LAYERS:
            continue
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            labels.add(shape.text_string.upper())
    return [port for port in ports if port.upper() not in labels]


def measure(gds, cell_name, netlist=None, currents=None):
    layout, cell = load_cell(gds, cell_name)
    figures = latchup(layout, cell)
    if currents is not None:
        try:
            figures.update(feeds(layout, cell, currents, log=lambda line: print(f"layout_rules: {line}", file=sys.stderr)))
        except FeedError as error:
            raise LayoutError(f"RF feeds: {error}") from error
    if netlist is not None:
        missing = unlabelled_ports(layout, cell, netlist_ports(netlist, cell_name))
        figures["ports_unlabelled"] = len(missing)
        if missing:
            print(f"layout_rules: ports with no label on metal: {' '.join(missing)}", file=sys.stderr)
    for name, layer, width, space, run in SPACING_RULES:
        violations, least = spacing(layout, cell, layer, width, space, run)
        figures[f"space_{name}_violations"] = violations
        if least is not None:
            figures[f"space_{name}_least_um"] = least
    return figures


def feed_currents(words):
    """NAME=mA words: one positive current for each of S, DM, D and STEER, and REP at most once, or None
    when none is given."""
    if not words:
        return None
    currents = {}
    for word in words:
        name, _, value = word.partition("=")
        name = name.strip().upper()
        if name not in FEED_CURRENTS + (REPLICA_CURRENT,) or name in currents:
            raise LayoutError(f"--current {word}: give each of {', '.join(FEED_CURRENTS)} once, and "
                              f"{REPLICA_CURRENT} at most once, as NAME=mA")
        try:
            currents[name] = float(value)
        except ValueError:
            raise LayoutError(f"--current {word}: {value!r} is not a number") from None
        if not (math.isfinite(currents[name]) and currents[name] > 0):
            raise LayoutError(f"--current {word}: the current must be above 0 mA")
    missing = [name for name in FEED_CURRENTS if name not in currents]
    if missing:
        raise LayoutError(f"--current: no current for {' '.join(missing)}")
    return currents


def main():
    parser = argparse.ArgumentParser(description="LU.b, wide-metal spacing and RF feeds of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="netlist whose .subckt gives the ports that must be labelled")
    parser.add_argument("--current", action="append", metavar="NAME=mA",
                        help="greatest DC current of M1's path S, DM or D, or of the steering feed STEER "
                             "(all four): measures the RF feeds; REP, the replica branch's, adds "
                             "em_ratio_replica")
    arguments = parser.parse_args()
    try:
        currents = feed_currents(arguments.current)
        started = time.perf_counter()
        figures = measure(arguments.gds, arguments.cell, arguments.netlist, currents)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    # No worst distance is printed when there is nothing to measure it between.
    print(f"layout_rules: {time.perf_counter() - started:.2f} s", file=sys.stderr)
    if figures["lub_nplus_um2"] == 0:
        print(f"layout_rules: no N+ area in the substrate of {arguments.cell}", file=sys.stderr)
    elif "lub_worst_um" not in figures:
        print(f"layout_rules: no contacted substrate tie in {arguments.cell}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
