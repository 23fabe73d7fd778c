import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass

import klayout.db as db

from telstep import core
from telstep import design as designfile
from telstep.layout.kit import (LABEL_DATATYPE, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2, TOPVIA1,
                                TOPVIA2, VIA1, VIA2, VIA3, VIA4)

# The stack from Metal1 up, each via between the metals beside it. Contacts, poly, the MIM plate
# (36/0) and Vmim (129/0) stay out, so devices and the cap_cmim read as open.
STACK = (METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2)
METALS = STACK[::2]
SPIRAL = re.compile(r"inductor[23](\$\d+)?")
ROTATIONS = (0, 90, 180, 270)
PLACE_TOLERANCE_UM = 0.0005


class ConnectivityError(RuntimeError):
    """A layout or instance record that the check can't read or map."""


@dataclass(frozen=True)
class Finding:
    kind: str               # joint, open, swap, mixed, rf, internal, label
    message: str

    def __str__(self):
        return f"{self.kind}: {self.message}"


@dataclass(frozen=True)
class Net:
    """One net of the core as drawn: the leaf ports on it and what else touches it."""
    ports: frozenset        # (instance, port)
    internal: tuple         # (instance, leaf net) of nets that are no port of their leaf
    pins: int               # leaf nets joined here
    own: bool               # the core's own metal is part of it
    labels: tuple           # core port labels on it


@dataclass(frozen=True)
class Extraction:
    nets: tuple
    unplaced_labels: tuple  # (text, x_um, y_um) on no metal


# INSTANCE RECORD

def read_placements(path):
    """Instance name -> (cell, DCplxTrans) from the core generator's record."""
    try:
        with open(path) as stream:
            records = json.load(stream)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ConnectivityError(f"can't read the instance record {path}: {error}") from error
    if not isinstance(records, list) or not records:
        raise ConnectivityError(f"{path}: expected a list of instance records")

    placements = {}
    for index, record in enumerate(records):
        where = f"{path}: record {index}"
        if not isinstance(record, dict) or set(record) != {"name", "cell", "trans"}:
            raise ConnectivityError(f"{where} must hold exactly name, cell and trans")
        name, cell, trans = record["name"], record["cell"], record["trans"]
        if not isinstance(name, str) or not isinstance(cell, str) or not name or not cell:
            raise ConnectivityError(f"{where}: name and cell must be strings")
        if not isinstance(trans, list) or len(trans) != 4:
            raise ConnectivityError(f"{where}: trans must be [x_um, y_um, rotation, mirror], got {trans!r}")
        x, y, rotation, mirror = trans
        for value in (x, y, rotation):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ConnectivityError(f"{where}: trans {trans!r} holds a value that is not a finite number")
        if rotation not in ROTATIONS or not isinstance(mirror, bool):
            raise ConnectivityError(f"{where}: rotation must be one of {ROTATIONS} and mirror a bool, got {trans!r}")
        if name in placements:
            raise ConnectivityError(f"{where}: instance {name} is recorded twice")
        placements[name] = (cell, db.DCplxTrans(1.0, rotation, mirror, db.DVector(x, y)))
    return placements


def _same_place(first, second):
    return (first.is_mirror() == second.is_mirror() and abs(first.angle - second.angle) < 1e-6
            and abs(first.mag - second.mag) < 1e-9 and (first.disp - second.disp).length() < PLACE_TOLERANCE_UM)


def _describe(trans):
    return f"({trans.disp.x:g}, {trans.disp.y:g}) r{trans.angle:g}{' mirrored' if trans.is_mirror() else ''}"


# LAYOUT

def _read_core(gds_path, top_name, placements):
    """The layout with every spiral cut out and every non-leaf instance of the top flattened into it."""
    if not os.path.isfile(gds_path):
        raise ConnectivityError(f"no layout {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise ConnectivityError(f"can't read the layout {gds_path}: {error}") from error
    top = layout.cell(top_name)
    if top is None:
        raise ConnectivityError(f"{gds_path} has no cell {top_name}")

    leaf_cells = {cell for cell, _ in placements.values()}
    found = set()
    unrecorded = []
    wiring = []
    for instance in top.each_inst():
        cell = instance.cell.name
        trans = instance.dcplx_trans
        matches = [name for name, (recorded, place) in placements.items()
                   if recorded == cell and name not in found and _same_place(place, trans)]
        if instance.size() != 1 and cell in leaf_cells:
            raise ConnectivityError(f"{top_name} holds an array of {cell} at {_describe(trans)}")
        if matches:
            found.add(matches[0])
        elif cell in leaf_cells:
            unrecorded.append(f"{cell} at {_describe(trans)}")
        else:
            wiring.append(instance)
    missing = sorted(set(placements) - found)
    if missing:
        raise ConnectivityError("not in the layout at the recorded transform: " + ", ".join(
            f"{name} ({placements[name][0]} at {_describe(placements[name][1])})" for name in missing))
    if unrecorded:
        raise ConnectivityError(f"{top_name} holds {', '.join(unrecorded)}, which the instance record lacks")

    # core wiring drawn as subcells is read as the core's own shapes
    for instance in wiring:
        instance.flatten()

    # the kit spiral joins LA to LB in metal
    spirals = {index for cell in leaf_cells for index in layout.cell(cell).called_cells()
               if SPIRAL.fullmatch(layout.cell(index).name)}
    for index in spirals:
        layout.prune_cell(index, -1)
    return layout, top


# EXTRACTION

def _texts(l2n, net, layers):
    """(string, x, y) of the labels on a net in its own cell, in database units."""
    found = []
    for layer in layers:
        shapes = db.Shapes()
        l2n.shapes_of_net(net, layer, False, shapes)
        found += [(shape.text_string, shape.text.x, shape.text.y) for shape in shapes.each() if shape.is_text()]
    return found


def extract(gds_path, placements_path, instances, top_name=core.CELL):
    """Nets of the core from its metal, each leaf instance a circuit with its labels as port names."""
    placements = read_placements(placements_path)
    ports = {instance.name: set(instance.pins) for instance in instances}
    expected = {instance.name: instance.cell for instance in instances}
    recorded = {name: cell for name, (cell, _) in placements.items()}
    if recorded != expected:
        extra = sorted(set(recorded) - set(expected))
        lacking = sorted(set(expected) - set(recorded))
        moved = sorted(name for name in set(recorded) & set(expected) if recorded[name] != expected[name])
        raise ConnectivityError(f"{placements_path} does not match the core: not in the core {extra}, "
                                f"not recorded {lacking}, another cell {moved}")
    layout, top = _read_core(gds_path, top_name, placements)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    l2n.include_floating_subcircuits = True
    conductors = [l2n.make_layer(layout.layer(*spec), f"{spec[0]}_{spec[1]}") for spec in STACK]
    labels = [l2n.make_text_layer(layout.layer(metal[0], LABEL_DATATYPE), f"{metal[0]}_label") for metal in METALS]
    for layer in conductors:
        l2n.connect(layer)
    for lower, upper in zip(conductors, conductors[1:]):
        l2n.connect(lower, upper)
    for metal, label in zip(conductors[::2], labels):
        l2n.connect(metal, label)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top_name)
    if circuit is None:
        raise ConnectivityError(f"{top_name}: no shape on Metal1 to TopMetal2")

    # SUBCIRCUITS TO INSTANCES
    names = {}
    for subcircuit in circuit.each_subcircuit():
        cell = subcircuit.circuit_ref().name
        matches = [name for name, (recorded_cell, trans) in placements.items()
                   if recorded_cell == cell and name not in names.values() and _same_place(trans, subcircuit.trans)]
        if not matches:
            raise ConnectivityError(f"extracted {cell} at {_describe(subcircuit.trans)} maps to no recorded instance")
        names[subcircuit.id()] = matches[0]
    if set(names.values()) != set(placements):
        lacking = sorted(set(placements) - set(names.values()))
        raise ConnectivityError(f"no shape on Metal1 to TopMetal2 in {', '.join(lacking)}")

    # LEAF PORT NETS
    port_nets = {}          # (circuit, leaf net cluster) -> port names
    pieces = []             # (instance, leaf net, port names)
    for subcircuit in circuit.each_subcircuit():
        name = names[subcircuit.id()]
        leaf = subcircuit.circuit_ref()
        labelled = set()
        for net in leaf.each_net():
            named = {text for text, _, _ in _texts(l2n, net, labels)} & ports[name]
            port_nets[leaf.name, net.cluster_id] = named
            labelled |= named
            if named:
                pieces.append((name, net, named))
        unlabelled = sorted(ports[name] - labelled)
        if unlabelled:
            raise ConnectivityError(f"{name} ({leaf.name}) has no label on metal for port {', '.join(unlabelled)}")

    # TOP NETS
    nets = []
    reached = set()
    for net in circuit.each_net():
        joined, internal, pins = set(), [], 0
        for reference in net.each_subcircuit_pin():
            subcircuit = reference.subcircuit()
            name = names[subcircuit.id()]
            leaf = subcircuit.circuit_ref()
            leaf_net = leaf.net_for_pin(reference.pin().id())
            named = port_nets.get((leaf.name, leaf_net.cluster_id), set())
            pins += 1
            reached.add((name, leaf_net.cluster_id))
            if named:
                joined |= {(name, port) for port in named}
            else:
                internal.append((name, leaf_net.expanded_name()))
        own = any(not l2n.shapes_of_net(net, layer, False).is_empty() for layer in conductors)
        texts = tuple(text for text, _, _ in _texts(l2n, net, labels))
        if pins or texts:
            nets.append(Net(frozenset(joined), tuple(sorted(internal)), pins, own, texts))

    # a port that touches nothing outside its leaf has no pin, so it is a net of its own
    for name, leaf_net, named in pieces:
        if (name, leaf_net.cluster_id) not in reached:
            nets.append(Net(frozenset((name, port) for port in named), (), 1, False, ()))

    placed = {text for net in circuit.each_net() for text in _texts(l2n, net, labels)}
    unplaced = []
    for metal in METALS:
        for shape in top.shapes(layout.layer(metal[0], LABEL_DATATYPE)).each():
            if shape.is_text() and (shape.text_string, shape.text.x, shape.text.y) not in placed:
                unplaced.append((shape.text_string, shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    return Extraction(tuple(nets), tuple(sorted(unplaced)))


# FINDINGS

def expected_nets(instances):
    """(instance, port) -> core net."""
    return {(instance.name, port): net for instance in instances for port, net in instance.pins.items()}


def _ports(members):
    return ", ".join(f"{name}.{port}" for name, port in sorted(members))


def _joint_findings(extraction, expected):
    """Compare the drawn partition of leaf ports with the core's: components of nets against drawn parts."""
    parts = [net.ports for net in extraction.nets if net.ports]
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for index, part in enumerate(parts):
        for member in part:
            parent[root(("part", index))] = root(("net", expected[member]))
    components = {}
    for index in range(len(parts)):
        components.setdefault(root(("part", index)), []).append(index)

    found = []
    for indexes in components.values():
        cores = sorted({expected[member] for index in indexes for member in parts[index]})
        if len(indexes) == 1 and len(cores) == 1:
            continue
        listing = " | ".join(_ports(parts[index]) for index in indexes)
        if len(cores) == 1:
            found.append(Finding("open", f"{cores[0]} is drawn as {len(indexes)} parts: {listing}"))
        elif len(indexes) == 1:
            found.append(Finding("joint", f"{' and '.join(cores)} are joined: {listing}"))
        elif len(cores) == 2 and len(indexes) == 2:
            found.append(Finding("swap", f"{cores[0]} and {cores[1]} cross over: {listing}"))
        else:
            found.append(Finding("mixed", f"{', '.join(cores)} are joined and opened: {listing}"))
    return found


def compare(extraction, instances, rf_nets, ports):
    """Every finding of the drawn core against the core's instance map; empty when it matches."""
    expected = expected_nets(instances)
    found = _joint_findings(extraction, expected)
    rf = set(rf_nets)
    cells = {instance.name: instance.cell for instance in instances}

    for net in extraction.nets:
        cores = sorted({expected[member] for member in net.ports})
        touched = sorted(rf & set(cores))
        if net.own and touched:
            found.append(Finding("rf", f"the core's own metal touches {', '.join(touched)} ({_ports(net.ports)})"))
        if net.internal and (net.pins > 1 or net.own):
            others = [_ports(net.ports)] if net.ports else []
            others += [f"{name} net {leaf_net}" for name, leaf_net in net.internal]
            if net.own:
                others.append("the core's own metal")
            for name, leaf_net in net.internal:
                rest = [item for item in others if item != f"{name} net {leaf_net}"]
                found.append(Finding("internal", f"net {leaf_net} inside {name} ({cells[name]}) touches "
                                                 f"{'; '.join(rest)}"))

    # CORE PORT LABELS
    labelled = set()
    for net in extraction.nets:
        cores = sorted({expected[member] for member in net.ports})
        for label in net.labels:
            labelled.add(label)
            if label not in ports:
                found.append(Finding("label", f"label {label} is no port of the core"))
            elif label not in cores:
                where = f"{', '.join(cores)} ({_ports(net.ports)})" if cores else "metal that reaches no leaf port"
                found.append(Finding("label", f"label {label} sits on {where}"))
    for label, x, y in extraction.unplaced_labels:
        found.append(Finding("label", f"label {label} at ({x:g}, {y:g}) is on no metal"))
    for port in ports:
        if port not in labelled:
            found.append(Finding("label", f"no label {port} on metal"))
    return found


def check_layout(gds_path, placements_path, instances, rf_nets, ports, top_name=core.CELL):
    return compare(extract(gds_path, placements_path, instances, top_name), instances, rf_nets, ports)


def check(gds_path, instances_path, design):
    instances = core.instances(design)
    return check_layout(gds_path, instances_path, instances, core.rf_nets(design), core.ports(design))


# TABLE

def table(extraction, instances, ports):
    """One row per core net: its leaf ports, the drawn parts that hold them and its labels."""
    expected = expected_nets(instances)
    order = list(ports) + sorted(set(expected.values()) - set(ports))
    rows = []
    for name in order:
        members = {member for member, net in expected.items() if net == name}
        parts = sum(1 for net in extraction.nets if net.ports & members)
        labels = sum(net.labels.count(name) for net in extraction.nets)
        rows.append((name, len(members), parts, labels))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.connectivity")
    parser.add_argument("--gds", default="build/gds/dsa_core.gds")
    parser.add_argument("--instances", default="build/gds/dsa_core.instances.json")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    args = parser.parse_args(argv)
    try:
        design = designfile.load(args.design)
        instances = core.instances(design)
        ports = core.ports(design)
        extraction = extract(args.gds, args.instances, instances)
    except (ConnectivityError, designfile.DesignError, core.CoreError) as error:
        print(f"connectivity: {error}", file=sys.stderr)
        return 2
    found = compare(extraction, instances, core.rf_nets(design), ports)

    print(f"{core.CELL} from {args.gds} against the instance map of {args.design}")
    print("| net | leaf ports | drawn parts | labels |")
    print("|---|---|---|---|")
    for name, members, parts, labels in table(extraction, instances, ports):
        print(f"| {name} | {members} | {parts} | {labels if name in ports else '-'} |")
    for finding in found:
        print(finding)
    print(f"{len(found)} findings" if found else "pass")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
