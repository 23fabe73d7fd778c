import functools
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from telstep.equations.inductor import THICKNESS_UM, TOPMETAL1, TOPMETAL2

MU0_4PI_PH_PER_UM = 0.1            # mu0 / (4 pi) = 1e-7 H/m

# GDS LAYERS
METALS = {TOPMETAL2: (134, 0), TOPMETAL1: (126, 0)}
TOPVIA2_LAYER = (133, 0)
IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)

# METAL STACK
# Heights of the metal centres above the bottom of TopMetal1. The TopVia2 oxide is 2.8 um thick
# (SG13G2 Process Specification, Rev. 1.2, section 2.16).
TOPVIA2 = "TopVia2"
TOPVIA2_HEIGHT_UM = 2.8
Z_UM = {
    TOPMETAL1: THICKNESS_UM[TOPMETAL1] / 2,
    TOPMETAL2: THICKNESS_UM[TOPMETAL1] + TOPVIA2_HEIGHT_UM + THICKNESS_UM[TOPMETAL2] / 2,
}
Z_UM[TOPVIA2] = (Z_UM[TOPMETAL1] + Z_UM[TOPMETAL2]) / 2

# Metal1 of the lead pads is 0.42 um thick, its bottom 5.39 um below that of TopMetal1 (the kit's
# BEOL 2.5D Viewer for KLayout).
METAL1 = "Metal1"
METAL1_THICKNESS_UM = 0.42
Z_UM[METAL1] = -5.39 + METAL1_THICKNESS_UM / 2

# CENTRELINE
# Each piece is shrunk to a sliver 2 * SLIVER_UM wide; its corners closer than 4 * SLIVER_UM
# are taken for one node of the centreline.
SLIVER_UM = 0.05
NODE_UM = 4 * SLIVER_UM
WIDTH_BIN_UM = 0.01

# GEOMETRIC MEAN DISTANCE
# The self GMD of a w by t section is close to 0.2235 (w + t). Sections more than FAR_GMD of
# their sizes apart take the centre distance.
GMR_FACTOR = 0.2235
FAR_GMD = 10.0
GMD_POINTS = 8
QUADRATURE_POINTS = 8

# STRANDS
# Each segment is split along its width into strands that follow the mitred corners and share
# the current equally. Centrelines that meet at a corner overstate the mutual inductance of the
# two sides there, by 2 to 5 % of L on the kit's spirals; four strands come within 0.35 % of sixteen.
STRANDS = 4


class GreenhouseError(ValueError):
    pass


@dataclass(frozen=True)
class Segment:
    start: tuple
    end: tuple
    width_um: float
    thickness_um: float
    layer: str
    z_um: float
    rise_um: float = 0.0

    @property
    def length_um(self):
        return math.hypot(math.dist(self.start, self.end), self.rise_um)


# PARTIAL INDUCTANCES
def self_ph(segment):
    """Partial self inductance of a rectangular bar, Ruehli's closed form."""
    length = segment.length_um
    if length <= 0:
        raise GreenhouseError("a segment has zero length")
    section = segment.width_um + segment.thickness_um
    bracket = math.log(2 * length / section) + 0.50049 + section / (3 * length)
    return 2 * MU0_4PI_PH_PER_UM * length * bracket


def _points(segment):
    low, high = segment.z_um - segment.rise_um / 2, segment.z_um + segment.rise_um / 2
    start = np.array([segment.start[0], segment.start[1], low], dtype=float)
    end = np.array([segment.end[0], segment.end[1], high], dtype=float)
    return start, end


def _axis(segment):
    start, end = _points(segment)
    return (end - start) / segment.length_um


@functools.cache
def _gauss(count):
    return np.polynomial.legendre.leggauss(count)


def _gmd(a, b, lateral, vertical):
    """Geometric mean distance of the cross-sections of two parallel bars."""
    distance = math.hypot(lateral, vertical)
    size = max(a.width_um, a.thickness_um, b.width_um, b.thickness_um)
    if distance > FAR_GMD * size:
        return distance
    same = math.isclose(a.width_um, b.width_um) and math.isclose(a.thickness_um, b.thickness_um)
    if distance < 1e-9 and same:
        return GMR_FACTOR * (a.width_um + a.thickness_um)

    nodes, weights = _gauss(GMD_POINTS)
    ya, za, yb, zb = np.meshgrid(nodes * a.width_um / 2, nodes * a.thickness_um / 2,
                                 lateral + nodes * b.width_um / 2, vertical + nodes * b.thickness_um / 2,
                                 indexing="ij")
    weight = np.einsum("i,j,k,l->ijkl", weights, weights, weights, weights) / 16
    squared = np.maximum((yb - ya) ** 2 + (zb - za) ** 2, 1e-30)
    return math.exp(0.5 * float(np.sum(weight * np.log(squared))))


def _parallel(a, b, sign):
    start_a, end_a = _points(a)
    start_b, end_b = _points(b)
    length = a.length_um
    axis = (end_a - start_a) / length
    first = float(np.dot(start_b - start_a, axis))
    second = float(np.dot(end_b - start_a, axis))
    low, high = min(first, second), max(first, second)
    offset = start_b - start_a - first * axis
    distance = _gmd(a, b, math.hypot(offset[0], offset[1]), offset[2])

    def primitive(x):
        return x * math.asinh(x / distance) - math.hypot(x, distance)

    return sign * (primitive(high) - primitive(high - length) - primitive(low) + primitive(low - length))


def _meeting(length_a, length_b, cosine):
    """Neumann integral of two filaments from one point, at an angle of the given cosine (Grover)."""
    third = math.sqrt(max(length_a ** 2 + length_b ** 2 - 2 * length_a * length_b * cosine, 0.0))
    return 2 * (length_a * math.atanh(length_b / (length_a + third))
                + length_b * math.atanh(length_a / (length_b + third)))


def _distance(start_a, end_a, start_b, end_b):
    """Shortest distance between two segments in space."""
    u, v, w = end_a - start_a, end_b - start_b, start_a - start_b
    a, b, c, d, e = u @ u, u @ v, v @ v, u @ w, v @ w
    denominator = a * c - b * b
    s = np.clip((b * e - c * d) / denominator, 0.0, 1.0) if denominator > 1e-12 * a * c else 0.0
    t = np.clip((b * s + e) / c, 0.0, 1.0)
    s = np.clip((b * t - d) / a, 0.0, 1.0)
    return float(np.linalg.norm(w + s * u - t * v))


def _angled(a, b, sign):
    start_a, end_a = _points(a)
    start_b, end_b = _points(b)
    length_a, length_b = a.length_um, b.length_um
    axis_a = (end_a - start_a) / length_a
    axis_b = (end_b - start_b) / length_b

    # filaments from one point
    for point_a, away_a in ((start_a, axis_a), (end_a, -axis_a)):
        for point_b, away_b in ((start_b, axis_b), (end_b, -axis_b)):
            if np.linalg.norm(point_a - point_b) < 1e-6:
                return sign * _meeting(length_a, length_b, float(away_a @ away_b))

    # Along b in closed form, along a by Gauss-Legendre on pieces no longer than the gap between
    # the filaments, since the integrand peaks over that width.
    gap = max(_distance(start_a, end_a, start_b, end_b), 1e-3)
    pieces = int(min(64, max(1, math.ceil(2 * length_a / gap))))
    nodes, weights = _gauss(QUADRATURE_POINTS)
    edges = np.linspace(0.0, length_a, pieces + 1)
    half = np.diff(edges) / 2
    s = ((edges[:-1] + half)[:, None] + half[:, None] * nodes[None, :]).ravel()
    weight = (half[:, None] * weights[None, :]).ravel()
    relative = start_a[None, :] + s[:, None] * axis_a[None, :] - start_b[None, :]
    along = relative @ axis_b
    across = np.sqrt(np.maximum(np.sum(relative ** 2, axis=1) - along ** 2, 1e-18))
    inner = np.arcsinh((length_b - along) / across) + np.arcsinh(along / across)
    return sign * float(weight @ inner)


def _neumann_um(a, b):
    """Signed Neumann integral of two segments, in um; times mu0/(4 pi) it is their mutual inductance."""
    sign = float(_axis(a) @ _axis(b))
    if abs(sign) < 1e-9:
        return 0.0
    if abs(abs(sign) - 1.0) < 1e-9:
        return _parallel(a, b, math.copysign(1.0, sign))
    return _angled(a, b, sign)


def _checked(segments):
    segments = list(segments)
    if not segments:
        raise GreenhouseError("the path has no segments")
    for segment in segments:
        if not segment.length_um > 0:
            raise GreenhouseError(f"segment from {segment.start} to {segment.end} has zero length")
    return segments


def _bundles(segments):
    """The strands of each segment of a path; a via is one strand."""
    planar = [i for i, segment in enumerate(segments) if segment.rise_um == 0]
    starts, ends, directions, offsets = {}, {}, {}, {}
    for i in planar:
        segment = segments[i]
        start, end = np.array(segment.start, dtype=float), np.array(segment.end, dtype=float)
        direction = (end - start) / np.linalg.norm(end - start)
        normal = np.array([-direction[1], direction[0]])
        shares = ((np.arange(STRANDS) + 0.5) / STRANDS - 0.5) * segment.width_um
        offsets[i] = shares[:, None] * normal[None, :]
        starts[i], ends[i], directions[i] = start + offsets[i], end + offsets[i], direction

    # mitred corners
    plain = {i: (starts[i].copy(), ends[i].copy()) for i in planar}
    for i, j in zip(planar, planar[1:]):
        if np.linalg.norm(np.subtract(segments[i].end, segments[j].start)) > 1e-6:
            continue
        turn = directions[i][0] * directions[j][1] - directions[i][1] * directions[j][0]
        if abs(turn) < 1e-9:
            continue
        for k in range(STRANDS):
            gap = starts[j][k] - starts[i][k]
            along = (gap[0] * directions[j][1] - gap[1] * directions[j][0]) / turn
            corner = starts[i][k] + along * directions[i]
            ends[i][k], starts[j][k] = corner, corner.copy()
    # plain ends where a corner would turn a strand back
    for i in planar:
        if np.any(np.einsum("kd,d->k", ends[i] - starts[i], directions[i]) <= 1e-6):
            starts[i], ends[i] = plain[i]

    bundles = []
    for i, segment in enumerate(segments):
        if i not in starts:
            bundles.append([segment])
            continue
        bundles.append([Segment((float(p[0]), float(p[1])), (float(q[0]), float(q[1])),
                                segment.width_um / STRANDS, segment.thickness_um, segment.layer, segment.z_um)
                        for p, q in zip(starts[i], ends[i])])
    return bundles


def _bundle_um(first, second):
    return sum(_neumann_um(a, b) for a in first for b in second) / (len(first) * len(second))


def inductance_ph(segments):
    """Partial-inductance sum of one path, in pH: selfs plus signed mutuals of every pair of
    strands, with the current shared equally among the strands of a segment."""
    bundles = _bundles(_checked(segments))
    total = 0.0
    for i, bundle in enumerate(bundles):
        share = 1 / len(bundle) ** 2
        total += share * sum(self_ph(strand) for strand in bundle)
        within = sum(_neumann_um(a, b) for k, a in enumerate(bundle) for b in bundle[k + 1:])
        total += 2 * MU0_4PI_PH_PER_UM * share * within
        total += 2 * MU0_4PI_PH_PER_UM * sum(_bundle_um(bundle, other) for other in bundles[i + 1:])
    return total


def mutual_ph(segments_a, segments_b):
    """Mutual inductance of two paths, in pH, positive when their currents run alike."""
    bundles_a, bundles_b = _bundles(_checked(segments_a)), _bundles(_checked(segments_b))
    return MU0_4PI_PH_PER_UM * sum(_bundle_um(a, b) for a in bundles_a for b in bundles_b)


# LAYOUT
def _read(gds_path, cell_name):
    if not os.path.isfile(gds_path):
        raise GreenhouseError(f"{gds_path}: no such file")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise GreenhouseError(f"{gds_path}: can't read the layout: {error}") from None
    cell = layout.cell(cell_name) if layout.has_cell(cell_name) else None
    if cell is None:
        raise GreenhouseError(f"{gds_path}: no cell {cell_name}")
    return layout, cell


def _region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _shapes(layout, cell, spec):
    """Flat polygons and texts of one layer, shape by shape."""
    polygons, texts = [], []
    index = layout.find_layer(*spec)
    if index is None:
        return polygons, texts
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            texts.append(shape.text.transformed(shapes.trans()))
        elif shape.polygon is not None:
            polygons.append(shape.polygon.transformed(shapes.trans()))
        shapes.next()
    return polygons, texts


@dataclass
class _Inductor:
    outline: db.Polygon
    pins: dict              # label -> list of pin polygons
    area: db.Region


def _inductors(layout, cell, gds_path, cell_name):
    where = f"{gds_path}: cell {cell_name}"
    # one outline per PCell: keep-outs of neighbouring spirals may overlap, so they are not merged
    outlines = list({(polygon.bbox().left, polygon.bbox().bottom, str(polygon)): polygon
                     for polygon in _shapes(layout, cell, IND)[0]}.values())
    if not outlines:
        raise GreenhouseError(f"{where} has no IND {IND[0]}/{IND[1]} shape")
    outlines.sort(key=lambda outline: (outline.bbox().center().x, outline.bbox().center().y))
    pin_shapes, _ = _shapes(layout, cell, IND_PIN)
    _, labels = _shapes(layout, cell, IND_TEXT)

    found = []
    for outline in outlines:
        own = [pin for pin in pin_shapes if not db.Region(outline).interacting(db.Region(pin)).is_empty()]
        pins = {}
        for label in labels:
            spot = db.Point(label.x, label.y)
            for pin in own:
                if pin.inside(spot):
                    pins.setdefault(label.string, []).append(pin)
        centre = outline.bbox().center().to_dtype(layout.dbu)
        for name in ("LA", "LB"):
            count = len(pins.get(name, []))
            if count != 1:
                raise GreenhouseError(f"{where}: the inductor at ({centre.x:g}, {centre.y:g}) um has "
                                      f"{count} {name} pins on IND {IND_PIN[0]}/{IND_PIN[1]}, not one")
        area = db.Region(outline)
        for pin in own:
            area.insert(pin)
        found.append(_Inductor(outline, pins, area.merged()))
    return found


# CENTRELINE GRAPH
class _Graph:
    def __init__(self):
        self.position = []      # node -> xy in um
        self.layer = []         # node -> metal
        self.edges = {}         # edge -> [node, node, layer, width]
        self.links = []         # node -> set of edges
        self.pieces = []        # (layer, polygon in um, width, nodes)
        self.count = 0

    def node(self, xy, layer):
        self.position.append(np.asarray(xy, dtype=float))
        self.layer.append(layer)
        self.links.append(set())
        return len(self.position) - 1

    def edge(self, first, second, layer, width):
        key = self.count
        self.count += 1
        self.edges[key] = [first, second, layer, width]
        self.links[first].add(key)
        self.links[second].add(key)
        return key

    def remove(self, key):
        first, second = self.edges.pop(key)[:2]
        self.links[first].discard(key)
        self.links[second].discard(key)

    def other(self, key, node):
        first, second = self.edges[key][:2]
        return second if first == node else first

    def degree(self, node):
        return len(self.links[node])


def _contours(polygon):
    """Point arrays of the hull and the holes of a float polygon."""
    contours = [np.array([(p.x, p.y) for p in polygon.each_point_hull()])]
    for hole in range(polygon.holes()):
        contours.append(np.array([(p.x, p.y) for p in polygon.each_point_hole(hole)]))
    return contours


def _sides(polygon):
    starts, ends = [], []
    for points in _contours(polygon):
        starts.append(points)
        ends.append(np.roll(points, -1, axis=0))
    return np.vstack(starts), np.vstack(ends)


def _width(polygon):
    """Conductor width of a piece: for each edge the nearest facing edge across the metal, the
    length-weighted most common distance of those."""
    starts, ends = _sides(polygon)
    vectors = ends - starts
    lengths = np.hypot(vectors[:, 0], vectors[:, 1])
    keep = lengths > 1e-9
    starts, ends, vectors, lengths = starts[keep], ends[keep], vectors[keep], lengths[keep]
    directions = vectors / lengths[:, None]
    normals = np.column_stack((-directions[:, 1], directions[:, 0]))

    votes = {}
    for i in range(len(starts)):
        middle = (starts[i] + ends[i]) / 2
        inward = normals[i] if polygon.inside(db.DPoint(*(middle + 1e-3 * normals[i]))) else -normals[i]
        facing = directions @ directions[i] < -0.999
        heights = (starts - starts[i]) @ inward
        along_start = (starts - starts[i]) @ directions[i]
        along_end = (ends - starts[i]) @ directions[i]
        far = np.minimum(lengths[i], np.maximum(along_start, along_end))
        overlap = far - np.maximum(0.0, np.minimum(along_start, along_end))
        candidates = facing & (heights > 1e-6) & (overlap > 1e-6)
        if candidates.any():
            width = float(heights[candidates].min())
            key = round(width / WIDTH_BIN_UM)
            total, weighted = votes.get(key, (0.0, 0.0))
            votes[key] = (total + lengths[i], weighted + lengths[i] * width)
    if not votes:
        return None
    total, weighted = max(votes.values())
    return weighted / total


def _clusters(points):
    parent = list(range(len(points)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(len(points)):
        near = np.nonzero(np.hypot(*(points[i + 1:] - points[i]).T) < NODE_UM)[0] + i + 1
        for j in near:
            parent[root(j)] = root(i)
    roots = [root(i) for i in range(len(points))]
    numbers = {r: n for n, r in enumerate(dict.fromkeys(roots))}
    return np.array([numbers[r] for r in roots])


def _ray(polygon, start, direction):
    """Distance from a point inside a piece to its outline along a direction."""
    starts, ends = _sides(polygon)
    best = None
    for p, q in zip(starts, ends):
        edge = q - p
        denominator = direction[0] * edge[1] - direction[1] * edge[0]
        if abs(denominator) < 1e-12:
            continue
        offset = p - start
        t = (offset[0] * edge[1] - offset[1] * edge[0]) / denominator
        u = (offset[0] * direction[1] - offset[1] * direction[0]) / denominator
        if t > 1e-9 and -1e-9 <= u <= 1 + 1e-9 and (best is None or t < best):
            best = t
    return best


def _meet(lines, fallback):
    """Least-squares crossing of lines (point, direction); along parallel lines, the fallback."""
    matrix = 1e-6 * np.eye(2)
    vector = 1e-6 * fallback
    for point, direction in lines:
        projector = np.eye(2) - np.outer(direction, direction)
        matrix += projector
        vector += projector @ point
    return np.linalg.solve(matrix, vector)


def _piece(graph, layer, polygon, dbu, where):
    """Centreline graph of one merged piece of metal, added to the graph."""
    outline = polygon.to_dtype(dbu)
    width = _width(outline)
    if width is None:
        raise GreenhouseError(f"{where}: can't find the width of the {layer} piece at {outline.bbox()}")
    shrink = round((width / 2 - SLIVER_UM) / dbu)
    sliver = db.Region(polygon).sized(-shrink).merged()

    # One width per piece: a narrower part would vanish from the sliver without a trace and a
    # wider one leave a blob that no centreline runs through.
    lost = (db.Region(polygon) - sliver.sized(shrink)).sized(-round(SLIVER_UM / 2 / dbu))
    if not lost.is_empty():
        box = lost.bbox().to_dtype(dbu)
        raise GreenhouseError(f"{where}: the {layer} piece is narrower than its {width:g} um width at {box}")
    blob = sliver.sized(-round(1.5 * SLIVER_UM / dbu))
    if not blob.is_empty():
        box = blob.bbox().to_dtype(dbu)
        raise GreenhouseError(f"{where}: the {layer} piece is wider than its {width:g} um width at {box}")

    # nodes
    corners, sides = [], []
    for part in sliver.each():
        for points in _contours(part.to_dtype(dbu)):
            base = len(corners)
            corners.extend(points)
            sides.extend((base + i, base + (i + 1) % len(points)) for i in range(len(points)))
    if not corners:
        raise GreenhouseError(f"{where}: the {layer} piece at {outline.bbox()} is narrower than {width:g} um")
    corners = np.array(corners)
    cluster = _clusters(corners)
    count = cluster.max() + 1
    centroid = np.array([corners[cluster == c].mean(axis=0) for c in range(count)])

    # A T junction has no corner on its far side, so a side passing a node is split there.
    between = {}
    for i, j in sides:
        if cluster[i] == cluster[j]:
            continue
        p, q = corners[i], corners[j]
        length = np.linalg.norm(q - p)
        direction = (q - p) / length
        along = (centroid - p) @ direction
        across = np.abs((centroid - p) @ np.array([-direction[1], direction[0]]))
        passed = [c for c in np.argsort(along)
                  if NODE_UM < along[c] < length - NODE_UM and across[c] < NODE_UM
                  and c not in (cluster[i], cluster[j])]
        stops = [(cluster[i], p)] + [(c, p + along[c] * direction) for c in passed] + [(cluster[j], q)]
        for (c0, p0), (c1, p1) in zip(stops, stops[1:]):
            between.setdefault((min(c0, c1), max(c0, c1)), []).append((p0, p1))

    # centrelines
    lines = {}
    for key, parts in between.items():
        longest = max(parts, key=lambda part: np.linalg.norm(part[1] - part[0]))
        direction = (longest[1] - longest[0]) / np.linalg.norm(longest[1] - longest[0])
        middle = np.mean([(p0 + p1) / 2 for p0, p1 in parts], axis=0)
        lines[key] = (middle, direction)

    # node positions
    touching = {c: [key for key in lines if c in key] for c in range(count)}
    position = {}
    for c, keys in touching.items():
        if len(keys) >= 2:
            position[c] = _meet([lines[key] for key in keys], centroid[c])
        elif len(keys) == 1:
            point, direction = lines[keys[0]]
            far = keys[0][0] if keys[0][1] == c else keys[0][1]
            if (centroid[c] - centroid[far]) @ direction < 0:
                direction = -direction
            foot = point + ((centroid[c] - point) @ direction) * direction
            reach = _ray(outline, foot, direction)
            position[c] = foot + (reach or 0.0) * direction

    nodes = {c: graph.node(xy, layer) for c, xy in position.items()}
    for first, second in lines:
        graph.edge(nodes[first], nodes[second], layer, width)
    graph.pieces.append((layer, outline, width, list(nodes.values())))


def _line_of(graph, node):
    key = next(iter(graph.links[node]))
    far = graph.position[graph.other(key, node)]
    direction = graph.position[node] - far
    return far, direction / np.linalg.norm(direction)


def _join(graph, cuts, dbu, where):
    """Join the ends of TopMetal2 and TopMetal1 pieces that a group of TopVia2 cuts lands on."""
    boxes = [cut.bbox().to_dtype(dbu) for cut in cuts.each()]
    centre = np.mean([(box.center().x, box.center().y) for box in boxes], axis=0)
    reach = max(math.hypot(box.width(), box.height()) for box in boxes)

    ends = {}
    for layer, outline, width, nodes in graph.pieces:
        landed = any(outline.touches(box) for box in boxes)
        if not landed:
            continue
        candidates = [n for n in nodes if graph.degree(n) == 1
                      and np.linalg.norm(graph.position[n] - centre) <= width + reach]
        if not candidates:
            raise GreenhouseError(f"{where}: the TopVia2 cuts at ({centre[0]:g}, {centre[1]:g}) um land on "
                                  f"the {layer} piece away from its ends")
        nearest = min(candidates, key=lambda n: np.linalg.norm(graph.position[n] - centre))
        if layer in ends:
            raise GreenhouseError(f"{where}: the TopVia2 cuts at ({centre[0]:g}, {centre[1]:g}) um land on "
                                  f"two {layer} pieces")
        ends[layer] = nearest
    if len(ends) < 2:
        return

    feet = []
    for layer, node in ends.items():
        far, direction = _line_of(graph, node)
        foot = far + ((centre - far) @ direction) * direction
        if (foot - far) @ direction <= 0:
            raise GreenhouseError(f"{where}: the TopVia2 cuts at ({centre[0]:g}, {centre[1]:g}) um lie "
                                  f"beyond the end of the {layer} piece")
        feet.append(foot)
    for node in ends.values():
        graph.position[node] = np.mean(feet, axis=0)
    extent = cuts.bbox().to_dtype(dbu)
    graph.edge(ends[TOPMETAL2], ends[TOPMETAL1], TOPVIA2, max(extent.width(), extent.height()))


def _terminal(graph, pin, name, dbu, where):
    box = pin.bbox().to_dtype(dbu).enlarged(0.005, 0.005)
    ends = [n for n in range(len(graph.position))
            if graph.degree(n) == 1 and box.contains(db.DPoint(*graph.position[n]))]
    if len(ends) != 1:
        raise GreenhouseError(f"{where}: pin {name} at {pin.bbox().to_dtype(dbu)} holds {len(ends)} "
                              f"conductor ends, not one")
    return ends[0]


def _component(graph, start):
    seen, stack = {start}, [start]
    while stack:
        node = stack.pop()
        for key in graph.links[node]:
            other = graph.other(key, node)
            if other not in seen:
                seen.add(other)
                stack.append(other)
    return seen


def _walk(graph, first, last, where):
    reached = _component(graph, first)
    if last not in reached:
        ends = [graph.position[n] for n in reached if graph.degree(n) == 1 and n != first]
        spots = ", ".join(f"({x:g}, {y:g})" for x, y in ends) or "nowhere"
        raise GreenhouseError(f"{where}: the path from LA does not reach LB; it ends at {spots} um")

    # dead ends: centre tap, stubs
    pruned = True
    while pruned:
        pruned = False
        for node in reached:
            if node not in (first, last) and graph.degree(node) == 1:
                graph.remove(next(iter(graph.links[node])))
                pruned = True

    steps, node, previous = [], first, None
    while node != last:
        onward = [key for key in graph.links[node] if key != previous]
        if len(onward) != 1:
            x, y = graph.position[node]
            raise GreenhouseError(f"{where}: the path branches at ({x:g}, {y:g}) um")
        previous = onward[0]
        following = graph.other(previous, node)
        steps.append((node, following, previous))
        node = following
    if graph.degree(last) != 1:
        x, y = graph.position[last]
        raise GreenhouseError(f"{where}: the path branches at ({x:g}, {y:g}) um")
    return steps


def _merged(segments):
    """Consecutive collinear segments of one layer and width as one."""
    merged = []
    for segment in segments:
        if merged:
            last = merged[-1]
            if (last.layer == segment.layer and math.isclose(last.width_um, segment.width_um)
                    and _axis(last) @ _axis(segment) > 1 - 1e-9):
                merged[-1] = Segment(last.start, segment.end, last.width_um, last.thickness_um,
                                     last.layer, last.z_um)
                continue
        merged.append(segment)
    return merged


def _own(layout, cell, spec, inductor, outlines):
    """The metal of one layer that belongs to this inductor: each merged shape goes to the outline
    that holds most of it, since a neighbour's outer turn may run inside an overlapping keep-out."""
    own = db.Region()
    for polygon in _region(layout, cell, spec).merged().each():
        shares = [(db.Region(polygon) & db.Region(outline)).area() for outline in outlines]
        if max(shares) > 0 and outlines[shares.index(max(shares))] == inductor.outline:
            own.insert(polygon)
    return own & inductor.area


def _path(layout, cell, inductor, where, outlines):
    dbu = layout.dbu
    graph = _Graph()

    # pieces
    for layer, spec in METALS.items():
        metal = _own(layout, cell, spec, inductor, outlines)
        for polygon in metal.each():
            _piece(graph, layer, polygon, dbu, where)
    if not graph.pieces:
        raise GreenhouseError(f"{where}: no TopMetal2 or TopMetal1 inside IND")

    # vias
    cuts = _region(layout, cell, TOPVIA2_LAYER) & inductor.area
    groups = cuts.sized(round(1.0 / dbu)).merged()
    for group in groups.each():
        _join(graph, cuts.interacting(db.Region(group)), dbu, where)

    # segments
    first = _terminal(graph, inductor.pins["LA"][0], "LA", dbu, where)
    last = _terminal(graph, inductor.pins["LB"][0], "LB", dbu, where)
    segments = []
    for start, end, key in _walk(graph, first, last, where):
        layer, width = graph.edges[key][2:]
        a, b = graph.position[start], graph.position[end]
        a, b = (float(a[0]), float(a[1])), (float(b[0]), float(b[1]))
        if layer == TOPVIA2:
            rise = Z_UM[graph.layer[end]] - Z_UM[graph.layer[start]]
            segments.append(Segment(a, b, float(width), float(width), layer, Z_UM[layer], rise))
        elif math.dist(a, b) > 1e-6:
            segments.append(Segment(a, b, float(width), THICKNESS_UM[layer], layer, Z_UM[layer]))
    segments = _merged(segments)
    if not segments or sum(segment.length_um for segment in segments) <= 0:
        raise GreenhouseError(f"{where}: the path from LA to LB has zero length")
    return segments


def paths(gds_path, cell_name):
    """One path per inductor of the cell, ordered by the x of its IND outline; each a list of
    segments from LA to LB along the current."""
    layout, cell = _read(gds_path, cell_name)
    found = []
    inductors = _inductors(layout, cell, gds_path, cell_name)
    for inductor in inductors:
        centre = inductor.outline.bbox().center().to_dtype(layout.dbu)
        where = f"{gds_path}: cell {cell_name}, inductor at ({centre.x:g}, {centre.y:g}) um"
        found.append(_path(layout, cell, inductor, where, [each.outline for each in inductors]))
    return found


def path(gds_path, cell_name):
    """Segments of the one inductor of the cell, from LA to LB along the current."""
    found = paths(gds_path, cell_name)
    if len(found) != 1:
        raise GreenhouseError(f"{gds_path}: cell {cell_name} holds {len(found)} inductors, not one")
    return found[0]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m telstep.greenhouse FILE.gds CELL", file=sys.stderr)
        return 2
    try:
        for segments in paths(*argv):
            length = sum(segment.length_um for segment in segments)
            print(f"L = {inductance_ph(segments):.1f} pH, length = {length:.1f} um, segments = {len(segments)}")
    except GreenhouseError as error:
        print(f"greenhouse: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
