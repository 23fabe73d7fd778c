from dataclasses import replace

import numpy as np
from skrf.circuit import Circuit

from telstep import bitcells, design as designfile, nport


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


def inductor_cells(design):
    """The inductor cells of the chain: at RFIN and RFOUT, and one in each path of every steered bit."""
    cells = ["ind_in", "ind_out"]
    for weight in design.order:
        cells += [f"ind_t{weight:g}_ref", f"ind_t{weight:g}_att"]
    return cells


def _series(networks, cell, node, nodes):
    """Join a two-port cell's A to `node`; its Z is the new node."""
    network = _copy(_pick(networks, cell, "pass"), cell)
    nodes.append(node + [(network, 0)])
    return [(network, 1)], network


def chain(networks, design, attenuating, inductors=False):
    """The chain from RFIN to RFOUT, connected with scikit-rf from per-cell networks of one corner.

    `networks` maps (cell, state) to a network; `attenuating` maps each bit cell to True where the
    bit attenuates. With `inductors`, the inductor cells sit after the 0.5 dB bit, before the 1 dB
    bit and at the head of both paths of every steered bit, except that the last bit's attenuating
    path takes its inductor after its T."""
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
    if inductors:
        node, _ = _series(networks, "ind_in", node, nodes)
    spdt_in = _copy(_pick(networks, "spdt", "p1" if attenuating[tees[0]] else "p0"), "spdt_in")
    nodes.append(node + [(spdt_in, 0)])

    # steered bits, a dpdt between neighbours; the reference path joins the switch ports directly
    ref_end, att_end = (spdt_in, 1), (spdt_in, 2)
    for index, name in enumerate(tees):
        last = index + 1 == len(tees)
        weight = design.order[index]
        if inductors:
            ref_end = _series(networks, f"ind_t{weight:g}_ref", [ref_end], nodes)[0][0]
            if not last:
                att_end = _series(networks, f"ind_t{weight:g}_att", [att_end], nodes)[0][0]
        tee = _copy(_pick(networks, name, "pass"), name)
        nodes.append([att_end, (tee, 0)])
        ref_out, att_out = ref_end, (tee, 1)
        # the last bit's inductor follows its T, as the core draws it
        if inductors and last:
            att_out = _series(networks, f"ind_t{weight:g}_att", [att_out], nodes)[0][0]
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
    if inductors:
        node, _ = _series(networks, "ind_out", node, nodes)
    node.append((_copy(_pick(networks, "shunt_1db", shunt_state[attenuating["shunt_1db"]]), "sh1"), 0))
    if "pad_out" in design.pads:
        pad = _copy(_pick(networks, "pad_out", "pass"), "pad_out")
        nodes += [node + [(pad, 0)], [(pad, 1), (rfout, 0)]]
    else:
        nodes.append(node + [(rfout, 0)])
    return Circuit(nodes).network


def load(folder, corner, design, inductors=False):
    """Every per-cell network of one corner that the chain uses, from the Touchstone files."""
    cells = ["spdt", "dpdt", "shunt_0p5db", "shunt_1db"] + bitcells.names(design)
    if inductors:
        cells += inductor_cells(design)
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
    args = parser.parse_args(argv)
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


if __name__ == "__main__":
    raise SystemExit(main())
