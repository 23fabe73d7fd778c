import math
from dataclasses import dataclass

from telstep import design as designfile
from telstep.devices import SWITCH_CELLS
from telstep.corners import load as load_corners
from telstep.equations import capacitor, network, resistor

WIDTH_GRID_UM = 0.5
PAD_CELLS = designfile.PAD_NAMES
POSITIONS = designfile.POSITIONS

PORTS = {
    "tee": ("TA", "TB", "VSS"),
    "shunt": ("A", "G", "VDD", "VSS"),
    "pad": ("A", "Z", "VSS"),
}


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    """One device of a bit cell, in the order of the cell's netlist."""
    name: str
    kind: str               # rppd, rsil, cap_cmim or sw_shunt
    nodes: tuple
    w_um: float = 0.0
    l_um: float = 0.0
    ohm: float = 0.0        # value at the sizing corner, for reports only
    ff: float = 0.0


def _corner(name):
    corners = load_corners()
    if name not in corners:
        raise CellError(f"no corner {name} in the limits")
    return corners[name]


def width_um(kind, r_ohm, corner):
    """Narrowest width on the 0.5 um grid whose length stays at or above the PCell minimum.

    Heads and body both fall as 1/w, so the shortest resistor is also the smallest in area and in
    capacitance to the substrate."""
    device = resistor.KINDS[kind]
    at_min_length = resistor.resistance_ohm(kind, 1.0, device.min_l_um, corner)
    # R(w) is close to R(1 um) / w; step up from the estimate until the length is legal
    w = max(device.min_w_um, math.floor(at_min_length / r_ohm / WIDTH_GRID_UM) * WIDTH_GRID_UM)
    for _ in range(400):
        try:
            if resistor.length_um(kind, r_ohm, w, corner) >= device.min_l_um:
                return w
        except ValueError:
            pass
        w = round(w + WIDTH_GRID_UM, 3)
    raise CellError(f"{kind}: no width up to {w} um gives {r_ohm:.4g} ohm")


def _resistor(name, kind, nodes, r_ohm, corner):
    w = width_um(kind, r_ohm, corner)
    return Part(name, kind, nodes, w, resistor.length_um(kind, r_ohm, w, corner), ohm=r_ohm)


def kind_of(name):
    if name in PAD_CELLS:
        return "pad"
    if name.startswith("tpad_"):
        return "tee"
    if name.startswith("shunt_"):
        return "shunt"
    raise CellError(f"{name} is not a bit cell")


def ports(name):
    return PORTS[kind_of(name)]


def parts(design, name, corner_name=designfile.SIZING_CORNER):
    """Every device of a bit cell, with resistor geometry recomputed from the equations."""
    corner = _corner(corner_name)
    kind = kind_of(name)
    if kind == "pad":
        pad = design.pads.get(name)
        if pad is None:
            raise CellError(f"{design.path}: no pad {name} in the sized design")
        r1, r2 = network.tee_ideal(pad.target_db, design.z0_ohm)
        return (_resistor("R1A", "rsil", ("A", "mid", "VSS"), r1 * pad.scale, corner),
                _resistor("R1B", "rsil", ("mid", "Z", "VSS"), r1 * pad.scale, corner),
                _resistor("R2", "rppd", ("mid", "VSS", "VSS"), r2 * pad.scale, corner))

    values = designfile.resistors(design, name, corner_name)
    if kind == "shunt":
        return (_resistor("R1", "rppd", ("A", "tap", "VSS"), values["r_ohm"], corner),
                Part("S1", "sw_shunt", ("tap", "G", "VDD", "VSS")))

    cell = design.cells[name]
    found = [_resistor("R1A", "rppd", ("TA", "mid", "VSS"), values["r1_ohm"], corner),
             _resistor("R1B", "rppd", ("mid", "TB", "VSS"), values["r1_ohm"], corner),
             _resistor("R2", "rppd", ("mid", "VSS", "VSS"), values["r2_ohm"], corner)]
    if cell.comp_position not in POSITIONS:
        raise CellError(f"{design.path}: cell {name} has comp_position {cell.comp_position!r}, "
                        f"not one of {', '.join(POSITIONS)}")
    side = capacitor.side_um(cell.comp_ff, corner)
    nodes = ("TA", "TB") if cell.comp_position == "bridge" else ("mid", "VSS")
    found.append(Part("C1", "cap_cmim", nodes, side, side, ff=capacitor.capacitance_ff(side, side, corner)))
    return tuple(found)


def names(design):
    """Every bit cell of the sized design, pads that are left out excepted."""
    return [name for name in design.cells] + [name for name in PAD_CELLS if name in design.pads]


def cells(design):
    """The switch cells and every bit cell: what is drawn, extracted and measured."""
    return list(SWITCH_CELLS) + names(design)


def main(argv=None):
    import sys

    args = sys.argv[1:] if argv is None else argv
    path = args[0] if args else "design/ku_dsa.sized.toml"
    try:
        print(" ".join(names(designfile.load(path))))
    except designfile.DesignError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
