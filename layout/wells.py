# Run as: python layout/wells.py [--min 1.8] build/gds/cdc_core.gds [CELL]
# Wells reach their nets through n-taps, contacts and metals only, never through a
# channel. The kit's DRC deck joins every source to its drain, so its different-net
# rules such as NW.b1 see one net, and this check stands in for them.
import argparse
import sys
from pathlib import Path

import gdstk
import numpy

# LAYERS
ACTIV = 1
GATPOLY = 5
CONT = 6
PSD = 14
NWELL = 31
METALS = [8, 10, 30, 50, 67, 126, 134]   # Metal1 to TopMetal2
CUTS = [19, 29, 49, 66, 125, 133]        # Via1 to TopVia2, each between two metals above
METAL_DATATYPES = (0, 2)                 # drawing and pin


class Nets:
    """Union-find over the conducting regions."""

    def __init__(self):
        self.parent = []

    def new(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        a, b = self.root(a), self.root(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


class Regions:
    """Merged polygons of one layer, each a node of the net graph, with a box index."""

    def __init__(self, polygons, nets):
        self.polygons = gdstk.boolean(polygons, [], "or") if polygons else []
        self.nodes = [nets.new() for _ in self.polygons]
        boxes = [polygon.bounding_box() for polygon in self.polygons]
        self.boxes = numpy.array([(a[0], a[1], b[0], b[1]) for a, b in boxes]).reshape(-1, 4)

    def at(self, x, y):
        """Node of the region holding the point, or None."""
        if not self.polygons:
            return None
        near = numpy.nonzero((self.boxes[:, 0] <= x) & (x <= self.boxes[:, 2])
                             & (self.boxes[:, 1] <= y) & (y <= self.boxes[:, 3]))[0]
        for index in near:
            if self.polygons[index].contain((x, y)):
                return self.nodes[index]
        return None


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


def gap(a, b):
    """Shortest distance between two polygons that do not overlap."""
    points_a, points_b = a.points, b.points
    return min(_vertex_to_edges(points_a, points_b), _vertex_to_edges(points_b, points_a))


def _vertex_to_edges(points, outline):
    start = outline
    end = numpy.roll(outline, -1, axis=0)
    edge = end - start
    length = numpy.maximum((edge ** 2).sum(axis=1), 1e-18)
    offset = points[:, None, :] - start[None, :, :]
    t = numpy.clip((offset * edge[None, :, :]).sum(axis=2) / length[None, :], 0.0, 1.0)
    nearest = start[None, :, :] + t[:, :, None] * edge[None, :, :]
    return float(numpy.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min())


def read(path, name=None):
    """Top cell of the GDS (or the named cell), flattened polygons by layer, and its labels."""
    if not Path(path).is_file():
        raise SystemExit(f"wells: no file {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors on a garbled stream
        raise SystemExit(f"wells: cannot read {path}: {error}")
    cells = {cell.name: cell for cell in library.cells}
    if name is not None:
        if name not in cells:
            raise SystemExit(f"wells: {path} has no cell {name}")
        top = cells[name]
    else:
        tops = library.top_level()
        if len(tops) != 1:
            raise SystemExit(f"wells: {path} has {len(tops)} top cells, name one")
        top = tops[0]
    layers = {}
    for polygon in top.get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return top, layers, top.labels


def well_nets(path, name=None):
    """Every merged n-well with its net's name: [(polygon, net name)]."""
    top, layers, labels = read(path, name)
    take = lambda layer, datatypes=(0,): [p for d in datatypes for p in layers.get((layer, d), [])]
    nets = Nets()

    wells = Regions(take(NWELL), nets)
    if not wells.polygons:
        raise SystemExit(f"wells: {top.name} has no NWell")
    taps = gdstk.boolean(gdstk.boolean(take(ACTIV), take(NWELL), "and"),
                         take(PSD) + take(GATPOLY), "not")
    taps = Regions(taps, nets)
    metals = [Regions(take(layer, METAL_DATATYPES), nets) for layer in METALS]

    # TAPS TO THEIR WELLS
    for polygon, node in zip(taps.polygons, taps.nodes):
        well = wells.at(*polygon.points[0])
        if well is None:
            well = wells.at(*centre(polygon))
        if well is not None:
            nets.join(node, well)

    # CONTACTS ON TAPS, VIAS BETWEEN METALS
    for cut in take(CONT):
        tap, metal = taps.at(*centre(cut)), metals[0].at(*centre(cut))
        if tap is not None and metal is not None:
            nets.join(tap, metal)
    for level, layer in enumerate(CUTS):
        for cut in take(layer):
            below, above = metals[level].at(*centre(cut)), metals[level + 1].at(*centre(cut))
            if below is not None and above is not None:
                nets.join(below, above)

    # NAMES FROM THE PIN LABELS
    names = {}
    for label in labels:
        if label.layer not in METALS:
            continue
        node = metals[METALS.index(label.layer)].at(*label.origin)
        if node is not None:
            names.setdefault(nets.root(node), set()).add(label.text)

    found = []
    for polygon, node in zip(wells.polygons, wells.nodes):
        root = nets.root(node)
        if root in names:
            net = "/".join(sorted(names[root]))
        else:
            (x, y), _ = polygon.bounding_box()
            net = f"net{root}@{x:.2f},{y:.2f}"
        found.append((polygon, root, net))

    # unnamed nets take the name of their lowest, leftmost well
    first = {}
    for polygon, root, net in sorted(found, key=lambda item: (item[0].bounding_box()[0][1], item[0].bounding_box()[0][0])):
        first.setdefault(root, net)
    return [(polygon, root, first[root]) for polygon, root, _ in found]


def closest(wells):
    """(distance, net a, net b) of the closest two wells on different nets, or None."""
    best = None
    for index, (a, root_a, net_a) in enumerate(wells):
        (ax0, ay0), (ax1, ay1) = a.bounding_box()
        for b, root_b, net_b in wells[index + 1:]:
            if root_a == root_b:
                continue
            (bx0, by0), (bx1, by1) = b.bounding_box()
            reach = max(bx0 - ax1, ax0 - bx1, by0 - ay1, ay0 - by1, 0.0)
            if best is not None and reach >= best[0]:
                continue
            distance = gap(a, b)
            if best is None or distance < best[0]:
                best = (distance, *sorted((net_a, net_b)))
    return best


def main(arguments):
    parser = argparse.ArgumentParser(description="closest approach of two n-wells on different nets")
    parser.add_argument("layout")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--min", type=float, help="fail under this spacing, in um")
    options = parser.parse_args(arguments)
    wells = well_nets(options.layout, options.cell)
    print(f"wells = {len(wells)}")
    print(f"well_nets = {len({root for _, root, _ in wells})}")
    best = closest(wells)
    if best is None:
        print("every well is on one net")
        return 0
    distance, net_a, net_b = best
    print(f"closest_um = {distance:.3f}")
    print(f"between {net_a} and {net_b}")
    if options.min is not None and round(distance, 3) < options.min:
        print(f"wells: under {options.min} um", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
