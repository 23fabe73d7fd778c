from dataclasses import replace

import os

import numpy as np
from skrf.circuit import Circuit

from telstep import bitcells, core, decode, design as designfile, measure, ngspice, nport
from telstep.devices import INDUCTOR_CELLS, RF_PORTS


RL_FREQUENCY_HZ = 16e9


class CascadeError(ValueError):
    pass


def reference(design):
    """Code 0: every steered bit on its reference path and every shunt bit off."""
    return {name: False for name in design.cells}


def _copy(network, name):
    copy = network.copy()
    copy.name = name
    return copy


def _pick(networks, cell, state):
    try:
        return networks[(cell, state)]
    except KeyError:
        raise CascadeError(f"no S-parameters of {cell} in state {state}") from None


def chain(networks, design, attenuating, inductors=False):
    """The chain from RFIN to RFOUT, connected with scikit-rf from per-cell networks of one corner.

    `networks` maps (cell, state) to a network; `attenuating` maps each bit cell to True where the
    bit attenuates. With `inductors`, the chain is dsa_core itself, joined along its port map."""
    if inductors:
        code = sum(1 << decode.WEIGHTS.index(cell.target_db) for name, cell in design.cells.items()
                   if attenuating[name])
        return core_network(networks, design, decode.line_levels(design, code))
    tees = [designfile.cell_name(weight, "steered_tee") for weight in design.order]
    frequency = next(iter(networks.values())).frequency
    rfin = Circuit.Port(frequency, "RFIN", z0=50)
    rfout = Circuit.Port(frequency, "RFOUT", z0=50)
    shunt_state = {True: "on", False: "off"}
    nodes = []

    # input end: pad, 0.5 dB shunt bit, spdt_in
    node = [(rfin, 0)]
    if "pad_in" in design.pads:
        pad = _copy(_pick(networks, "pad_in", "pass"), "pad_in")
        nodes.append(node + [(pad, 0)])
        node = [(pad, 1)]
    node.append((_copy(_pick(networks, "shunt_0p5db", shunt_state[attenuating["shunt_0p5db"]]), "sh0p5"), 0))
    spdt_in = _copy(_pick(networks, "spdt", "p1" if attenuating[tees[0]] else "p0"), "spdt_in")
    nodes.append(node + [(spdt_in, 0)])

    # steered bits, a dpdt between neighbours; the reference path joins the switch ports directly
    ref_end, att_end = (spdt_in, 1), (spdt_in, 2)
    for index, name in enumerate(tees):
        tee = _copy(_pick(networks, name, "pass"), name)
        nodes.append([att_end, (tee, 0)])
        ref_out, att_out = ref_end, (tee, 1)
        if index + 1 < len(tees):
            state = ("b" if attenuating[name] else "a") + ("d" if attenuating[tees[index + 1]] else "c")
            switch = _copy(_pick(networks, "dpdt", state), f"dpdt_{index}")
            nodes += [[ref_out, (switch, 0)], [att_out, (switch, 1)]]
            ref_end, att_end = (switch, 2), (switch, 3)
        else:
            switch = _copy(_pick(networks, "spdt", "p1" if attenuating[name] else "p0"), "spdt_out")
            nodes += [[ref_out, (switch, 1)], [att_out, (switch, 2)]]
            node = [(switch, 0)]

    # output end: 1 dB shunt bit, pad
    node.append((_copy(_pick(networks, "shunt_1db", shunt_state[attenuating["shunt_1db"]]), "sh1"), 0))
    if "pad_out" in design.pads:
        pad = _copy(_pick(networks, "pad_out", "pass"), "pad_out")
        nodes += [node + [(pad, 0)], [(pad, 1), (rfout, 0)]]
    else:
        nodes.append(node + [(rfout, 0)])
    return Circuit(nodes).network


# THE CORE ALONG ITS PORT MAP

def instance_state(instance, levels):
    """The state of one leaf from the levels of the gate lines on its ports."""
    gates = [port for port, net in instance.pins.items() if net in levels]
    states = nport.states_of(instance.cell)
    if not gates:
        return next(iter(states))
    on = {port for port in gates if levels[instance.pins[port]]}
    found = [state for state, ports in states.items() if set(ports) == on]
    if len(found) != 1:
        raise CascadeError(f"{instance.name}: lines on at {', '.join(sorted(on)) or 'none'} give no state of "
                           f"{instance.cell}")
    return found[0]


def connect(instances, networks, rf_ports=("RFIN", "RFOUT")):
    """Two-port from the first RF port to the second, scikit-rf joining every net that the instances share.

    `networks` maps an instance name to its network, whose ports follow the RF ports of its cell."""
    frequency = next(iter(networks.values())).frequency
    nets = {}
    for instance in instances:
        network = _copy(networks[instance.name], instance.name)
        for index, port in enumerate(RF_PORTS[instance.cell]):
            nets.setdefault(instance.pins[port], []).append((network, index))
    missing = [port for port in rf_ports if port not in nets]
    if missing:
        raise CascadeError(f"no instance sits on {', '.join(missing)}")
    for port in rf_ports:
        nets[port].insert(0, (Circuit.Port(frequency, port, z0=50), 0))
    open_nets = [net for net, members in nets.items() if len(members) < 2]
    if open_nets:
        raise CascadeError(f"nets with one port only: {', '.join(sorted(open_nets))}")
    ordered = [nets[port] for port in rf_ports] + [members for net, members in nets.items() if net not in rf_ports]
    return Circuit(ordered).network


def core_network(networks, design, levels, suffix=""):
    """dsa_core in one state: every leaf in the state that the gate levels give, from per-cell networks
    keyed (cell, state + suffix), the suffix naming the off-gate level."""
    instances = core.instances(design)
    picked = {}
    for instance in instances:
        state = instance_state(instance, levels)
        key = (instance.cell, state if nport.states_of(instance.cell) is nport.PASSIVE else state + suffix)
        picked[instance.name] = _pick(networks, *key)
    return connect(instances, picked)


def errors(cascaded, simulated):
    """Largest magnitude error in dB and phase error in degrees of S21, over every array element."""
    cascaded, simulated = np.asarray(cascaded), np.asarray(simulated)
    if cascaded.shape != simulated.shape:
        raise CascadeError(f"cascade {cascaded.shape} and chain {simulated.shape} differ in shape")
    if not (np.all(np.isfinite(cascaded)) and np.all(np.isfinite(simulated))):
        raise CascadeError("an S21 is not finite")
    if np.any(cascaded == 0) or np.any(simulated == 0):
        raise CascadeError("an S21 is zero, so its magnitude error has no value in dB")
    magnitude = np.abs(20 * np.log10(np.abs(cascaded)) - 20 * np.log10(np.abs(simulated)))
    phase = np.abs(np.degrees(np.angle(cascaded / simulated)))
    return float(np.max(magnitude)), float(np.max(phase))


# THE CASCADE BENCH: EVERY LEAF IN EVERY STATE, THEN THE WHOLE CORE

LEVELS = {"": "mid", "_deep": "deep"}      # state suffix -> off level of the sp64 deck
DECODE = "design/ku_dsa.decode.tsv"
CHAIN_DECK = "benches/sp64.sp"


def cell_touchstones(netlist_text, header_text, corner, design, folder, workers=2):
    """Touchstone files of every leaf of the core in every state, at -0.9 V and at -vdd, from one ngspice
    process per cell on the given models and netlist."""
    levels = {"": nport.OFF_V, "_deep": -float(corner["vdd"])}
    cells = core.leaf_cells(design)
    jobs = [nport.job(cell, netlist_text, corner, levels=levels, header=header_text) for cell in cells]
    written = []
    for cell, result in zip(cells, ngspice.run_jobs(jobs, os.path.join(folder, "runs"), workers)):
        for state, network in nport.networks(result, cell).items():
            path = nport.touchstone_path(os.path.join(folder, "touchstone"), corner["name"], cell, state)
            nport.write(network, path)
            written.append(path)
    return written


def load_core(folder, corner_name, design):
    """Every leaf network of the core that the bench wrote, keyed (cell, state + level suffix)."""
    found = {}
    for cell in core.leaf_cells(design):
        states = nport.states_of(cell)
        names = list(states) if states is nport.PASSIVE else [state + suffix for suffix in LEVELS for state in states]
        for state in names:
            path = nport.touchstone_path(os.path.join(folder, "touchstone"), corner_name, cell, state)
            found[(cell, state)] = nport.read(path, len(RF_PORTS[cell]))
    return found


def chain_run(netlist_text, header_text, folder, deck=CHAIN_DECK):
    """The sp64 deck on the whole core: the band and S11, S21, S22 of every code at both levels."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as stream:
        stream.write(netlist_text)
    ngspice.run(folder, header_text.rstrip() + "\n.include cells.spice\n" + ngspice.bench_body(deck))
    return measure.read_sp64_run(folder, "sp64")


def compare(networks, design, table, freq, raw):
    """Worst S21 errors of the cascade against the whole core, over codes, frequencies and both levels."""
    if tuple(table.order) != tuple(design.order):
        raise CascadeError(f"{table.path} decodes the order {table.order}, the design has {design.order}")
    worst = (0.0, 0.0)
    for suffix, level in LEVELS.items():
        cascaded = []
        for code, levels in enumerate(table.levels):
            network = core_network(networks, design, levels, suffix)
            if not np.allclose(network.f, freq, rtol=1e-8, atol=0):
                raise CascadeError("the cells' Touchstone files and the chain run are on different frequency grids")
            cascaded.append(network.s[:, 1, 0])
        found = errors(np.array(cascaded), raw[level]["s_2_1"])
        worst = (max(worst[0], found[0]), max(worst[1], found[1]))
    return worst


def bench(netlist_path, header_path, corner, folder, design_path="design/ku_dsa.sized.toml", decode_path=DECODE):
    design = designfile.load(design_path)
    table = decode.read(decode_path)
    with open(netlist_path) as stream:
        netlist_text = stream.read()
    with open(header_path) as stream:
        header_text = stream.read()
    cell_touchstones(netlist_text, header_text, corner, design, folder)
    networks = load_core(folder, corner["name"], design)
    freq, raw = chain_run(netlist_text, header_text, os.path.join(folder, "chain"))
    return compare(networks, design, table, freq, raw)


def load(folder, corner, design, inductors=False):
    """Every per-cell network of one corner that the chain uses, from the Touchstone files."""
    cells = ["spdt", "dpdt", "shunt_0p5db", "shunt_1db"] + bitcells.names(design)
    if inductors:
        cells += list(INDUCTOR_CELLS)
    found = {}
    for cell in dict.fromkeys(cells):
        for state in nport.states_of(cell):
            path = nport.touchstone_path(folder, corner, cell, state)
            found[(cell, state)] = nport.read(path, len(nport.RF_PORTS[cell]))
    return found


def _point(network, frequency_hz):
    index = np.flatnonzero(np.isclose(network.f, frequency_hz))
    if len(index) != 1:
        raise CascadeError(f"{frequency_hz / 1e9:g} GHz is not a point of the sweep")
    return network.s[index[0]]


def return_loss_db(network, frequency_hz):
    """Input and output return loss at one frequency of the sweep."""
    s = _point(network, frequency_hz)
    return -20 * np.log10(abs(s[0, 0])), -20 * np.log10(abs(s[1, 1]))


def loss_db(network, frequency_hz):
    return -20 * np.log10(abs(_point(network, frequency_hz)[1, 0]))


def band_worst(network):
    """The largest loss and the smallest input and output return loss over the sweep."""
    s = network.s
    return (float(np.max(-20 * np.log10(abs(s[:, 1, 0])))), float(np.min(-20 * np.log10(abs(s[:, 0, 0])))),
            float(np.min(-20 * np.log10(abs(s[:, 1, 1])))))


def main(argv=None):
    import argparse
    import sys

    from telstep import corners as cornerfile

    parser = argparse.ArgumentParser(prog="python3 -m telstep.cascade")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--touchstone", default="build/nport")
    parser.add_argument("--inductors", action="store_true", help="add the chain with its inductor cells")
    parser.add_argument("--bench", action="store_true",
                        help="the cascade bench: the core's cells cascaded against the whole core, on signoff's "
                             "models and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) or the ones given")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if args.bench:
        return _bench_main(args)
    try:
        design = designfile.load(args.design)
        # the same cells without the end pads, to show what the pads buy
        variants = [("as sized", design, False)]
        if design.pads:
            variants.append(("no end pads", replace(design, pads={}), False))
        if args.inductors:
            variants.append(("with inductors", design, True))
            if design.pads:
                variants.append(("inductors, no end pads", replace(design, pads={}), True))
        print(f"code 0 from the S-parameters in {args.touchstone}")
        print("| corner | chain | loss at 16 GHz (dB) | input / output return loss at 16 GHz (dB) "
              "| largest loss, 12 to 16 GHz (dB) | least input / output return loss, 12 to 16 GHz (dB) |")
        print("|---|---|---|---|---|---|")
        for corner in cornerfile.NAMES:
            networks = load(args.touchstone, corner, design, inductors=args.inductors)
            for label, variant, with_inductors in variants:
                network = chain(networks, variant, reference(variant), inductors=with_inductors)
                rl_in, rl_out = return_loss_db(network, RL_FREQUENCY_HZ)
                loss = loss_db(network, RL_FREQUENCY_HZ)
                worst_loss, worst_in, worst_out = band_worst(network)
                print(f"| {corner} | {label} | {loss:.3f} | {rl_in:.3f} / {rl_out:.3f} | {worst_loss:.3f} "
                      f"| {worst_in:.3f} / {worst_out:.3f} |")
    except (designfile.DesignError, nport.NportError, CascadeError) as error:
        print(f"cascade: {error}", file=sys.stderr)
        return 1
    return 0


def _bench_main(args):
    import sys

    from telstep.metrics import MeasureError

    given = {"netlist": args.netlist, "header": args.header, "corner": args.corner, "vdd": args.vdd, "dir": args.dir}
    missing = [name for name, value in given.items() if not value]
    if missing:
        print(f"cascade: no {', '.join(missing)} (options or $SIGNOFF_ variables)", file=sys.stderr)
        return 2
    try:
        corner = {"name": args.corner, "vdd": float(args.vdd)}
        worst_db, worst_deg = bench(args.netlist, args.header, corner, args.dir, args.design)
    except (CascadeError, nport.NportError, ngspice.RunError, MeasureError, designfile.DesignError,
            decode.DecodeError, OSError, ValueError) as error:
        print(f"cascade: {error}", file=sys.stderr)
        return 1
    print(f"max_err_db = {worst_db:.6g}")
    print(f"max_err_deg = {worst_deg:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
