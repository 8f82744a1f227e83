# ----------------------------------------------------------------------------
# wiring.py
# Resistance of a drawn cell's wiring, meshed from its GDS
# ----------------------------------------------------------------------------
#
# Usage: wiring.py GDS CELL NODES OUT
#
# The capacitance-only extraction leaves the wiring's resistance out. This
# script meshes every drawn conductor of CELL (silicided Activ outside the
# gates, Metal1 to TopMetal2) on a rectilinear grid that follows the drawn
# edges, joins the layers through each drawn cut (Cont on Activ, Via1 to
# TopVia2), and writes the mesh, reduced to the nodes that NODES names, as
# a SPICE subcircuit with those nodes as its pins:
#
#   term  NAME LAYER X1 Y1 X2 Y2   every mesh cell of LAYER whose centre
#                                  lies in the box is the one node NAME
#                                  (a device's own terminal metal)
#   point NAME LAYER X Y           the mesh cell of LAYER under the point
#   device CELL T1 T2 ... | LINE   every instance of CELL is a device: each
#                                  terminal Tk is the Metal1 box of CELL that
#                                  holds the text Tk, named INSTANCE_Tk, and
#                                  LINE, with {name}, {Tk} and point names
#                                  filled in, is its instance line
#
# A second subcircuit, CELL_drawn, holds the wiring and every device, with
# the points as its pins, so that a bench can put it in place of the cell.
# Coordinates are in um in CELL's own frame. The sheet and cut resistances
# are the kit's typical parasitic tables (the ITF file), read at run time,
# and serve every corner. Meshed islands that reach no named node carry no
# current and are left out. A cut with a conductor on one side only (onto
# poly or a device's own inner layers) joins nothing. A name whose place
# holds no drawn conductor ends the run with an error.

import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

ITF = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")

# GDS layer of each conductor and cut, and the name the ITF gives it
CONDUCTORS = {
    "Activ":  (1, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
CUTS = {
    # cut: (GDS layer, ITF name, lower conductor, upper conductor)
    "Cont": ((6, 0), "ContIntActiv", "Activ", "Metal1"),
    "Via1": ((19, 0), "Via1", "Metal1", "Metal2"),
    "Via2": ((29, 0), "Via2", "Metal2", "Metal3"),
    "Via3": ((49, 0), "Via3", "Metal3", "Metal4"),
    "Via4": ((66, 0), "Via4", "Metal4", "Metal5"),
    "TopVia1": ((125, 0), "TopVia1", "Metal5", "TopMetal1"),
    "TopVia2": ((133, 0), "TopVia2", "TopMetal1", "TopMetal2"),
}

# Activ under GatPoly is a channel, not a conductor
GATPOLY = (5, 0)

# Largest mesh cell along a conductor, um. Halving it moved the drawn
# pair's chopped share by under 1 nV (doc/corners.rst, section 5).
HMAX = float(os.environ.get("WIRING_HMAX", "0.5"))


def read_itf(path):
    """Sheet resistance (ohm/sq) of each conductor and resistance of one cut."""
    text = path.read_text()
    sheet = {name: float(value) for name, value in
             re.findall(r"CONDUCTOR\s+(\w+)\s*\{[^}]*RPSQ=([0-9.eE+-]+)", text)}
    cut = {name: float(value) for name, value in
           re.findall(r"VIA\s+(\w+)\s*\{[^}]*RPV=([0-9.eE+-]+)", text)}
    for name in CONDUCTORS:
        if name not in sheet:
            sys.exit(f"wiring.py: no RPSQ for {name} in {path}")
    for _, itf_name, _, _ in CUTS.values():
        if itf_name not in cut:
            sys.exit(f"wiring.py: no RPV for {itf_name} in {path}")
    return sheet, cut


def read_nodes(path):
    terms, points, devices = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("device ") and "|" in line:
            head, template = line.split("|", 1)
            words = head.split()
            if len(words) >= 3:
                devices.append((words[1], words[2:], template.strip()))
                continue
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "term" and len(words) == 7 and words[2] in CONDUCTORS:
            terms.append((words[1], words[2], *map(float, words[3:])))
        elif words[0] == "point" and len(words) == 5 and words[2] in CONDUCTORS:
            points.append((words[1], words[2], float(words[3]), float(words[4])))
        else:
            sys.exit(f"wiring.py: line {number} of {path} is not a term or point: {line}")
    return terms, points, devices


class Mesh:
    """One conductor's cells on a grid that follows its drawn edges."""

    def __init__(self, region, dbu):
        boxes = []
        for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
            box = polygon.bbox()
            if polygon.area() != box.area():
                sys.exit("wiring.py: a conductor is not Manhattan")
            boxes.append(box)
        self.boxes = boxes
        xs = sorted({b.left for b in boxes} | {b.right for b in boxes})
        ys = sorted({b.bottom for b in boxes} | {b.top for b in boxes})
        step = HMAX / dbu
        self.x = self.refine(xs, step)
        self.y = self.refine(ys, step)
        self.dbu = dbu
        nx, ny = len(self.x) - 1, len(self.y) - 1
        self.filled = np.zeros((max(nx, 0), max(ny, 0)), dtype=bool)
        for b in boxes:
            i0, i1 = np.searchsorted(self.x, [b.left, b.right])
            j0, j1 = np.searchsorted(self.y, [b.bottom, b.top])
            self.filled[i0:i1, j0:j1] = True
        self.index = -np.ones(self.filled.shape, dtype=np.int64)

    @staticmethod
    def refine(edges, step):
        out = []
        for a, b in zip(edges, edges[1:]):
            parts = max(1, math.ceil((b - a) / step))
            out.extend(a + (b - a) * k / parts for k in range(parts))
        if edges:
            out.append(edges[-1])
        return np.array(out, dtype=float)

    def cell_at(self, x, y):
        """Grid cell holding the point (dbu), or None where nothing is drawn."""
        i = np.searchsorted(self.x, x, side="right") - 1
        j = np.searchsorted(self.y, y, side="right") - 1
        if 0 <= i < self.filled.shape[0] and 0 <= j < self.filled.shape[1] and self.filled[i, j]:
            return i, j
        return None

    def cells_in(self, x1, y1, x2, y2):
        cx = (self.x[:-1] + self.x[1:]) / 2
        cy = (self.y[:-1] + self.y[1:]) / 2
        inside_x = (cx > x1) & (cx < x2)
        inside_y = (cy > y1) & (cy < y2)
        mask = np.outer(inside_x, inside_y) & self.filled
        return list(zip(*np.nonzero(mask)))


class UnionFind:
    def __init__(self, size):
        self.parent = np.arange(size)

    def find(self, a):
        root = a
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[a] != root:
            self.parent[a], a = root, self.parent[a]
        return root

    def join(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra


def reduce(graph, keep):
    """Eliminate every node outside keep by the star-mesh transform.

    Each step removes the node of fewest neighbours and joins its neighbours
    pairwise with conductance g_i g_j / sum(g). Every term is positive, so
    the reduced network carries no cancellation error, and the bench solves
    a few dozen nodes instead of a mesh whose conductances span six decades.
    """
    import heapq
    queue = [(len(nbrs), name) for name, nbrs in graph.items() if name not in keep]
    heapq.heapify(queue)
    gone = set()
    while queue:
        degree, k = heapq.heappop(queue)
        if k in gone or degree != len(graph[k]):
            if k not in gone:
                heapq.heappush(queue, (len(graph[k]), k))
            continue
        nbrs = list(graph.pop(k).items())
        gone.add(k)
        total = sum(g for _, g in nbrs)
        for i, gi in nbrs:
            del graph[i][k]
        for x, (i, gi) in enumerate(nbrs):
            row = graph[i]
            for j, gj in nbrs[x + 1:]:
                g = gi * gj / total
                row[j] = row.get(j, 0.0) + g
                graph[j][i] = graph[j].get(i, 0.0) + g
        for i, _ in nbrs:
            if i not in keep:
                heapq.heappush(queue, (len(graph[i]), i))


def main(gds, cell_name, nodes_path, out):
    sheet, cut_r = read_itf(ITF)
    terms, points, devices = read_nodes(nodes_path)

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"wiring.py: no cell {cell_name} in {gds}")
    dbu = layout.dbu

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    conductors = {name: region(spec) for name, spec in CONDUCTORS.items()}
    conductors["Activ"] -= region(GATPOLY)
    meshes = {name: Mesh(area, dbu) for name, area in conductors.items()}

    # Devices: each terminal's own Metal1 box, moved to every instance
    instance_lines = []
    metal1 = layout.find_layer(*CONDUCTORS["Metal1"])
    for device_cell, terminals, template in devices:
        source = layout.cell(device_cell)
        if source is None:
            sys.exit(f"wiring.py: no cell {device_cell} in {gds}")
        own = db.Region(source.begin_shapes_rec(metal1)).merged()
        boxes = {}
        for index in layout.layer_indexes():
            for shape in source.shapes(index).each():
                if shape.is_text() and shape.text_string in terminals:
                    hits = [p for p in own.each() if p.bbox().contains(shape.text_pos)]
                    if len(hits) != 1 or hits[0].area() != hits[0].bbox().area():
                        sys.exit(f"wiring.py: terminal {shape.text_string} of {device_cell} is no one Metal1 box")
                    boxes[shape.text_string] = hits[0].bbox()
        missing = [t for t in terminals if t not in boxes]
        if missing:
            sys.exit(f"wiring.py: {device_cell} has no text {' '.join(missing)}")
        placed = 0
        for inst in cell.each_inst():
            if inst.cell.name != device_cell:
                continue
            name = inst.property(61) or f"{device_cell}_{placed}"
            fill = {"name": name}
            for t in terminals:
                box = boxes[t].transformed(inst.cplx_trans)
                terms.append((f"{name}_{t}", "Metal1", box.left * dbu, box.bottom * dbu,
                              box.right * dbu, box.top * dbu))
                fill[t] = f"{name}_{t}"
            for point in points:
                fill[point[0]] = point[0]
            instance_lines.append(template.format(**fill))
            placed += 1
        if placed == 0:
            sys.exit(f"wiring.py: no instance of {device_cell} in {cell_name}")

    # Number every drawn cell of every conductor
    count = 0
    for mesh in meshes.values():
        cells = np.argwhere(mesh.filled)
        mesh.index[cells[:, 0], cells[:, 1]] = np.arange(count, count + len(cells))
        count += len(cells)

    # Resistors: (a, b, ohms, kind)
    resistors = []
    for name, mesh in meshes.items():
        rs = sheet[name]
        dx = np.diff(mesh.x)
        dy = np.diff(mesh.y)
        f = mesh.filled
        # Neighbours along x: length between centres over the shared height
        both = f[:-1, :] & f[1:, :]
        for i, j in np.argwhere(both):
            length = (dx[i] + dx[i + 1]) / 2
            resistors.append((mesh.index[i, j], mesh.index[i + 1, j], rs * length / dy[j], name))
        both = f[:, :-1] & f[:, 1:]
        for i, j in np.argwhere(both):
            length = (dy[j] + dy[j + 1]) / 2
            resistors.append((mesh.index[i, j], mesh.index[i, j + 1], rs * length / dx[i], name))

    cut_count = {}
    for cut, (spec, itf_name, lower, upper) in CUTS.items():
        joined = 0
        for polygon in region(spec).each():
            centre = polygon.bbox().center()
            a = meshes[lower].cell_at(centre.x, centre.y)
            b = meshes[upper].cell_at(centre.x, centre.y)
            if a is None or b is None:
                continue   # a cut onto poly or a device's own inner layer
            resistors.append((meshes[lower].index[a], meshes[upper].index[b], cut_r[itf_name], cut))
            joined += 1
        cut_count[cut] = joined

    # Named nodes
    union = UnionFind(count)
    named = {}
    for name, layer, x1, y1, x2, y2 in terms:
        mesh = meshes[layer]
        cells = mesh.cells_in(x1 / dbu, y1 / dbu, x2 / dbu, y2 / dbu)
        if not cells:
            sys.exit(f"wiring.py: term {name} finds no {layer} in its box")
        first = mesh.index[cells[0]]
        for c in cells[1:]:
            union.join(first, mesh.index[c])
        named.setdefault(name, []).append(first)
    for name, layer, x, y in points:
        c = meshes[layer].cell_at(x / dbu, y / dbu)
        if c is None:
            sys.exit(f"wiring.py: point {name} finds no {layer} at ({x}, {y})")
        named.setdefault(name, []).append(meshes[layer].index[c])
    for name, members in named.items():
        for m in members[1:]:
            union.join(members[0], m)

    # Islands that reach no named node are dropped
    roots = np.array([union.find(a) for a in range(count)])
    reach = UnionFind(count)
    for a, b, _, _ in resistors:
        reach.join(roots[a], roots[b])
    keep_roots = {reach.find(roots[members[0]]) for members in named.values()}
    kept = np.array([reach.find(r) in keep_roots for r in roots])

    label = {}
    aliases = []
    for name, members in named.items():
        root = union.find(members[0])
        if root in label:
            aliases.append((label[root], name))   # two names on one place
        else:
            label[root] = name

    def node(a):
        r = roots[a]
        return label.get(r, f"n{r}")

    totals = {}
    graph = {}
    for a, b, ohms, kind in resistors:
        if not kept[a]:
            continue
        na, nb = node(a), node(b)
        if na == nb:
            continue
        graph.setdefault(na, {})
        graph.setdefault(nb, {})
        graph[na][nb] = graph[na].get(nb, 0.0) + 1.0 / ohms
        graph[nb][na] = graph[nb].get(na, 0.0) + 1.0 / ohms
        totals[kind] = totals.get(kind, 0) + 1
    meshed = len(graph)
    reduce(graph, set(label.values()))

    lines = []
    for na in sorted(graph):
        for nb, g in sorted(graph[na].items()):
            if na < nb and g > 1e-12:
                lines.append(f"R{len(lines)} {na} {nb} {1.0 / g:.9g}")
    for a, b in aliases:
        lines.append(f"V{len(lines)} {a} {b} 0")
    pins = list(named)
    point_names = list(dict.fromkeys(p[0] for p in points))
    with open(out, "w") as handle:
        handle.write(f"* {Path(out).name}: generated by layout/wiring.py from {Path(gds).name}, "
                     f"cell {cell_name}; do not edit\n")
        handle.write(f"* Sheet and cut resistances from the kit's {ITF.name}; mesh cells at most {HMAX} um\n")
        for kind in list(CONDUCTORS) + list(CUTS):
            handle.write(f"* {kind}: {totals.get(kind, 0)} mesh resistors\n")
        handle.write(f"* {meshed} mesh nodes reduced to the {len(lines)} elements among the pins below\n")
        handle.write(f".subckt {cell_name}_wiring\n")
        for k in range(0, len(pins), 8):
            handle.write("+ " + " ".join(pins[k:k + 8]) + "\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {cell_name}_wiring\n")
        if instance_lines:
            handle.write(f"\n.subckt {cell_name}_drawn {' '.join(point_names)}\n")
            handle.write("Xwiring\n")
            for k in range(0, len(pins), 8):
                handle.write("+ " + " ".join(pins[k:k + 8]) + "\n")
            handle.write(f"+ {cell_name}_wiring\n")
            handle.write("\n".join(instance_lines) + "\n")
            handle.write(f".ends {cell_name}_drawn\n")
    print(f"wiring.py: {out}: {meshed} mesh nodes, {len(lines)} elements, {len(pins)} pins, "
          + ", ".join(f"{k} {v}" for k, v in cut_count.items()) + " cuts")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: wiring.py GDS CELL NODES OUT")
    main(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]), Path(sys.argv[4]))
