import argparse
import json
import math
import os
import sys
from collections import deque

import klayout.db as db

from telstep.devices import SWITCH_CELLS
from telstep.layout.kit import (ACTIV, CONT, GATPOLY, LABEL_DATATYPE, METAL1, METAL2, METAL3, METAL4, NBULAY,
                                NSD, NWELL, PSD, VIA1, VIA2, VIA3)

# GDS LAYERS
SALBLOCK = (28, 0)
POLYRES = (128, 0)
METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4}
VIAS = (VIA1, VIA2, VIA3)


class WellTieError(Exception):
    pass


def _records(path):
    try:
        with open(path) as stream:
            records = json.load(stream)
    except (OSError, ValueError) as error:
        raise WellTieError(f"can't read isolbox records {path}: {error}")
    if not isinstance(records, list):
        raise WellTieError(f"{path}: expected a list of isolbox records")
    for record in records:
        box = record.get("box") if isinstance(record, dict) else None
        if (not isinstance(box, list) or len(box) != 4
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in box)
                or not all(isinstance(record.get(key), str) for key in ("name", "body", "ring"))):
            raise WellTieError(f"{path}: garbled isolbox record {record!r}")
    names = [record["name"] for record in records]
    if len(set(names)) != len(names):
        raise WellTieError(f"{path}: repeated isolbox names")
    return records


def _inside_point(polygon, dbu):
    """A point strictly inside the polygon: the vertex mean of one of its convex pieces."""
    for piece in polygon.decompose_convex():
        points = list(piece.each_point())
        point = db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))
        if polygon.inside(point) and not any(edge.contains(point) for edge in polygon.each_edge()):
            return point
    raise WellTieError(f"no inside point found for the shape at {_where(polygon, dbu)}")


def _where(shape, dbu):
    box = shape.bbox()
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"


class Extraction:
    """Flat connectivity of one cell: wires, wells and taps, with the poly resistors cut out."""

    def __init__(self, layout, top):
        def flat(spec):
            return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n = self.l2n
        layers = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in
                  (("activ", ACTIV), ("gatpoly", GATPOLY), ("cont", CONT), ("psd", PSD), ("nwell", NWELL),
                   ("nbulay", NBULAY), ("polyres", POLYRES))}
        self.metals = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in METALS.items()}
        vias = [l2n.make_layer(layout.layer(*spec), f"via{k + 1}") for k, spec in enumerate(VIAS)]

        # DERIVED LAYERS
        # Activ under GatPoly is left out, so a gate keeps its source and drain apart.
        diffusion = layers["activ"] - layers["gatpoly"]
        self.poly = layers["gatpoly"] - layers["polyres"]
        self.pdiff = diffusion & layers["psd"]
        ndiff = diffusion - layers["psd"]
        self.nwell = layers["nwell"].interacting(layers["nbulay"])
        self.pwell = self.nwell.holes()
        for name, region in (("poly", self.poly), ("pdiff", self.pdiff), ("ndiff", ndiff),
                             ("ringwell", self.nwell), ("pwell", self.pwell)):
            l2n.register(region, name)

        # CONNECTIVITY
        cont, metal1 = layers["cont"], self.metals["Metal1"]
        for region in (cont, self.poly, self.pdiff, ndiff, self.nwell, layers["nbulay"], self.pwell, *vias,
                       *self.metals.values()):
            l2n.connect(region)
        for region in (self.poly, self.pdiff, ndiff, metal1):
            l2n.connect(cont, region)
        metals = list(self.metals.values())
        for via, lower, upper in zip(vias, metals, metals[1:]):
            l2n.connect(lower, via)
            l2n.connect(via, upper)
        l2n.connect(ndiff, self.nwell)
        l2n.connect(self.nwell, layers["nbulay"])
        l2n.connect(self.pdiff, self.pwell)
        l2n.extract_netlist()

        # RESISTORS
        # Every PolyRes shape joins the poly pieces at its ends; rhigh has pSD, nSD and SalBlock over it.
        poly_flat = flat(GATPOLY) - flat(POLYRES)
        rhigh_marks = flat(PSD) & flat(NSD) & flat(SALBLOCK)
        self.resistors = []
        for body in flat(POLYRES).merged().each():
            ends = poly_flat.interacting(db.Region(body).sized(1))
            if ends.count() != 2:
                raise WellTieError(f"PolyRes at {_where(body, self.dbu)} has {ends.count()} poly ends, not 2")
            nets = [self.net(self.poly, end) for end in ends.each()]
            kind = "rhigh" if (db.Region(body) - rhigh_marks).is_empty() else "other"
            self.resistors.append((nets[0], nets[1], kind))

        self.nbulay = flat(NBULAY)
        self.pdiff_flat = (flat(ACTIV) - flat(GATPOLY)) & flat(PSD)

    def net(self, region, polygon):
        return self.probe(region, _inside_point(polygon, self.dbu), f"the shape at {_where(polygon, self.dbu)}")

    def probe(self, region, point, what):
        net = self.l2n.probe_net(region, point)
        if net is None:
            raise WellTieError(f"no net found under {what}")
        return net.cluster_id

    def path(self, start, goal, supply):
        """How the net start reaches the supply net goal, and whether that is through exactly one rhigh."""
        if start == goal:
            return False, f"reaches {supply} directly, not through exactly one rhigh"
        joining = [kind for a, b, kind in self.resistors if {a, b} == {start, goal}]
        not_one = "not through exactly one rhigh"
        if joining == ["rhigh"]:
            return True, f"reaches {supply} through rhigh"
        if len(joining) > 1:
            return False, f"reaches {supply} through {len(joining)} resistors in parallel, {not_one}"
        if joining:
            return False, f"reaches {supply} through a PolyRes resistor that is not rhigh"
        distance = {start: 0}
        queue = deque([start])
        while queue:
            net = queue.popleft()
            for a, b, _ in self.resistors:
                for here, there in ((a, b), (b, a)):
                    if here == net and there not in distance:
                        distance[there] = distance[net] + 1
                        queue.append(there)
        if goal in distance:
            return False, f"reaches {supply} through {distance[goal]} resistors in series, {not_one}"
        return False, f"does not reach {supply}"


def _labels(layout, top):
    """Port labels of the top cell only, name -> [(metal name, point)]."""
    labels = {}
    for name, (number, _) in METALS.items():
        index = layout.find_layer(number, LABEL_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append((name, shape.text.trans.disp.to_p()))
    return labels


def _supply(extraction, labels, name):
    if name not in labels:
        raise WellTieError(f"no {name} label in the top cell")
    dbu = extraction.dbu
    nets = {extraction.probe(extraction.metals[metal], point, f"the {name} label on {metal} at "
                             f"({point.x * dbu:.3f}, {point.y * dbu:.3f})") for metal, point in labels[name]}
    if len(nets) != 1:
        raise WellTieError(f"the {name} labels sit on {len(nets)} different nets")
    return nets.pop()


def check_cell(folder, cell):
    """(passed, line) for every item of one cell."""
    gds = os.path.join(folder, f"{cell}.gds")
    if not os.path.isfile(gds):
        raise WellTieError(f"no layout {gds}")
    records = _records(os.path.join(folder, f"{cell}.isolbox.json"))
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise WellTieError(f"can't read {gds}: {error}")
    top = layout.cell(cell)
    if top is None:
        raise WellTieError(f"{gds} has no cell {cell}")
    labels = _labels(layout, top)
    top.flatten(True)
    extraction = Extraction(layout, top)
    vdd, vss = _supply(extraction, labels, "VDD"), _supply(extraction, labels, "VSS")
    items = []

    # ISOLBOXES AGAINST RECORDS
    drawn = {}
    for ring in extraction.nwell.merged().each():
        box = ring.bbox()
        drawn[(box.left, box.bottom, box.right, box.top)] = ring
    unmatched = dict(drawn)
    matched = []
    for record in records:
        key = tuple(round(v / layout.dbu) for v in record["box"])
        if key in unmatched:
            matched.append((record, unmatched.pop(key)))
        else:
            items.append((False, f"isolbox {record['name']}: box {record['box']} matches no drawn isolbox"))
    for ring in unmatched.values():
        items.append((False, f"drawn isolbox at {_where(ring, layout.dbu)} matches no record"))
    if len(drawn) != len(records):
        items.append((False, f"{len(drawn)} isolboxes drawn, {len(records)} records"))
    elif not unmatched:
        items.append((True, f"isolboxes: {len(drawn)} drawn, each on its record's box"))

    # RINGS AND BODIES
    for record, ring in matched:
        name = record["name"]
        passed, text = extraction.path(extraction.net(extraction.nwell, ring), vdd, "VDD")
        items.append((passed, f"ring {name}: {text}"))
        if ring.holes() != 1:
            items.append((False, f"body {name}: the ring encloses {ring.holes()} p-wells, not 1"))
            continue
        well = db.Polygon(list(ring.each_point_hole(0)))
        if extraction.pdiff_flat.interacting(db.Region(well)).is_empty():
            items.append((False, f"body {name}: no p+ tap in the isolated p-well"))
            continue
        passed, text = extraction.path(extraction.net(extraction.pwell, well), vss, "VSS")
        items.append((passed, f"body {name}: {text}"))

    # SUBSTRATE TAPS
    taps = list((extraction.pdiff_flat - extraction.nbulay).merged().each())
    if not taps:
        items.append((False, "no substrate tap"))
    for tap in taps:
        on_vss = extraction.net(extraction.pdiff, tap) == vss
        state = "on VSS through metal" if on_vss else "not on the VSS net through metal"
        items.append((on_vss, f"substrate tap at {_where(tap, layout.dbu)}: {state}"))
    return items


def main(argv=None):
    parser = argparse.ArgumentParser(prog="telstep welltie")
    parser.add_argument("cells", nargs="*", default=list(SWITCH_CELLS))
    parser.add_argument("--gds", default="build/gds", help="folder with CELL.gds and CELL.isolbox.json")
    args = parser.parse_args(argv)
    failed = False
    for cell in args.cells:
        try:
            items = check_cell(args.gds, cell)
        except WellTieError as error:
            items = [(False, str(error))]
        for passed, line in items:
            print(f"{'ok  ' if passed else 'FAIL'} {cell} {line}")
            failed |= not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
