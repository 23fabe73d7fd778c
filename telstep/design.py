import math
import tomllib
from dataclasses import dataclass, field

from telstep import spec as specfile
from telstep.equations import network, switch

SIZING_CORNER = "tt"
CELL_KEYS = {"target_db", "trim_db", "scale"}
TEE_KEYS = CELL_KEYS | {"comp_position", "comp_ff"}
PAD_KEYS = {"target_db", "scale"}
PAD_NAMES = ("pad_in", "pad_out")
POSITIONS = ("bridge", "centre")
TOP_KEYS = {"spec", "z0_ohm", "order", "switch", "cell"}
SWITCH_KEYS = {"series_width_um", "shunt_width_um"}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    topology: str
    target_db: float
    trim_db: float          # added to the target before the equations
    scale: float            # on every resistor of the cell
    comp_position: str = ""     # phase-compensation cmim of a T: bridge (TA to TB) or centre (to VSS)
    comp_ff: float = 0.0        # at the sizing corner


@dataclass(frozen=True)
class Pad:
    name: str
    target_db: float
    scale: float


@dataclass(frozen=True)
class Design:
    path: str
    spec: str
    z0_ohm: float
    order: tuple
    series_width_um: float
    shunt_width_um: float
    cells: dict
    pads: dict = field(default_factory=dict)


def cell_name(weight_db, topology):
    label = f"{weight_db:g}".replace(".", "p")
    return f"tpad_{label}db" if topology == "steered_tee" else f"shunt_{label}db"


# RESISTORS FROM THE EQUATIONS, AT EVERY USE

def resistors(design, name, corner=SIZING_CORNER, fit=switch.DATA):
    """Resistor values of a bit, recomputed from its target, trim and scale and the switch Ron."""
    cell = design.cells[name]
    attenuation = cell.target_db + cell.trim_db
    try:
        if cell.topology == "steered_tee":
            ron = switch.ron_ohm(design.series_width_um, corner, fit)
            r1, r2 = network.tee(attenuation, design.z0_ohm, ron)
            return {"r1_ohm": r1 * cell.scale, "r2_ohm": r2 * cell.scale}
        ron = switch.ron_ohm(design.shunt_width_um, corner, fit)
        return {"r_ohm": network.shunt(attenuation, design.z0_ohm, ron) * cell.scale}
    except (network.NetworkError, switch.FitError) as error:
        raise DesignError(f"{design.path}: cell {name}: {error}") from error


def attenuation_estimate_db(design, name, corner=SIZING_CORNER, fit=switch.DATA):
    """Loss of a bit's attenuating state over its reference state, resistive switches between Z0 ports."""
    cell = design.cells[name]
    values = resistors(design, name, corner, fit)
    z0 = design.z0_ohm
    if cell.topology == "steered_tee":
        ron = switch.ron_ohm(design.series_width_um, corner, fit)
        attenuating = network.tee_s21(values["r1_ohm"] + ron, values["r2_ohm"], z0)
        reference = z0 / (z0 + ron)
        return 20 * math.log10(reference / attenuating)
    branch = values["r_ohm"] + switch.ron_ohm(design.shunt_width_um, corner, fit)
    return 20 * math.log10(1 + z0 / (2 * branch))


# SIZED DESIGN FILE

def _number(path, key, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{path}: {key} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise DesignError(f"{path}: {key} must be positive, got {value!r}")
    return float(value)


def _refuse_values(path, design, name, raw):
    """A resistor value in the file is refused, since the equations give it at every use."""
    for key in sorted(raw):
        if key.endswith("_ohm"):
            try:
                given = resistors(design, name).get(key)
            except DesignError:
                given = None
            found = f"the equations give {given:.6g} ohm" if given is not None else "the equations give no such value"
            raise DesignError(f"{path}: cell {name} carries {key} = {raw[key]!r}, a resistor value; {found}, and "
                              f"the sized design holds only targets and correction factors")


def load(path):
    try:
        with open(path, "rb") as stream:
            raw = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"can't read the sized design {path}: {error}") from error
    unknown = set(raw) - TOP_KEYS
    missing = TOP_KEYS - set(raw)
    if unknown or missing:
        raise DesignError(f"{path}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
    if not isinstance(raw["switch"], dict) or set(raw["switch"]) != SWITCH_KEYS:
        raise DesignError(f"{path}: [switch] must hold exactly {', '.join(sorted(SWITCH_KEYS))}")
    order = raw["order"]
    if not isinstance(order, list) or sorted(_number(path, "order", weight) for weight in order) != [2, 4, 8, 16]:
        raise DesignError(f"{path}: order must list the steered bits 2, 4, 8 and 16 dB once each, got {order!r}")
    if not isinstance(raw["cell"], dict):
        raise DesignError(f"{path}: [cell] must be a table of cells")

    expected = {cell_name(weight, topology): (weight, topology) for weight, topology in specfile.TOPOLOGY_OF_WEIGHT.items()}
    design = Design(path=path, spec=str(raw["spec"]), z0_ohm=_number(path, "z0_ohm", raw["z0_ohm"], True),
                    order=tuple(float(weight) for weight in order),
                    series_width_um=_number(path, "switch.series_width_um", raw["switch"]["series_width_um"], True),
                    shunt_width_um=_number(path, "switch.shunt_width_um", raw["switch"]["shunt_width_um"], True),
                    cells={}, pads={})
    pads = {name: raw["cell"][name] for name in PAD_NAMES if name in raw["cell"]}
    if set(raw["cell"]) - set(pads) != set(expected):
        raise DesignError(f"{path}: cells {sorted(raw['cell'])}, expected {sorted(expected)} and any of "
                          f"{', '.join(PAD_NAMES)}")
    design.pads.update(_pads(path, pads))

    # targets first, so that a refusal can name what the equations give
    for name, (weight, topology) in expected.items():
        entry = raw["cell"][name]
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: cell {name} must be a table")
        compensation = {}
        if topology == "steered_tee":
            position = entry.get("comp_position")
            if position not in POSITIONS:
                raise DesignError(f"{path}: cell {name} comp_position must be one of {', '.join(POSITIONS)}, "
                                  f"got {position!r}")
            compensation = {"comp_position": position,
                            "comp_ff": _number(path, f"cell {name} comp_ff", entry.get("comp_ff"), True)}
        design.cells[name] = Cell(name, topology,
                                  _number(path, f"cell {name} target_db", entry.get("target_db"), True),
                                  _number(path, f"cell {name} trim_db", entry.get("trim_db")),
                                  _number(path, f"cell {name} scale", entry.get("scale"), True),
                                  **compensation)
        if design.cells[name].target_db != weight:
            raise DesignError(f"{path}: cell {name} targets {entry['target_db']} dB, its weight is {weight:g} dB")
    for name in expected:
        entry = raw["cell"][name]
        _refuse_values(path, design, name, entry)
        unknown = set(entry) - (TEE_KEYS if design.cells[name].topology == "steered_tee" else CELL_KEYS)
        if unknown:
            raise DesignError(f"{path}: cell {name}: unknown keys {', '.join(sorted(unknown))}")
    return design


def _pads(path, raw):
    pads = {}
    for name, entry in raw.items():
        if not isinstance(entry, dict) or set(entry) != PAD_KEYS:
            raise DesignError(f"{path}: cell {name} must hold exactly {', '.join(sorted(PAD_KEYS))}")
        target = _number(path, f"cell {name} target_db", entry["target_db"], True)
        if target > specfile.PAD_MAX_DB:
            raise DesignError(f"{path}: cell {name} targets {target:g} dB, over the {specfile.PAD_MAX_DB:g} dB "
                              f"of an end pad")
        pads[name] = Pad(name, target, _number(path, f"cell {name} scale", entry["scale"], True))
    return pads
