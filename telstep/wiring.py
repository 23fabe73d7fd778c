import argparse
import os
import sys
from dataclasses import dataclass

from telstep.devices import PORTS, RF_PORTS

BUDGET_FF = 3.0
SWITCHES = {name: PORTS[name] for name in ("sw_series", "sw_shunt")}
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(ValueError):
    pass


SUPPLIES = ("VDD", "VSS")
# pins of each kit device that lie in the signal path; rhigh only biases, so it has none
SIGNAL_PINS = {"rppd": (0, 1), "rsil": (0, 1), "cap_cmim": (0, 1), "sg13_lv_nmos": (0, 2)}


@dataclass(frozen=True)
class Netlist:
    path: str
    cell: str
    ports: tuple
    wires: list             # (node, node) of every wiring resistor
    caps: list              # (node, node, farad) of every wiring capacitor
    devices: list = ()      # (model, nodes) of every device
    resistors: list = ()    # (node, node, ohm) of every wiring resistor


def _value(text, path, number):
    word = text.lower()
    scale = 1.0
    if word and word[-1] in UNITS:
        word, scale = word[:-1], UNITS[word[-1]]
    try:
        value = float(word) * scale
    except ValueError:
        raise WiringError(f"{path}:{number}: can't read the value '{text}'") from None
    if not value >= 0 or value == float("inf"):
        raise WiringError(f"{path}:{number}: value '{text}' is not a finite non-negative number")
    return value


def read(path, cell):
    """The wiring resistors and capacitors of one extracted cell, with its port order."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"can't read the extracted netlist {path}: {error}") from error

    ports, wires, caps, devices, resistors, inside, ended = None, [], [], [], [], False, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise WiringError(f"{path}:{number}: subcircuit {words[1:2]} is not {cell}")
            ports, inside = tuple(words[2:]), True
        elif head == ".ends":
            inside, ended = False, True
        elif not inside:
            continue
        elif head[0] in "rc":
            if len(words) != 4:
                raise WiringError(f"{path}:{number}: a wiring element needs two nodes and a value: '{line.strip()}'")
            value = _value(words[3], path, number)
            if head[0] == "r":
                wires.append((words[1], words[2]))
                resistors.append((words[1], words[2], value))
            else:
                caps.append((words[1], words[2], value))
        elif head[0] == "x":
            terms = [word for word in words[1:] if "=" not in word]
            if len(terms) < 2:
                raise WiringError(f"{path}:{number}: a device needs nodes and a model: '{line.strip()}'")
            devices.append((terms[-1], tuple(terms[:-1])))
        elif head[0] != "+":
            raise WiringError(f"{path}:{number}: unexpected element '{words[0]}'")
    if ports is None or not ended:
        raise WiringError(f"{path}: no whole .subckt {cell} ... .ends")
    return Netlist(path, cell, ports, wires, caps, devices, resistors)


def _nets(netlist):
    """Net of every node through the wiring resistors; no two ports may share one."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in netlist.wires:
        parent[find(a)] = find(b)
    owner = {}
    for port in netlist.ports:
        root = find(port)
        if root in owner:
            raise WiringError(f"{netlist.path}: ports {owner[root]} and {port} are one net")
        owner[root] = port
    return find, owner


def _signal_nets(netlist, find, rf_ports):
    """Nets that the RF signal reaches through resistors, cmims and channels, short of the supplies."""
    supplies = {find(port) for port in SUPPLIES if port in netlist.ports}
    reached = {find(port) for port in rf_ports}
    grown = True
    while grown:
        grown = False
        for model, nodes in netlist.devices:
            pins = [find(nodes[pin]) for pin in SIGNAL_PINS.get(model, ()) if pin < len(nodes)]
            if any(net in reached for net in pins):
                for net in pins:
                    if net not in reached and net not in supplies:
                        reached.add(net)
                        grown = True
    return reached


@dataclass(frozen=True)
class PortCap:
    total_ff: float         # to every net outside the signal path: supplies, gates, bodies, wells
    to_ports_ff: dict       # the part of it to each other port
    across_ff: float        # coupling to the cell's own signal nets, in parallel with its devices


def port_capacitance(netlist, port, rf_ports=None):
    """Wiring capacitance that loads one RF port. Coupling to another net of the signal path
    (the far side of a resistor, cmim or switch) lies across a device and is counted apart."""
    if port not in netlist.ports:
        raise WiringError(f"{netlist.path}: {netlist.cell} has no port {port}")
    find, owner = _nets(netlist)
    rf_ports = rf_ports or RF_PORTS.get(netlist.cell, (port,))
    signal = _signal_nets(netlist, find, [name for name in rf_ports if name in netlist.ports])
    net = find(port)
    total, across, to_ports = 0.0, 0.0, {}
    for a, b, farad in netlist.caps:
        ends = (find(a), find(b))
        if ends.count(net) != 1:
            continue
        other = ends[1] if ends[0] == net else ends[0]
        if other in signal:
            across += farad * 1e15
            continue
        total += farad * 1e15
        if other in owner:
            to_ports[owner[other]] = to_ports.get(owner[other], 0.0) + farad * 1e15
    return PortCap(total, to_ports, across)


def switch_ports(schematic, cell):
    """(switch cell, switch port) pairs that each port of a composite's schematic reaches directly."""
    try:
        with open(schematic) as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"can't read the schematic {schematic}: {error}") from error
    ports, found = None, {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
            found = {port: [] for port in ports}
        elif ports is not None and words[0][0] in "Xx" and words[-1] in SWITCHES:
            nodes = [word for word in words[1:-1] if "=" not in word]
            if len(nodes) != len(SWITCHES[words[-1]]):
                raise WiringError(f"{schematic}: {words[0]} has {len(nodes)} nodes for {words[-1]}")
            for node, pin in zip(nodes, SWITCHES[words[-1]]):
                if node in found:
                    found[node].append((words[-1], pin))
    if ports is None:
        raise WiringError(f"{schematic}: no .subckt {cell}")
    return found


@dataclass(frozen=True)
class Row:
    cell: str
    port: str
    total_ff: float
    switch_ff: float        # the placed switch cells' own buses on this port

    @property
    def added_ff(self):
        return self.total_ff - self.switch_ff

    @property
    def judged(self):
        return self.cell not in SWITCHES

    @property
    def passed(self):
        return not self.judged or self.added_ff <= BUDGET_FF + 1e-9


def rows(cell, extracted="build/extracted", schematics="cells", ports=None):
    ports = ports or RF_PORTS.get(cell)
    if not ports:
        raise WiringError(f"{cell}: no RF ports are known for this cell")
    netlist = read(os.path.join(extracted, f"{cell}.spice"), cell)
    reached = {} if cell in SWITCHES else switch_ports(os.path.join(schematics, f"{cell}.spice"), cell)
    own = {}
    found = []
    for port in ports:
        share = 0.0
        for switch, pin in reached.get(port, []):
            if switch not in own:
                own[switch] = read(os.path.join(extracted, f"{switch}.spice"), switch)
            share += port_capacitance(own[switch], pin).total_ff
        found.append(Row(cell, port, port_capacitance(netlist, port, ports).total_ff, share))
    return found


def report(found):
    lines = ["| cell | port | total (fF) | switch cells (fF) | added (fF) | budget (fF) | verdict |",
             "|---|---|---|---|---|---|---|"]
    for row in found:
        verdict = "pass" if row.passed else "over"
        if not row.judged:
            verdict = "switch cell, fitted with its Coff"
        lines.append(f"| {row.cell} | {row.port} | {row.total_ff:.2f} | {row.switch_ff:.2f} | {row.added_ff:.2f} | "
                     f"{BUDGET_FF:g} | {verdict} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.wiring")
    parser.add_argument("cells", nargs="*", help="default: the switch cells and every bit cell of the design")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--schematics", default="cells")
    args = parser.parse_args(argv)
    from telstep import bitcells, design as designfile
    found = []
    try:
        cells = args.cells or bitcells.cells(designfile.load(args.design))
        for cell in cells:
            found += rows(cell, args.extracted, args.schematics)
    except (WiringError, designfile.DesignError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    print(report(found))
    over = [f"{row.cell} {row.port}" for row in found if not row.passed]
    print(f"wiring: {len(found)} RF ports, {len(over)} over the {BUDGET_FF:g} fF budget"
          + (f": {', '.join(over)}" if over else ""))
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
