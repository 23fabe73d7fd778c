import argparse
import os
import sys
from collections import deque

import klayout.db as db

from telstep import isolbox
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
        return isolbox.read(path)
    except isolbox.RecordError as error:
        raise WellTieError(str(error)) from error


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
        self.ndiff = diffusion - layers["psd"]
        self.nwell = layers["nwell"].interacting(layers["nbulay"])
        self.pwell = self.nwell.holes()
        for name, region in (("poly", self.poly), ("pdiff", self.pdiff), ("ndiff", self.ndiff),
                             ("ringwell", self.nwell), ("pwell", self.pwell)):
            l2n.register(region, name)

        # CONNECTIVITY
        cont, metal1 = layers["cont"], self.metals["Metal1"]
        for region in (cont, self.poly, self.pdiff, self.ndiff, self.nwell, layers["nbulay"], self.pwell, *vias,
                       *self.metals.values()):
            l2n.connect(region)
        for region in (self.poly, self.pdiff, self.ndiff, metal1):
            l2n.connect(cont, region)
        metals = list(self.metals.values())
        for via, lower, upper in zip(vias, metals, metals[1:]):
            l2n.connect(lower, via)
            l2n.connect(via, upper)
        l2n.connect(self.ndiff, self.nwell)
        l2n.connect(self.nwell, layers["nbulay"])
        l2n.connect(self.pdiff, self.pwell)
        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise WellTieError(f"no circuit extracted for cell {top.name}")

        # RESISTORS
        # Every PolyRes shape joins the poly pieces at its ends; rhigh has pSD, nSD and SalBlock over it.
        poly_flat = flat(GATPOLY) - flat(POLYRES)
        rhigh_marks = flat(PSD) & flat(NSD) & flat(SALBLOCK)
        self.resistors = []
        self.ends = db.Region()
        for body in flat(POLYRES).merged().each():
            ends = poly_flat.interacting(db.Region(body).sized(1))
            if ends.count() != 2:
                raise WellTieError(f"PolyRes at {_where(body, self.dbu)} has {ends.count()} poly ends, not 2")
            nets = [self.net(self.poly, end) for end in ends.each()]
            kind = "rhigh" if (db.Region(body) - rhigh_marks).is_empty() else "other"
            self.resistors.append((nets[0], nets[1], kind))
            self.ends += ends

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

    def stray(self, net, well, ring):
        """What a ring net (or a body net, ring false) holds besides its own well and taps, metal and one
        resistor end, as a phrase for the first such find, or None."""
        def held(region):
            return self.l2n.shapes_of_net(self.circuit.net_by_cluster_id(net), region, True)

        own = db.Region(well)
        wells = (held(self.nwell) + held(self.pwell)) - own
        if not wells.is_empty():
            return f"holds another well at {_where(wells, self.dbu)}"
        taps = self.ndiff if ring else self.pdiff
        for kind, region in (("n+", self.ndiff), ("p+", self.pdiff)):
            found = held(region) - own if region is taps else held(region)
            if not found.is_empty():
                return f"holds {kind} diffusion at {_where(found, self.dbu)}, not a tap of its own well"
        gates = held(self.poly) - self.ends
        if not gates.is_empty():
            return f"holds gate poly at {_where(gates, self.dbu)}"
        ends = sum((a == net) + (b == net) for a, b, _ in self.resistors)
        if ends != 1:
            return f"holds {ends} resistor ends, not 1"
        return None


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


def _port_nets(extraction, labels, name):
    dbu = extraction.dbu
    return {extraction.probe(extraction.metals[metal], point, f"the {name} label on {metal} at "
                             f"({point.x * dbu:.3f}, {point.y * dbu:.3f})") for metal, point in labels[name]}


def _supply(extraction, labels, name):
    if name not in labels:
        raise WellTieError(f"no {name} label in the top cell")
    nets = _port_nets(extraction, labels, name)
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
    # A well entry carries either its net or the reason it has none.
    wells = []
    for record, ring in matched:
        name = record["name"]
        wells.append((f"ring {name}", ring, extraction.net(extraction.nwell, ring)))
        if ring.holes() != 1:
            wells.append((f"body {name}", None, f"the ring encloses {ring.holes()} p-wells, not 1"))
            continue
        well = db.Polygon(list(ring.each_point_hole(0)))
        if extraction.pdiff_flat.interacting(db.Region(well)).is_empty():
            wells.append((f"body {name}", None, "no p+ tap in the isolated p-well"))
            continue
        wells.append((f"body {name}", well, extraction.net(extraction.pwell, well)))

    owners = [(f"port {label}", net) for label in sorted(labels) for net in _port_nets(extraction, labels, label)]
    owners += [(what, net) for what, well, net in wells if well is not None]
    for what, well, net in wells:
        if well is None:
            items.append((False, f"{what}: {net}"))
            continue
        ring = what.startswith("ring")
        passed, text = extraction.path(net, vdd, "VDD") if ring else extraction.path(net, vss, "VSS")
        if passed:
            shared = [other for other, other_net in owners if other_net == net and other != what]
            problem = f"shares its net with {shared[0]}" if shared else extraction.stray(net, well, ring)
            if problem:
                passed, text = False, problem
        items.append((passed, f"{what}: {text}"))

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
    parser.add_argument("cells", nargs="*", help="default: the switch cells and the shunt bits of the design")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--gds", default="build/gds", help="folder with CELL.gds and CELL.isolbox.json")
    args = parser.parse_args(argv)
    from telstep import bitcells, design as designfile
    try:
        shunts = [name for name in bitcells.names(designfile.load(args.design)) if bitcells.kind_of(name) == "shunt"]
    except designfile.DesignError as error:
        print(f"FAIL {error}")
        return 1
    failed = False
    for cell in args.cells or list(SWITCH_CELLS) + shunts:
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
