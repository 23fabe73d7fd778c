import argparse
import os
import re
import sys

import numpy as np
import skrf

from telstep import corners as cornerfile, ngspice
from telstep.devices import INDUCTOR_CELLS, RF_PORTS

BAND = "sp lin 17 12g 16g"
POINTS = 17
OFF_V = -0.9
SUPPLIES = ("VDD", "VSS")

# gate lines on in each state; every other gate line of the cell is off
STATES = {
    "sw_series": {"on": ("G",), "off": ()},
    "sw_shunt": {"on": ("G",), "off": ()},
    "shunt_0p5db": {"on": ("G",), "off": ()},
    "shunt_1db": {"on": ("G",), "off": ()},
    "spdt": {"p0": ("G0", "GS1"), "p1": ("G1", "GS0")},
    # a DPDT's shunt at a port is on when the path at that port is not selected
    "dpdt": {"ac": ("GAC", "GSB", "GSD"), "ad": ("GAD", "GSB", "GSC"),
             "bc": ("GBC", "GSA", "GSD"), "bd": ("GBD", "GSA", "GSC")},
}
PASSIVE = {"pass": ()}


class NportError(ValueError):
    pass


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise NportError(f"no .subckt {cell} in the netlist")
    return tuple(match.group(1).split())


def states_of(cell):
    return STATES.get(cell, PASSIVE)


def circuit(cell, netlist_text, rf=None):
    """The cell between 50 ohm sp ports on its RF pins, gates on DC sources, VSS at ground."""
    ports = subckt_ports(netlist_text, cell)
    rf = rf or RF_PORTS.get(cell)
    if rf is None:
        raise NportError(f"{cell}: no RF ports are known for this cell")
    missing = [port for port in rf if port not in ports]
    if missing:
        raise NportError(f"{cell}: the netlist has no port {', '.join(missing)}")
    gates = [port for port in ports if port not in rf and port not in SUPPLIES]
    nodes = {port: ("0" if port == "VSS" else f"n_{port.lower()}") for port in ports}
    lines = [netlist_text.rstrip(), f"XDUT {' '.join(nodes[port] for port in ports)} {cell}"]
    for number, port in enumerate(rf, 1):
        lines.append(f"Vport{number} {nodes[port]} 0 dc 0 ac 1 portnum {number} z0 50")
    if len(rf) == 1:
        # sp needs two ports, so a one-port cell is measured as a shunt between two on its node
        lines.append(f"Vport2 {nodes[rf[0]]} 0 dc 0 ac 1 portnum 2 z0 50")
    for gate in gates:
        lines.append(f"Vg_{gate.lower()} {nodes[gate]} 0 dc 0")
    if "VDD" in ports:
        lines.append(f"VDD {nodes['VDD']} 0 {{vdd}}")
    return "\n".join(lines) + "\n", gates


def job(cell, netlist_text, corner, name=None, rf=None, levels=None, header=""):
    """Every state of a cell in one process. `levels` maps a suffix of the state names to an off-gate
    voltage; by default every state runs once with its off gates at -0.9 V, unsuffixed."""
    rf = rf or RF_PORTS.get(cell, ())
    text, gates = circuit(cell, netlist_text, rf)
    # a cell without gates has no off level to vary, so it runs once, unsuffixed
    levels = levels if levels and gates else {"": OFF_V}
    states = []
    for suffix, off in levels.items():
        for state, on in states_of(cell).items():
            unknown = set(on) - set(gates)
            if unknown:
                raise NportError(f"{cell}: state {state} drives {', '.join(sorted(unknown))}, "
                                 f"not gate lines of the cell")
            states.append(ngspice.State(state + suffix, {f"vg_{gate.lower()}": corner["vdd"] if gate in on else off
                                                         for gate in gates}))
    count = max(2, len(rf))
    vectors = tuple(f"s_{i}_{j}" for i in range(1, count + 1) for j in range(1, count + 1))
    return ngspice.Job(name=name or cell, corner=corner, circuit=text, states=tuple(states), analysis=BAND,
                       vectors=vectors, points=POINTS, header=header)


def networks(result, cell, count=None):
    """One scikit-rf network for each state of a finished run."""
    count = count or len(RF_PORTS[cell])
    frequency = skrf.Frequency.from_f(result.freq, unit="hz")
    found = {}
    for state, data in result.data.items():
        s = np.zeros((len(result.freq), count, count), complex)
        if count == 1:
            # the shunt admittance from S21 = 2 / (2 + Y Z0), then its reflection on Z0
            y_z0 = 2 / data["s_2_1"] - 2
            s[:, 0, 0] = (1 - y_z0) / (1 + y_z0)
        else:
            for i in range(count):
                for j in range(count):
                    s[:, i, j] = data[f"s_{i + 1}_{j + 1}"]
        found[state] = skrf.Network(frequency=frequency, s=s, z0=50, name=f"{cell}_{state}")
    return found


def touchstone_path(folder, corner, cell, state):
    return os.path.join(folder, corner, f"{cell}_{state}.s{len(RF_PORTS[cell])}p")


def write(network, path):
    """Write a Touchstone file and read it back; a file that does not return the same data fails."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    network.write_touchstone(path[:path.rindex(".")], form="ri")
    back = read(path, network.nports)
    if not np.allclose(back.s, network.s, rtol=1e-6, atol=1e-9) or not np.allclose(back.f, network.f):
        raise NportError(f"{path} does not read back as written")
    return back


def read(path, ports):
    if not os.path.isfile(path):
        raise NportError(f"missing Touchstone file {path}")
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise NportError(f"can't read Touchstone file {path}: {error}") from error
    if network.nports != ports or len(network.f) != POINTS:
        raise NportError(f"{path}: {network.nports} ports and {len(network.f)} points, expected {ports} and {POINTS}")
    if not np.all(np.isfinite(network.s)):
        raise NportError(f"{path}: a value is not finite")
    return network


def _with_isolboxes(cell, text, gds):
    """The netlist plus one kit isolbox for each isolbox that the generator recorded in the cell."""
    from telstep import isolbox, junctions

    path = os.path.join(gds, f"{cell}.isolbox.json")
    try:
        records = isolbox.read(path)
        return junctions.add_isolboxes(text, records)[0] if records else text
    except (isolbox.RecordError, junctions.JunctionError) as error:
        raise NportError(f"{cell}: {error}") from error


def extract(cells, netlists, folder, root="runs/nport", corner_names=cornerfile.NAMES, workers=None, gds=None,
            inductors=None):
    """Every state of every cell at every corner, one ngspice process for each cell and corner.
    Given the folder of the drawn cells, each netlist gets its isolbox junctions back first.
    Inductor cells are read from their own extractions in `inductors`, with the model library."""
    from telstep.inductors import LIBRARY

    corners = cornerfile.load()
    jobs, keys = [], []
    for cell in cells:
        own = cell in INDUCTOR_CELLS
        if own and inductors is None:
            raise NportError(f"{cell}: no folder of the inductor cells' own extractions was given")
        path = os.path.join(inductors if own else netlists, f"{cell}.spice")
        try:
            with open(path) as stream:
                text = stream.read()
        except OSError as error:
            raise NportError(f"can't read the netlist {path}: {error}") from error
        if own:
            text = f".include {LIBRARY}\n{text}"
        if gds is not None:
            text = _with_isolboxes(cell, text, gds)
        for corner_name in corner_names:
            jobs.append(job(cell, text, corners[corner_name]))
            keys.append((cell, corner_name))
    written = {}
    for (cell, corner_name), result in zip(keys, ngspice.run_jobs(jobs, root, workers)):
        for state, network in networks(result, cell).items():
            path = touchstone_path(folder, corner_name, cell, state)
            written[(cell, corner_name, state)] = write(network, path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.nport")
    parser.add_argument("cells", nargs="*", help="default: the switch cells and every bit cell of the design")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/nport")
    parser.add_argument("--junctions", metavar="GDS", help="add the isolbox junctions recorded in this folder")
    parser.add_argument("--inductors", metavar="FOLDER", help="the inductor cells' own extractions; adds those cells")
    args = parser.parse_args(argv)
    from telstep import bitcells, design as designfile
    try:
        cells = args.cells or bitcells.cells(designfile.load(args.design))
        if args.inductors and not args.cells:
            cells = cells + list(INDUCTOR_CELLS)
        written = extract(cells, args.netlists, args.out, gds=args.junctions, inductors=args.inductors)
    except (NportError, ngspice.RunError, designfile.DesignError) as error:
        print(f"nport: {error}", file=sys.stderr)
        return 1
    for (cell, corner, state) in written:
        print(f"wrote {touchstone_path(args.out, corner, cell, state)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
