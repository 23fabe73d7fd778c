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


def chain(networks, design, attenuating):
    """The chain from RFIN to RFOUT, connected with scikit-rf from per-cell networks of one corner.

    `networks` maps (cell, state) to a network; `attenuating` maps each bit cell to True where the
    bit attenuates."""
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


def load(folder, corner, design):
    """Every per-cell network of one corner that the chain uses, from the Touchstone files."""
    cells = ["spdt", "dpdt", "shunt_0p5db", "shunt_1db"] + bitcells.names(design)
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


def main(argv=None):
    import argparse
    import sys

    from telstep import corners as cornerfile

    parser = argparse.ArgumentParser(prog="python3 -m telstep.cascade")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--touchstone", default="build/nport")
    args = parser.parse_args(argv)
    try:
        design = designfile.load(args.design)
        # the same cells without the end pads, to show what the pads buy
        variants = [("as sized", design)] + ([("no end pads", replace(design, pads={}))] if design.pads else [])
        print(f"code 0 from the S-parameters in {args.touchstone}")
        print("| corner | chain | code 0 loss at 16 GHz (dB) | input return loss (dB) | output return loss (dB) |")
        print("|---|---|---|---|---|")
        for corner in cornerfile.NAMES:
            networks = load(args.touchstone, corner, design)
            for label, variant in variants:
                network = chain(networks, variant, reference(variant))
                rl_in, rl_out = return_loss_db(network, RL_FREQUENCY_HZ)
                loss = loss_db(network, RL_FREQUENCY_HZ)
                print(f"| {corner} | {label} | {loss:.3f} | {rl_in:.3f} | {rl_out:.3f} |")
    except (designfile.DesignError, nport.NportError, CascadeError) as error:
        print(f"cascade: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
