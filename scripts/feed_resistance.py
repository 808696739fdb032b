"""Series resistance and DC current density of lna_core's RF feeds, by a resistor mesh on the drawn shapes.

Each path runs through the shapes of one net, traced from a port label through Metal1..TopMetal2 and their
cuts. Each merged polygon of a level is meshed on its own rectilinear grid; cuts join the cells of the two
levels they overlap, and the device terminals are their contacts joined at the bottom.
"""
import math

import klayout.db as kdb
import numpy as np
import scipy.sparse as sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve


class FeedError(Exception):
    pass


# KIT FIGURES
# Resistance: magic's extraction rules of the kit, typical style ($PDK_ROOT/ihp-sg13g2/libs.tech/magic/
# ihp-sg13g2-extract.tech, variants (),(lvs): resist in milliohm a square, contact in milliohm a cut;
# metal6/metal7 are TopMetal1/TopMetal2, via5/via6 TopVia1/TopVia2, pc the poly contact, alldiffcont
# the diffusion contact). Current: the kit's tech LEF ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/
# sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE: mA a um of width on a routing layer, mA a cut on a cut layer).
# level: layer, mA a um
LEVELS = {
    "Metal1": ((8, 0), 1.0),
    "Metal2": ((10, 0), 2.0),
    "Metal3": ((30, 0), 2.0),
    "Metal4": ((50, 0), 2.0),
    "Metal5": ((67, 0), 2.0),
    "TopMetal1": ((126, 0), 15.0),
    "TopMetal2": ((134, 0), 16.0),
}
# cut: layer, level below, level above, mA a cut
CUTS = {
    "Via1": ((19, 0), "Metal1", "Metal2", 0.4),
    "Via2": ((29, 0), "Metal2", "Metal3", 0.4),
    "Via3": ((49, 0), "Metal3", "Metal4", 0.4),
    "Via4": ((66, 0), "Metal4", "Metal5", 0.4),
    "TopVia1": ((125, 0), "Metal5", "TopMetal1", 1.4),
    "TopVia2": ((133, 0), "TopMetal1", "TopMetal2", 10.0),
}
# typical figures: ohm a square of each level, ohm a cut of each cut and contact
TYPICAL = {
    "Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
    "TopMetal1": 0.018, "TopMetal2": 0.011,
    "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1,
    "poly_contact": 15.0, "diffusion_contact": 17.0,
}
# The LEF's Cont has no DCCURRENTDENSITY and the extraction rules give no current either, so a
# contact's current is printed (stderr), not judged.
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
# A MIM's top plate reaches TopMetal1 through Vmim (the kit's layer map: MIM 36/0, Vmim 129/0). The
# extraction rules give mimcc no resistance, so the plate and its Vmim cuts are one node.
MIM, VMIM = (36, 0), (129, 0)

# MESH RULE: grid lines at every vertex of a polygon and every edge of a cut on it, then each gap split
# evenly into steps of at most H_UM. A straight wire is then exact; what the step only approximates is
# the spreading round cuts and corners: a square corner of a 0.5 um strap counts 0.65 squares against
# 0.559 (the error halves with the step), and a cut-fed strap moves under 1 % down to a 0.025 um step
# (tests/test_feed_resistance.py). On lna_core (commit 3e101c7) a 0.05 um step moved each rf_*_ohm and
# each em_ratio by under 0.1 %.
H_UM = 0.2


# NETS
class Nets:
    """Nets of a flattened copy of the cell: Metal1..TopMetal2 with their cuts, contacts up to Metal1
    only (so that no net runs on through a diffusion, a gate or a poly resistor) and MIM plates
    through Vmim to TopMetal1."""

    def __init__(self, layout, cell):
        self.layout = layout.dup()
        self.top = self.layout.cell(cell.name)
        self.top.flatten(-1, True)
        self.dbu = self.layout.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        layer = {}
        for name, spec in list(LEVELS.items()) + list(CUTS.items()):
            layer[name] = self.l2n.make_layer(self.layout.layer(*spec[0]), name)
        for name, spec in (("Cont", CONT), ("MIM", MIM), ("Vmim", VMIM)):
            layer[name] = self.l2n.make_layer(self.layout.layer(*spec), name)
        for name in list(LEVELS) + list(CUTS) + ["Cont", "MIM", "Vmim"]:
            self.l2n.connect(layer[name])
        for name, (_, below, above, _) in CUTS.items():
            self.l2n.connect(layer[name], layer[below])
            self.l2n.connect(layer[name], layer[above])
        self.l2n.connect(layer["Cont"], layer["Metal1"])
        self.l2n.connect(layer["Vmim"], layer["MIM"])
        self.l2n.connect(layer["Vmim"], layer["TopMetal1"])
        self.l2n.extract_netlist()
        self.layer = layer
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)
        if self.circuit is None:
            raise FeedError(f"no circuit for {self.top.name} after net extraction")
        self.labels = self._labels(cell)

    def _labels(self, cell):
        """Texts of the original top cell on any datatype of a level's layer: name -> [(level, point)]."""
        by_number = {spec[0][0]: name for name, spec in LEVELS.items()}
        labels = {}
        layout = cell.layout()
        for index in layout.layer_indexes():
            level = by_number.get(layout.get_info(index).layer)
            if level is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                point = shape.text.trans.disp
                labels.setdefault(shape.text_string.upper(), []).append((level, kdb.Point(point.x, point.y)))
        return labels

    def shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.layer[name], True).merged()

    def net_of(self, name, point):
        return self.l2n.probe_net(self.layer[name], point)

    def pin(self, label):
        """The net and the pin polygons (level, Region) under a port label."""
        places = self.labels.get(label.upper())
        if not places:
            raise FeedError(f"no label {label} on metal in the top cell")
        net, pins = None, []
        for level, point in places:
            here = self.net_of(level, point)
            if here is None:
                raise FeedError(f"label {label} at ({point.x * self.dbu:g}, {point.y * self.dbu:g}) um "
                                f"is on no {level} shape")
            if net is not None and here.cluster_id != net.cluster_id:
                raise FeedError(f"labels {label} sit on two nets")
            net = here
            probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            pins.append((level, self.shapes(net, level).interacting(probe)))
        return net, pins

    def devices(self):
        """MOS devices: the channels of one Activ polygon under GatPoly, split by the net of their gate
        contacts; each device's diffusion terminals are the contacts in the pieces of diffusion (Activ
        less GatPoly) that touch its own channels, so fingers of several devices interleaved on one
        diffusion come apart."""
        shapes = self.top.begin_shapes_rec
        activ = kdb.Region(shapes(self.layout.layer(*ACTIV))).merged()
        poly = kdb.Region(shapes(self.layout.layer(*GATPOLY))).merged()
        conts = kdb.Region(shapes(self.layout.layer(*CONT))).merged()
        net_of_cont = {}
        for net in self.circuit.each_net():
            for polygon in self.shapes(net, "Cont").each():
                net_of_cont[_key(polygon.bbox())] = net
        found = []
        for index, polygon in enumerate(activ.each()):
            area = kdb.Region(polygon)
            gates = poly.overlapping(area)
            if gates.is_empty():
                continue
            diffusion = conts.overlapping(area).not_overlapping(poly)
            pieces = (area - poly).merged()
            by_net = {}
            for gate in gates.each():
                gate_region = kdb.Region(gate)
                on_gate = conts.overlapping(gate_region).not_overlapping(activ)
                channel = area & gate_region
                for net, cuts in _split(on_gate, net_of_cont).items():
                    entry = by_net.setdefault(net.cluster_id, [net, 0, kdb.Region(), kdb.Region()])
                    entry[1] += channel.area()
                    entry[2] += cuts
                    entry[3] += channel
            for net, gate_area, cuts, channels in by_net.values():
                terminals = _split(diffusion.overlapping(pieces.interacting(channels)), net_of_cont)
                found.append(Device(index, net, gate_area * self.dbu ** 2, cuts, terminals))
        return found


class Device:
    def __init__(self, activ, gate, gate_area, gate_contacts, diffusion):
        self.activ, self.gate, self.gate_area, self.gate_contacts = activ, gate, gate_area, gate_contacts
        self.diffusion = {net.cluster_id: (net, cuts) for net, cuts in diffusion.items()}

    def on(self, net):
        return net.cluster_id in self.diffusion

    def contacts(self, net):
        return self.diffusion[net.cluster_id][1]


def _key(box):
    return box.left, box.bottom, box.right, box.top


def _split(cuts, net_of_cont):
    by_net = {}
    for polygon in cuts.each():
        net = net_of_cont.get(_key(polygon.bbox()))
        if net is None:
            continue
        by_net.setdefault(net.cluster_id, (net, kdb.Region()))[1].insert(polygon)
    return dict(by_net.values())


# MESH
class Terminal:
    """One end of a path. A pin: every cell of the polygons given is the node (the wiring outside meets
    the pin anywhere). Cuts: each cut joins the cells of its level that it overlaps to the node through
    its own resistance, shared out by area (0 ohm: those cells are the node)."""

    def __init__(self, name, level, region, ohm=None):
        self.name, self.level, self.region, self.ohm = name, level, region, ohm
        if region.is_empty():
            raise FeedError(f"{name}: no shapes")

    @property
    def is_pin(self):
        return self.ohm is None


def _refine(lines, step):
    lines = np.unique(np.asarray(lines, dtype=float))
    out = [lines[:1]]
    for low, high in zip(lines[:-1], lines[1:]):
        count = max(1, math.ceil((high - low) / step - 1e-9))
        out.append(low + (high - low) * np.arange(1, count + 1) / count)
    return np.concatenate(out)


class Grid:
    """The mesh of one merged polygon of one level."""

    def __init__(self, level, polygon, marks, step, first):
        self.level, self.polygon, self.pin = level, polygon, False
        box = polygon.bbox()
        self.box = box
        xs = [point.x for point in polygon.each_point_hull()]
        ys = [point.y for point in polygon.each_point_hull()]
        for hole in range(polygon.holes()):
            xs += [point.x for point in polygon.each_point_hole(hole)]
            ys += [point.y for point in polygon.each_point_hole(hole)]
        if len(marks):
            inside_x = marks[:, [0, 2]].ravel()
            inside_y = marks[:, [1, 3]].ravel()
            xs += list(inside_x[(inside_x > box.left) & (inside_x < box.right)])
            ys += list(inside_y[(inside_y > box.bottom) & (inside_y < box.top)])
        self.xs, self.ys = _refine(xs, step), _refine(ys, step)
        self.dx, self.dy = np.diff(self.xs), np.diff(self.ys)
        inside = np.zeros((len(self.dy), len(self.dx)), bool)
        for part in polygon.decompose_trapezoids():
            part_box = part.bbox()
            i0, i1 = np.searchsorted(self.ys, [part_box.bottom, part_box.top])
            if part.is_box():
                j0, j1 = np.searchsorted(self.xs, [part_box.left, part_box.right])
                inside[i0:i1, j0:j1] = True
                continue
            centres_x = (self.xs[:-1] + self.xs[1:]) / 2
            for i in range(i0, i1):
                yc = (self.ys[i] + self.ys[i + 1]) / 2
                crossings = []
                points = list(part.each_point())
                for a, b in zip(points, points[1:] + points[:1]):
                    if (a.y - yc) * (b.y - yc) < 0:
                        crossings.append(a.x + (b.x - a.x) * (yc - a.y) / (b.y - a.y))
                if len(crossings) >= 2:
                    inside[i] |= (centres_x > min(crossings)) & (centres_x < max(crossings))
        self.inside = inside
        self.ids = np.full(inside.shape, -1, dtype=np.int64)
        self.count = int(inside.sum())
        self.ids[inside] = first + np.arange(self.count)

    def link(self, sheet, fixed):
        """Conductances between neighbouring cells, across columns and up rows. A cell fixed to a
        terminal node holds the node's potential out to its edge, so only the free cell's half counts."""
        free_x = np.where(fixed, 0.0, self.dx[None, :])
        free_y = np.where(fixed, 0.0, self.dy[:, None])
        self.across = self.inside[:, :-1] & self.inside[:, 1:]
        self.up = self.inside[:-1, :] & self.inside[1:, :]
        with np.errstate(divide="ignore"):
            self.g_across = self.dy[:, None] / (sheet * (free_x[:, :-1] + free_x[:, 1:]) / 2)
            self.g_up = self.dx[None, :] / (sheet * (free_y[:-1, :] + free_y[1:, :]) / 2)
        return ((self.ids[:, :-1][self.across], self.ids[:, 1:][self.across], self.g_across[self.across]),
                (self.ids[:-1, :][self.up], self.ids[1:, :][self.up], self.g_up[self.up]))

    def under(self, box):
        """Cells overlapping a box (x0, y0, x1, y1): ids and the overlaps, clipped to the box."""
        x0, y0, x1, y1 = box
        j0, j1 = max(0, np.searchsorted(self.xs, x0, "right") - 1), np.searchsorted(self.xs, x1, "left")
        i0, i1 = max(0, np.searchsorted(self.ys, y0, "right") - 1), np.searchsorted(self.ys, y1, "left")
        if j1 <= j0 or i1 <= i0:
            return None
        ids = self.ids[i0:i1, j0:j1]
        cx0 = np.maximum(self.xs[j0:j1], x0)
        cx1 = np.minimum(self.xs[j0 + 1:j1 + 1], x1)
        cy0 = np.maximum(self.ys[i0:i1], y0)
        cy1 = np.minimum(self.ys[i0 + 1:i1 + 1], y1)
        keep = (ids >= 0) & ((cx1 - cx0) > 0)[None, :] & ((cy1 - cy0) > 0)[:, None]
        if not keep.any():
            return None
        rows, cols = np.nonzero(keep)
        return ids[keep], cx0[cols], cx1[cols], cy0[rows], cy1[rows]


def _boxes(region):
    return np.array([_key(polygon.bbox()) for polygon in region.each()], dtype=float).reshape(-1, 4)


class Path:
    """The resistor mesh of one net between two terminals, solved for 1 V across it."""

    def __init__(self, name, levels, cuts, a, b, kit=TYPICAL, dbu=0.001, step_um=H_UM):
        self.name, self.dbu, self.kit = name, dbu, kit
        self.a, self.b = a, b
        step = step_um / dbu
        # cut boxes by layer, and the edges they set on each level
        self.cut_boxes = {name_: _boxes(cuts[name_]) for name_ in CUTS if name_ in cuts}
        marks = {level: [] for level in LEVELS}
        for name_, boxes in self.cut_boxes.items():
            _, below, above, _ = CUTS[name_]
            marks[below].append(boxes)
            marks[above].append(boxes)
        for terminal in (a, b):
            if terminal.level not in LEVELS:
                raise FeedError(f"{terminal.name}: no level {terminal.level}")
            if not terminal.is_pin:
                marks[terminal.level].append(_boxes(terminal.region))
        self.grids = {level: [] for level in LEVELS}
        count = 0
        for level in LEVELS:
            region = levels.get(level)
            if region is None or region.is_empty():
                continue
            level_marks = np.concatenate(marks[level]) if marks[level] else np.zeros((0, 4))
            for polygon in region.each():
                box = polygon.bbox()
                near = level_marks[(level_marks[:, 2] > box.left) & (level_marks[:, 0] < box.right)
                                   & (level_marks[:, 3] > box.bottom) & (level_marks[:, 1] < box.top)]
                grid = Grid(level, polygon, near, step, count)
                count += grid.count
                self.grids[level].append(grid)
        self.cells = count
        self.grid_boxes = {level: np.array([_key(grid.box) for grid in grids], dtype=float).reshape(-1, 4)
                           for level, grids in self.grids.items()}
        self.node_a, self.node_b = count, count + 1
        self.alias = np.arange(count + 2)
        # terminals fixed to a node: a pin's polygons, and cells under cuts of no resistance
        links = {}
        for terminal, node in ((a, self.node_a), (b, self.node_b)):
            if terminal.is_pin:
                hit = False
                for grid in self.grids[terminal.level]:
                    if terminal.region.interacting(kdb.Region(grid.polygon)).is_empty():
                        continue
                    self.alias[grid.ids[grid.inside]] = node
                    grid.pin = True
                    hit = True
                if not hit:
                    raise FeedError(f"{terminal.name}: the pin is on no meshed shape")
                continue
            links[terminal.name] = self._cut_links(_boxes(terminal.region), None, terminal.level, terminal.ohm, node)
            if len(links[terminal.name][0]) == 0:
                raise FeedError(f"{terminal.name}: no cut lands on {terminal.level}")
            if terminal.ohm == 0:
                self.alias[links.pop(terminal.name)[1]] = node
        self.terminal_links = links
        edges = list(links.values())
        # in-level links
        for level, grids in self.grids.items():
            for grid in grids:
                fixed = np.zeros(grid.inside.shape, bool)
                fixed[grid.inside] = self.alias[grid.ids[grid.inside]] != grid.ids[grid.inside]
                edges.extend(grid.link(kit[level], fixed))
        # cuts between levels: columns of a cut's area, each carrying its share of the cut's conductance
        self.cut_links = {}
        for name_, boxes in self.cut_boxes.items():
            _, below, above, _ = CUTS[name_]
            links = self._cut_links(boxes, below, above, kit[name_])
            self.cut_links[name_] = links
            edges.append(links)
        self._solve(edges)

    def _cut_links(self, boxes, below, above, ohm, node=None):
        """(lower node, upper node, conductance, cut index) of each column of each cut."""
        lows, highs, gs, which = [], [], [], []
        for index, box in enumerate(boxes):
            area = (box[2] - box[0]) * (box[3] - box[1])
            upper = self._cells(above, box)
            if upper is None:
                continue
            if below is None:  # a terminal: the cut's far side is the node
                ids, x0, x1, y0, y1 = upper
                lows.append(np.full(len(ids), node))
                highs.append(ids)
                gs.append((x1 - x0) * (y1 - y0) / area / ohm if ohm else np.zeros(len(ids)))
                which.append(np.full(len(ids), index))
                continue
            lower = self._cells(below, box)
            if lower is None:
                continue
            la, lx0, lx1, ly0, ly1 = lower
            ua, ux0, ux1, uy0, uy1 = upper
            ox = np.minimum(lx1[:, None], ux1[None, :]) - np.maximum(lx0[:, None], ux0[None, :])
            oy = np.minimum(ly1[:, None], uy1[None, :]) - np.maximum(ly0[:, None], uy0[None, :])
            overlap = np.clip(ox, 0, None) * np.clip(oy, 0, None)
            low_index, high_index = np.nonzero(overlap > 0)
            lows.append(la[low_index])
            highs.append(ua[high_index])
            gs.append(overlap[low_index, high_index] / area / ohm)
            which.append(np.full(len(low_index), index))
        if not lows:
            empty = np.zeros(0, dtype=np.int64)
            return empty, empty, np.zeros(0), empty
        return np.concatenate(lows), np.concatenate(highs), np.concatenate(gs), np.concatenate(which)

    def _cells(self, level, box):
        boxes = self.grid_boxes[level]
        near = (boxes[:, 0] < box[2]) & (box[0] < boxes[:, 2]) & (boxes[:, 1] < box[3]) & (box[1] < boxes[:, 3])
        found = []
        for index in np.nonzero(near)[0]:
            hit = self.grids[level][index].under(box)
            if hit is not None:
                found.append(hit)
        if not found:
            return None
        return tuple(np.concatenate(parts) for parts in zip(*found))

    def _solve(self, edges):
        n = self.cells + 2
        first = self.alias[np.concatenate([e[0] for e in edges])]
        second = self.alias[np.concatenate([e[1] for e in edges])]
        g = np.concatenate([e[2] for e in edges])
        keep = first != second
        first, second, g = first[keep], second[keep], g[keep]
        if not np.all(np.isfinite(g)) or np.any(g < 0):
            raise FeedError(f"{self.name}: {self.a.name} touches {self.b.name}")
        w = sparse.coo_matrix((np.concatenate([g, g]), (np.concatenate([first, second]),
                                                       np.concatenate([second, first]))), shape=(n, n)).tocsr()
        _, label = connected_components(w, directed=False)
        if label[self.node_a] != label[self.node_b]:
            raise FeedError(f"{self.name}: {self.a.name} never reaches {self.b.name}")
        live = label == label[self.node_a]
        live[[self.node_a, self.node_b]] = False
        unknown = np.nonzero(live)[0]
        laplacian = sparse.diags(np.asarray(w.sum(axis=1)).ravel()) - w
        v = np.zeros(n)
        v[self.node_a] = 1.0
        if len(unknown):
            lap = laplacian.tocsr()
            rhs = -lap[unknown][:, [self.node_a]].toarray().ravel()
            v[unknown] = spsolve(lap[unknown][:, unknown].tocsc(), rhs)
        into_b = w[self.node_b].toarray().ravel()
        current = float(into_b @ v)
        if not (current > 0 and math.isfinite(current)):
            raise FeedError(f"{self.name}: no current between {self.a.name} and {self.b.name}")
        self.v = v
        self.ohm = 1.0 / current
        self.nodes = len(unknown)

    def potential(self, ids):
        return self.v[self.alias[ids]]

    # CURRENT DENSITY
    def density(self, current_ma):
        """Worst cross-section of each level (mA a um) and worst cut of each cut layer (mA), for a
        current through the path: [(ratio to the limit, value, where)]."""
        scale = current_ma * self.ohm  # volts across the path for that current
        found = []
        for level, grids in self.grids.items():
            limit = LEVELS[level][1]
            best = None
            for grid in grids:
                if grid.pin:
                    continue
                v = np.where(grid.inside, self.potential(np.maximum(grid.ids, 0)), np.nan) * scale
                across, up = grid.across, grid.up
                with np.errstate(invalid="ignore"):
                    i_across = np.where(across, grid.g_across * (v[:, :-1] - v[:, 1:]), 0.0)
                    i_up = np.where(up, grid.g_up * (v[:-1, :] - v[1:, :]), 0.0)
                i_across, i_up = np.nan_to_num(i_across), np.nan_to_num(i_up)
                # straight cross-sections: runs of faces along one grid line
                for faces, flow, lengths, along in ((across.T, i_across.T, self._um(grid.dy), "x"),
                                                    (up, i_up, self._um(grid.dx), "y")):
                    hit = _worst_run(faces, np.abs(flow), lengths)
                    if hit is None:
                        continue
                    density, line, start, stop = hit
                    if best is None or density > best[0]:
                        if along == "x":
                            where = (f"{level} cross-section x = {self._um(grid.xs[line + 1]):.3f} um, "
                                     f"y {self._um(grid.ys[start]):.3f}..{self._um(grid.ys[stop]):.3f} um")
                        else:
                            where = (f"{level} cross-section y = {self._um(grid.ys[line + 1]):.3f} um, "
                                     f"x {self._um(grid.xs[start]):.3f}..{self._um(grid.xs[stop]):.3f} um")
                        best = (density, where)
            if best is not None:
                found.append((best[0] / limit, best[0], best[1] + f": {best[0]:.3f} mA/um against {limit:g}"))
        for name_, (low, high, g, which) in self.cut_links.items():
            if len(g) == 0:
                continue
            per_cut = np.bincount(which, weights=g * (self.potential(low) - self.potential(high)) * scale)
            worst = int(np.argmax(np.abs(per_cut)))
            value, limit = abs(per_cut[worst]), CUTS[name_][3]
            box = self.cut_boxes[name_][worst]
            found.append((value / limit, value, f"{name_} cut at ({self._um(box[0]):.3f}, {self._um(box[1]):.3f}) um: "
                                                f"{value:.3f} mA against {limit:g}"))
        return found

    def shares(self):
        """Each layer's part of the resistance (ohm): its dissipation over the current squared. The
        parts add up to the whole (Tellegen), which the tests check."""
        current = 1.0 / self.ohm
        parts = {}
        for level, grids in self.grids.items():
            total = 0.0
            for grid in grids:
                v = np.where(grid.inside, self.potential(np.maximum(grid.ids, 0)), 0.0)
                for faces, g, first, second in ((grid.across, grid.g_across, v[:, :-1], v[:, 1:]),
                                                (grid.up, grid.g_up, v[:-1, :], v[1:, :])):
                    drop = np.where(faces, first - second, 0.0)
                    live = drop != 0
                    total += float(np.sum(g[live] * drop[live] ** 2))
            if total:
                parts[level] = total / current ** 2
        for name_, (low, high, g, _) in list(self.cut_links.items()) + list(self.terminal_links.items()):
            total = float(np.sum(g * (self.potential(low) - self.potential(high)) ** 2))
            if total:
                parts[name_] = total / current ** 2
        return parts

    def contact_currents(self, current_ma):
        """Greatest current of one contact of each contact terminal (mA): no limit to judge it by."""
        scale = current_ma * self.ohm
        out = {}
        for name_, (low, high, g, which) in self.terminal_links.items():
            per_cut = np.bincount(which, weights=g * (self.potential(high) - self.potential(low)) * scale)
            out[name_] = float(np.max(np.abs(per_cut)))
        return out

    def _um(self, value):
        return value * self.dbu


def _worst_run(faces, flow, lengths):
    """Over each line (a row of faces), runs of neighbouring faces are the cross-sections of a wire:
    their summed |current| over their summed length. Returns (density, line, start, stop) of the worst."""
    lines, places = faces.shape
    if lines == 0 or places == 0 or not faces.any():
        return None
    before = np.zeros_like(faces)
    before[:, 1:] = faces[:, :-1]
    starts = faces & ~before
    run = np.cumsum(starts.ravel()).reshape(faces.shape)
    run = np.where(faces, run, 0)
    total = np.bincount(run.ravel(), weights=flow.ravel())
    length = np.bincount(run.ravel(), weights=np.broadcast_to(lengths[None, :], faces.shape).ravel())
    density = np.where(length > 0, total / np.where(length > 0, length, 1), 0)
    density[0] = -1
    worst = int(np.argmax(density))
    line, places_hit = np.nonzero(run == worst)
    return density[worst], int(line[0]), int(places_hit.min()), int(places_hit.max()) + 1


def net_shapes(nets, net):
    levels = {level: nets.shapes(net, level) for level in LEVELS}
    cuts = {name: nets.shapes(net, name) for name in CUTS}
    return levels, cuts


def path(nets, net, name, a, b, kit=TYPICAL, step_um=H_UM):
    levels, cuts = net_shapes(nets, net)
    return Path(name, levels, cuts, a, b, kit, nets.dbu, step_um)


# THE RF FEEDS OF LNA_CORE
# DC paths judged for current density: current key, path. S feeds M1's sources; DM runs from M1's drains
# to the cascode's sources; D from the pin to M2A's and M2B's drains; STEER from the VDD pin to M2S's
# drains, which carry 3/4 of the core current in low gain.
EM_PATHS = (("S", "source"), ("DM", "dm"), ("D", "drain"), ("STEER", "steer"))
# The replica's own branch, judged at its own current (REP) when one is given: S's feed to MR's
# sources, RDM from MRC's sources to MR's drains, RD from the PMOS diode's drains to MRC's drains
REPLICA_PATHS = (("s", "replica source"), ("rdm", "RDM"), ("rd", "RD"))

def largest(devices, what):
    if not devices:
        raise FeedError(f"no transistor {what}")
    return max(devices, key=lambda device: device.gate_area)


def feeds(layout, cell, currents, kit=TYPICAL, step_um=H_UM, log=None):
    """rf_*_ohm of the RF feeds and em_ratio of the DC paths, for currents {"S", "DM", "D", "STEER"} in mA.

    M1 is the largest transistor gated by G, DM its drain net. The cascode is every other transistor with
    a terminal on DM and its gate elsewhere: two on D (M2A, the smaller, always on, gated by CG; M2B
    on GH) and one on VDD (M2S, the steering device, on GL). Each cascode gate is fed from the largest
    MIM top plate on its net."""
    nets = Nets(layout, cell)
    g_net, g_pins = nets.pin("G")
    s_net, s_pins = nets.pin("S")
    d_net, d_pins = nets.pin("D")
    vdd_net, vdd_pins = nets.pin("VDD")
    devices = nets.devices()
    m1 = largest([d for d in devices if d.gate.cluster_id == g_net.cluster_id], "has its gate on G's net")
    if not m1.on(s_net):
        raise FeedError("S's net reaches no source contact of M1 (the largest transistor on G)")
    drains1 = [net for key, (net, _) in m1.diffusion.items() if key != s_net.cluster_id]
    if len(drains1) != 1:
        raise FeedError(f"M1 has {len(drains1)} diffusion nets besides S, not one")
    dm_net = drains1[0]
    cascode = [d for d in devices if d.activ != m1.activ and d.on(dm_net) and d.gate.cluster_id != dm_net.cluster_id]
    on_d = sorted((d for d in cascode if d.on(d_net)), key=lambda device: device.gate_area)
    steer = [d for d in cascode if d.on(vdd_net)]
    if len(on_d) != 2 or len(steer) != 1:
        raise FeedError(f"the cascode on M1's drain net has {len(on_d)} transistors on D and {len(steer)} on VDD, "
                        "not two (M2A, M2B) and one (M2S)")
    parts = {"M2A": on_d[0], "M2B": on_d[1], "M2S": steer[0]}
    if len({device.gate.cluster_id for device in parts.values()}) != 3:
        raise FeedError("M2A, M2B and M2S do not have three gate nets")
    plates = {}
    for name, device in parts.items():
        mims = nets.shapes(device.gate, "MIM")
        if mims.is_empty():
            raise FeedError(f"no MIM top plate on {name}'s gate net")
        plate = max(mims.each(), key=lambda polygon: polygon.area())
        plates[name] = (plate, nets.shapes(device.gate, "Vmim").interacting(kdb.Region(plate)))
    if log:
        log(f"M1: gate {m1.gate_area:.2f} um2, {m1.gate_contacts.count()} gate and "
            f"{m1.contacts(s_net).count()} source contacts; "
            + "; ".join(f"{name}: gate {device.gate_area:.2f} um2, {device.gate_contacts.count()} gate contacts, "
                        f"plate {plates[name][0].area() * nets.dbu ** 2:.1f} um2 with {plates[name][1].count()} Vmim"
                        for name, device in parts.items()))

    def pin(label, pins):
        levels = {level for level, _ in pins}
        if len(levels) != 1:
            raise FeedError(f"labels {label} sit on {len(levels)} levels")
        region = kdb.Region()
        for _, part in pins:
            region += part
        return Terminal(f"{label} pin", levels.pop(), region)

    def gate(name, label):
        plate, vmim = plates[name]
        return path(nets, parts[name].gate, f"{label} feed", Terminal(f"{name}'s plate", "TopMetal1", vmim, 0),
                    Terminal(f"{name} gate contacts", "Metal1", parts[name].gate_contacts, poly), kit, step_um)

    poly, diffusion = kit["poly_contact"], kit["diffusion_contact"]
    # a strip between two fingers of different devices is a terminal of both: each contact once
    d_contacts = (parts["M2A"].contacts(d_net) + parts["M2B"].contacts(d_net)).merged()
    dm_contacts = kdb.Region()
    for device in parts.values():
        dm_contacts += device.contacts(dm_net)
    dm_contacts.merge()
    paths = {
        "gate": path(nets, g_net, "G feed", pin("G", g_pins),
                     Terminal("M1 gate contacts", "Metal1", m1.gate_contacts, poly), kit, step_um),
        "source": path(nets, s_net, "S feed", pin("S", s_pins),
                       Terminal("M1 source contacts", "Metal1", m1.contacts(s_net), diffusion), kit, step_um),
        "drain": path(nets, d_net, "D feed", pin("D", d_pins),
                      Terminal("M2A and M2B drain contacts", "Metal1", d_contacts, diffusion), kit, step_um),
        "steer": path(nets, vdd_net, "Steering feed", pin("VDD", vdd_pins),
                      Terminal("M2S drain contacts", "Metal1", parts["M2S"].contacts(vdd_net), diffusion), kit, step_um),
        "cascode_gate": gate("M2A", "CG"),
        "gh_gate": gate("M2B", "GH"),
        "gl_gate": gate("M2S", "GL"),
        "dm": path(nets, dm_net, "DM path", Terminal("M1 drain contacts", "Metal1", m1.contacts(dm_net), diffusion),
                   Terminal("cascode source contacts", "Metal1", dm_contacts, diffusion), kit, step_um),
    }
    figures = {f"rf_{name}_ohm": paths[name].ohm
               for name in ("gate", "source", "drain", "cascode_gate", "gh_gate", "gl_gate", "steer")}
    if log:
        for p in paths.values():
            log(f"{p.name} ({p.a.name} to {p.b.name}): {p.ohm:.3f} ohm, {p.nodes} mesh nodes; "
                + ", ".join(f"{name} {value:.3f}" for name, value in p.shares().items() if value >= 0.0005))
    worst_all = None
    ratios = {}
    for key, name in EM_PATHS:
        found = paths[name].density(currents[key])
        if not found:
            raise FeedError(f"{paths[name].name}: no wire or cut to judge")
        found.sort(key=lambda item: -item[0])
        ratio, _, where = found[0]
        ratios[key] = ratio
        if log:
            log(f"em {key} at {currents[key]:g} mA: worst {ratio:.3f}, {where}")
            log(f"em {key}, worst of each layer: "
                + ", ".join(f"{item[2].split()[0]} {item[0]:.3f}" for item in found if item[0] >= 0.0005))
            for contact, value in paths[name].contact_currents(currents[key]).items():
                log(f"em {key}: greatest current of one of the {contact} {value:.3f} mA (no kit limit)")
        if worst_all is None or ratio > worst_all:
            worst_all = ratio
    figures["em_ratio"] = worst_all
    for key, _ in EM_PATHS:
        figures[f"em_ratio_{key.lower()}"] = ratios[key]
    for key, _ in EM_PATHS:
        figures[f"em_current_{key.lower()}_ma"] = currents[key]
    if "REP" in currents:
        figures.update(replica(nets, devices, m1, s_net, s_pins, vdd_net, currents["REP"], kit, step_um, log, pin))
    return figures


def replica(nets, devices, m1, s_net, s_pins, vdd_net, current, kit, step_um, log, pin):
    """em_ratio_replica: the worst of the replica branch's paths at its current (mA).

    MR is the one transistor besides M1 with a terminal on S, RDM its other diffusion net; MRC the one
    other transistor on RDM, RD its other net; the load is every transistor with its gate and one
    terminal on RD and the other on VDD (the PMOS diode, drawn in parts)."""
    diffusion = kit["diffusion_contact"]

    def other(device, net, what):
        nets_ = [n for key, (n, _) in device.diffusion.items() if key != net.cluster_id]
        if len(nets_) != 1:
            raise FeedError(f"{what} has {len(nets_)} diffusion nets besides its own, not one")
        return nets_[0]

    on_s = [d for d in devices if d is not m1 and d.on(s_net)]
    if len(on_s) != 1:
        raise FeedError(f"{len(on_s)} transistors besides M1 have a terminal on S, not one (the replica MR)")
    mr = on_s[0]
    rdm_net = other(mr, s_net, "MR")
    on_rdm = [d for d in devices if d is not mr and d.on(rdm_net)]
    if len(on_rdm) != 1:
        raise FeedError(f"{len(on_rdm)} transistors besides MR have a terminal on MR's drain net, not one (MRC)")
    mrc = on_rdm[0]
    rd_net = other(mrc, rdm_net, "MRC")
    load = [d for d in devices if d.on(rd_net) and d.on(vdd_net) and d.gate.cluster_id == rd_net.cluster_id]
    if not load:
        raise FeedError("no diode-connected transistor from MRC's drain net to VDD (the replica's load)")
    load_drains = kdb.Region()
    for device in load:
        load_drains += device.contacts(rd_net)
    load_drains.merge()
    if log:
        log(f"replica: MR gate {mr.gate_area:.2f} um2, {mr.contacts(s_net).count()} source and "
            f"{mr.contacts(rdm_net).count()} drain contacts; MRC gate {mrc.gate_area:.2f} um2; load of "
            f"{len(load)} parts, {load_drains.count()} drain contacts")
    paths = {
        "s": path(nets, s_net, "replica source", pin("S", s_pins),
                  Terminal("MR source contacts", "Metal1", mr.contacts(s_net), diffusion), kit, step_um),
        "rdm": path(nets, rdm_net, "RDM", Terminal("MRC source contacts", "Metal1", mrc.contacts(rdm_net), diffusion),
                    Terminal("MR drain contacts", "Metal1", mr.contacts(rdm_net), diffusion), kit, step_um),
        "rd": path(nets, rd_net, "RD", Terminal("load drain contacts", "Metal1", load_drains, diffusion),
                   Terminal("MRC drain contacts", "Metal1", mrc.contacts(rd_net), diffusion), kit, step_um),
    }
    figures = {}
    for key, _ in REPLICA_PATHS:
        found = paths[key].density(current)
        if not found:
            raise FeedError(f"{paths[key].name}: no wire or cut to judge")
        found.sort(key=lambda item: -item[0])
        figures[f"em_ratio_rep_{key}"] = found[0][0]
        if log:
            log(f"{paths[key].name} ({paths[key].a.name} to {paths[key].b.name}): {paths[key].ohm:.3f} ohm")
            log(f"em REP {paths[key].name} at {current:g} mA: worst {found[0][0]:.3f}, {found[0][2]}")
            log(f"em REP {paths[key].name}, worst of each layer: "
                + ", ".join(f"{item[2].split()[0]} {item[0]:.3f}" for item in found if item[0] >= 0.0005))
    figures["em_ratio_replica"] = max(figures[f"em_ratio_rep_{key}"] for key, _ in REPLICA_PATHS)
    figures["em_current_rep_ma"] = current
    return figures
