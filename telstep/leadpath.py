import argparse
import os
import sys

import numpy as np

from telstep import core, design as designfile, spec as specfile, wiring
from telstep.spirals import PlanError, geometries

# the series switch devices behind each RF port of a composite, by their gate net in Magic's netlist
DEVICES = {"spdt": {"C": ("x0_gate", "x1_gate"), "P0": ("x0_gate",), "P1": ("x1_gate",)},
           "dpdt": {"A": ("xac_gate", "xad_gate"), "B": ("xbc_gate", "xbd_gate"),
                    "C": ("xac_gate", "xbc_gate"), "D": ("xad_gate", "xbd_gate")},
           "sw_series": {"A": ("gate",), "Z": ("gate",)}}
TARGET_DROP_OHM = 0.45


class PathError(ValueError):
    pass


def _netlist(path, cell=None):
    """One extracted subcircuit, named after its file unless told."""
    try:
        return wiring.read(path, cell or os.path.splitext(os.path.basename(path))[0])
    except wiring.WiringError as error:
        raise PathError(str(error)) from error


def read_netlist(path, cell=None):
    """Resistors and devices of a flat extracted subcircuit: [(a, b, ohm)] and [(drain, gate, source)]."""
    netlist = _netlist(path, cell)
    devices = [nodes[:3] for model, nodes in netlist.devices if model == "sg13_lv_nmos"]
    if not netlist.resistors and not devices:
        raise PathError(f"{path}: no resistor or device in the extraction")
    return list(netlist.resistors), devices


def net_of(node):
    return node.split("__")[0]


def port_to_device_ohm(resistors, devices, port, gate):
    """Resistance from a port to the terminals on the port's net of every device on one gate net, those
    terminals joined, over the extraction's resistors alone."""
    terminals = {node for drain, gate_node, source in devices if gate_node == gate
                 for node in (drain, source) if net_of(node) == port}
    if not terminals:
        raise PathError(f"no device on {gate} reaches port {port}")
    if port in terminals:
        return 0.0
    index = {port: 0, "device": 1}
    entries = []
    for a, b, ohm in resistors:
        if net_of(a) != port or net_of(b) != port:
            continue
        if not ohm > 0:
            raise PathError(f"a resistor of {ohm!r} ohm on {a}-{b}")
        nodes = ["device" if node in terminals else node for node in (a, b)]
        if nodes[0] == nodes[1]:
            continue
        for node in nodes:
            index.setdefault(node, len(index))
        entries.append((index[nodes[0]], index[nodes[1]], 1 / ohm))
    laplacian = np.zeros((len(index), len(index)))
    for i, j, g in entries:
        laplacian[i, i] += g
        laplacian[j, j] += g
        laplacian[i, j] -= g
        laplacian[j, i] -= g

    # the device node is the reference; 1 A in at the port
    keep = [k for k in range(len(index)) if k != 1]
    reduced = laplacian[np.ix_(keep, keep)]
    drive = np.zeros(len(keep))
    drive[0] = 1.0
    try:
        voltage = np.linalg.lstsq(reduced, drive, rcond=None)[0]
    except np.linalg.LinAlgError as error:
        raise PathError(f"port {port}: {error}") from error
    if not np.allclose(reduced @ voltage, drive, atol=1e-9):
        raise PathError(f"port {port} has no resistive path to the devices on {gate}")
    return float(voltage[0])


def own_leads(path, cell=None):
    """Rlead0 (A side) and Rlead1 (Z side) of an inductor cell's own extraction."""
    sides = {("A", "pin_a"): "A", ("pin_z", "Z"): "Z"}
    found = {sides[(a, b)]: ohm for a, b, ohm in _netlist(path, cell).resistors if (a, b) in sides}
    if set(found) != {"A", "Z"}:
        raise PathError(f"{path}: no Rlead0 and Rlead1")
    return found


def landings(design, spec):
    """Each inductor lead and the cells whose ports share its net: (inductor cell, lead, [(cell, port)])."""
    cells = set(geometries(spec))
    instances = core.instances(design)
    found = []
    for instance in instances:
        if instance.cell not in cells:
            continue
        for lead in ("A", "Z"):
            net = instance.pins[lead]
            others = [(other.cell, port) for other in instances if other.cell not in cells
                      for port, other_net in other.pins.items() if other_net == net]
            found.append((instance.cell, lead, others))
    return found


def table(spec, design, extracted="build/extracted", inductors="build/inductors"):
    """Rows of (inductor cell, lead, landing, own lead ohm, cell ohm to the nearer and the farther device)."""
    rows, netlists = [], {}
    for cell, lead, others in landings(design, spec):
        own = own_leads(os.path.join(inductors, f"{cell}.spice"), cell)[lead]
        switched = [(other, port) for other, port in others if port in DEVICES.get(other, {})]
        if len(switched) > 1:
            raise PathError(f"{cell} lead {lead} lands on {len(switched)} switch cells")
        if not switched:
            rows.append((cell, lead, "+".join(f"{other}.{port}" for other, port in others), own, 0.0, 0.0))
            continue
        other, port = switched[0]
        if other not in netlists:
            netlists[other] = read_netlist(os.path.join(extracted, f"{other}.spice"), other)
        values = [port_to_device_ohm(*netlists[other], port, gate) for gate in DEVICES[other][port]]
        rows.append((cell, lead, f"{other}.{port}", own, min(values), max(values)))
    return rows


def read_baseline(path):
    """Pin-to-device figures of an earlier drawing, as this command wrote them: (cell, lead) -> ohm."""
    import tomllib

    try:
        with open(path, "rb") as stream:
            raw = tomllib.load(stream)
        found = {(cell, lead): float(value) for cell, leads in raw["lead"].items() for lead, value in leads.items()}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise PathError(f"can't read the earlier figures {path}: {error}") from error
    return found


def drops(rows, baseline, target=TARGET_DROP_OHM):
    """Each lead's fall from the earlier figure, farther device taken: (cell, lead, before, now, drop, met)."""
    found = []
    for cell, lead, _, own, _, far in rows:
        if (cell, lead) not in baseline:
            raise PathError(f"the earlier figures hold no {cell} lead {lead}")
        before, now = baseline[(cell, lead)], own + far
        found.append((cell, lead, before, now, before - now, before - now >= target))
    return found


def baseline_text(rows, source):
    lines = [f"# generated by python3 -m telstep.leadpath --write from {source}; do not edit",
             "# pin-to-device resistance of each lead at tt (ohm), farther device"]
    for cell in dict.fromkeys(row[0] for row in rows):
        lines.append(f"\n[lead.{cell}]")
        for _, lead, _, own, _, far in (row for row in rows if row[0] == cell):
            lines.append(f"{lead} = {own + far:.4f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.leadpath")
    parser.add_argument("spec", nargs="?", default="spec/ku_dsa.toml")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--inductors", default="build/inductors")
    parser.add_argument("--baseline", help="earlier figures to hold each lead's fall against")
    parser.add_argument("--write", help="write this drawing's figures here")
    args = parser.parse_args(argv)
    try:
        spec = specfile.load(args.spec)
        rows = table(spec, designfile.load(args.design), args.extracted, args.inductors)
        print("| inductor | lead | lands on | lead, pin to port (ohm) | port to nearer device (ohm) "
              "| port to farther device (ohm) | pin to farther device (ohm) |")
        print("|---|---|---|---|---|---|---|")
        for cell, lead, landing, own, near, far in rows:
            print(f"| {cell} | {lead} | {landing} | {own:.3f} | {near:.3f} | {far:.3f} | {own + far:.3f} |")
        if args.write:
            from telstep.files import write_atomic

            write_atomic(args.write, baseline_text(rows, args.extracted))
        if args.baseline:
            found = drops(rows, read_baseline(args.baseline))
            print(f"\nfall of each lead from {args.baseline}, against {TARGET_DROP_OHM:g} ohm")
            print("| inductor | lead | before (ohm) | now (ohm) | fall (ohm) | |")
            print("|---|---|---|---|---|---|")
            for cell, lead, before, now, drop, met in found:
                print(f"| {cell} | {lead} | {before:.3f} | {now:.3f} | {drop:.3f} | {'met' if met else 'MISSED'} |")
            from telstep.stitch import pending_keys

            listed = pending_keys()
            missed = [f"{cell}-{lead}" for cell, lead, *_, met in found
                      if not met and f"telstep:miss:lead_path[{cell}-{lead}]" not in listed]
            if missed:
                print(f"leadpath: leads that fell less than {TARGET_DROP_OHM:g} ohm and are not listed misses: "
                      + ", ".join(missed), file=sys.stderr)
                return 1
    except (specfile.SpecError, designfile.DesignError, PlanError, PathError) as error:
        print(f"leadpath: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
