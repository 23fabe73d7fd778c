import argparse
import sys
from dataclasses import dataclass

import numpy as np

from telstep import core, corners as cornerfile, design as designfile, spec as specfile, spirals
from telstep.equations import measured, nodal, switch
from telstep.optimise import loaded

FREQ_HZ = (12e9, 14e9, 16e9)
CODE = 0


class LossError(ValueError):
    pass


ERRORS = (specfile.SpecError, designfile.DesignError, measured.CellDataError, switch.FitError, nodal.NodalError,
          loaded.LoadedError, cornerfile.CornerError, spirals.PlanError, core.CoreError, LossError)


@dataclass(frozen=True)
class Budget:
    """Where the power available at the input goes, each as a share of it per frequency."""
    freq_hz: np.ndarray
    reflected: np.ndarray
    dissipated: dict        # owner -> share, in chain order
    transmitted: np.ndarray


# BUDGET

def budget(network, order, first="RFIN", second="RFOUT", z0_ohm=50.0):
    """The budget of a network whose every element has an owner named in order, driven at first."""
    v = network.voltages(first, second, z0_ohm)
    powers = network.dissipated(v)
    strays = [owner for owner in powers if owner not in order]
    if strays:
        raise LossError(f"elements of {', '.join(map(str, strays))} belong to no instance of the chain")
    silent = [owner for owner in order if owner not in powers]
    if silent:
        raise LossError(f"{', '.join(silent)} stamped no element")

    # 2 V behind z0 makes 1 / (2 z0) available, and the port voltages the wave ratios
    available = 1 / (2 * z0_ohm)
    reflected = np.abs(v[:, network.nodes[first]] - 1) ** 2
    transmitted = np.abs(v[:, network.nodes[second]]) ** 2
    return Budget(network.freq_hz, reflected, {owner: powers[owner] / available for owner in order}, transmitted)


def reaching_db(found):
    """Each owner's loss in dB of the power that reaches it: what RFIN does not reflect, less what the owners
    before it take."""
    left = 1 - found.reflected
    losses = {}
    for owner, share in found.dissipated.items():
        losses[owner] = 10 * np.log10(left / (left - share))
        left = left - share
    return losses


def chain_db(found):
    return -10 * np.log10(found.transmitted)


# TABLE

def _ghz(freq_hz):
    return f"{freq_hz / 1e9:g} GHz"


def table(found):
    """Rows of reflected, every owner, transmitted and the sum, with the share (%) and the loss in dB of
    the power that reaches each, per frequency."""
    header = " | ".join(f"{_ghz(freq)} (%) | {_ghz(freq)} (dB)" for freq in found.freq_hz)
    lines = [f"| instance | {header} |", "|---|" + "---:|" * (2 * len(found.freq_hz))]

    def row(label, share, loss=None):
        cells = [f"{100 * value:.2f} | " + ("" if loss is None else f"{loss[index]:.3f}")
                 for index, value in enumerate(share)]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")

    mismatch = -10 * np.log10(1 - found.reflected)
    row("reflected at RFIN", found.reflected, mismatch)
    losses = reaching_db(found)
    for owner, share in found.dissipated.items():
        row(owner, share, losses[owner])
    row("transmitted to RFOUT", found.transmitted)
    total = found.reflected + found.transmitted + sum(found.dissipated.values())
    row("sum", total, mismatch + sum(losses.values()))
    return "\n".join(lines)


def report(design, chain_model, corners, freq_hz=FREQ_HZ):
    """The budget of code 0 at every corner, one table each."""
    order = [instance.name for instance in core.instances(design)]
    label = "with the isolbox junctions, the leads' inductance and the spirals' coupling" if chain_model.junctions \
        else "without the isolbox junctions, the leads' inductance and the spirals' coupling"
    blocks = [f"Loss budget of code {CODE} on the chain model {label}, {design.path}"]
    for name in cornerfile.NAMES:
        found = budget(loaded.network(design, chain_model, corners[name], CODE, freq_hz), order)
        loss = ", ".join(f"{value:.3f} dB at {_ghz(freq)}" for value, freq in zip(chain_db(found), found.freq_hz))
        blocks.append(f"{name}: chain loss {loss}\n\n{table(found)}")
    blocks.append("Each share is of the power available at RFIN. The dB figure of an instance is its loss of the "
                  "power that reaches it, which is what RFIN does not reflect less what the instances before it "
                  "in chain order take, so the reflected row and the instances add up to the chain loss.")
    return "\n\n".join(blocks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="telstep loss")
    parser.add_argument("spec", nargs="?", default="spec/ku_dsa.toml")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--without-junctions", action="store_true")
    parser.add_argument("--data", default=measured.DATA, help="cell data of the chain model")
    args = parser.parse_args(argv)
    try:
        spec = specfile.load(args.spec)
        design = designfile.load(args.design)
        chain_model = loaded.model(spec, junctions=not args.without_junctions, path=args.data)
        text = report(design, chain_model, cornerfile.load())
    except ERRORS as error:
        print(f"loss: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
