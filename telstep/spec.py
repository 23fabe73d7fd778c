import math
import sys
import tomllib
from dataclasses import dataclass

PDK = "ihp-sg13g2"
WEIGHTS_DB = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
TOPOLOGY_OF_WEIGHT = {
    0.5: "switched_shunt",
    1.0: "switched_shunt",
    2.0: "steered_tee",
    4.0: "steered_tee",
    8.0: "steered_tee",
    16.0: "steered_tee",
}
TOPOLOGIES = ("switched_shunt", "steered_tee")
FINGER_GRID_NM = 10
FINGER_MIN_NM = 300
LENGTH_GRID_NM = 5
LENGTH_MIN_NM = 130             # sg13_lv_nmos


class SpecError(ValueError):
    def __init__(self, path, key, reason):
        super().__init__(f"{path}: {key}: {reason}")
        self.path = str(path)
        self.key = key
        self.reason = reason


@dataclass(frozen=True)
class Band:
    low_ghz: float
    high_ghz: float
    z0_ohm: float


@dataclass(frozen=True)
class Bit:
    weight_db: float
    topology: str


@dataclass(frozen=True)
class Budget:
    core_area_um2: float


@dataclass(frozen=True)
class Rail:
    vneg_target_v: float
    pump_load_ua: float


@dataclass(frozen=True)
class Pad:
    in_db: float            # 0 leaves the pad out
    out_db: float


@dataclass(frozen=True)
class Switch:
    gate_length_um: float
    series_width_um: float
    series_fingers: int
    shunt_width_um: float
    shunt_fingers: int


@dataclass(frozen=True)
class Spec:
    pdk: str
    band: Band
    bits: tuple         # sorted by weight
    budget: Budget
    rail: Rail
    pad: Pad
    switch: Switch


# FIELDS AND KINDS
TOP_FIELDS = {"pdk": "str", "band": "table", "bit": "tables", "budget": "table", "rail": "table", "pad": "table",
              "switch": "table"}
BAND_FIELDS = {"low_ghz": "float", "high_ghz": "float", "z0_ohm": "float"}
BIT_FIELDS = {"weight_db": "float", "topology": "str"}
BUDGET_FIELDS = {"core_area_um2": "float"}
RAIL_FIELDS = {"vneg_target_v": "float", "pump_load_ua": "float"}
PAD_FIELDS = {"in_db": "float", "out_db": "float"}
PAD_MAX_DB = 1.0
SWITCH_FIELDS = {
    "gate_length_um": "float",
    "series_width_um": "float",
    "series_fingers": "int",
    "shunt_width_um": "float",
    "shunt_fingers": "int",
}


def _typed(path, key, value, kind):
    found = type(value).__name__
    if kind == "float":
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(path, key, f"must be a number, not {found}")
        if not math.isfinite(value):
            raise SpecError(path, key, f"must be finite, not {value}")
        return float(value)
    if kind == "int":
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(path, key, f"must be an integer, not {found}")
        return value
    if kind == "str":
        if not isinstance(value, str):
            raise SpecError(path, key, f"must be a string, not {found}")
        return value
    if kind == "table":
        if not isinstance(value, dict):
            raise SpecError(path, key, f"must be a table, not {found}")
        return value
    if not isinstance(value, list):
        raise SpecError(path, key, f"must be an array of tables, not {found}")
    return value


def _table(path, key, value, fields):
    """Check one table's keys and types, and return its values by name."""
    if not isinstance(value, dict):
        raise SpecError(path, key, f"must be a table, not {type(value).__name__}")
    prefix = f"{key}." if key else ""
    for name in value:
        if name not in fields:
            raise SpecError(path, prefix + name, "unknown key")
    checked = {}
    for name, kind in fields.items():
        if name not in value:
            raise SpecError(path, prefix + name, "missing")
        checked[name] = _typed(path, prefix + name, value[name], kind)
    return checked


def _positive(path, key, value):
    if not value > 0:
        raise SpecError(path, key, f"must be positive, got {value:g}")


def _read(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SpecError(path, "-", f"cannot read ({error.strerror})") from error
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(path, "-", f"bad TOML ({error})") from error


def _band(path, raw):
    band = Band(**_table(path, "band", raw, BAND_FIELDS))
    _positive(path, "band.low_ghz", band.low_ghz)
    _positive(path, "band.high_ghz", band.high_ghz)
    if not band.low_ghz < band.high_ghz:
        raise SpecError(path, "band.low_ghz", f"{band.low_ghz:g} GHz must be below band.high_ghz ({band.high_ghz:g} GHz)")
    _positive(path, "band.z0_ohm", band.z0_ohm)
    return band


def _bits(path, raw):
    bits = []
    for index, entry in enumerate(raw):
        bit = Bit(**_table(path, f"bit[{index}]", entry, BIT_FIELDS))
        if bit.topology not in TOPOLOGIES:
            raise SpecError(path, f"bit[{index}].topology", f"unknown topology '{bit.topology}' (known: {', '.join(TOPOLOGIES)})")
        bits.append(bit)

    # WEIGHT SET
    weights = sorted(bit.weight_db for bit in bits)
    if tuple(weights) != WEIGHTS_DB:
        given = ", ".join(f"{weight:g}" for weight in weights) or "none"
        wanted = ", ".join(f"{weight:g}" for weight in WEIGHTS_DB)
        raise SpecError(path, "bit", f"weights {given} dB do not make 31.5 dB in 0.5 dB steps (need exactly {wanted})")

    # TOPOLOGY PER WEIGHT
    for index, bit in enumerate(bits):
        wanted = TOPOLOGY_OF_WEIGHT[bit.weight_db]
        if bit.topology != wanted:
            raise SpecError(path, f"bit[{index}].topology", f"the {bit.weight_db:g} dB bit must be {wanted}, not {bit.topology}")
    return tuple(sorted(bits, key=lambda bit: bit.weight_db))


def _finger(path, key, width_um, fingers):
    # The kit's nmos PCell draws broken devices off the 10 nm finger grid and below 0.3 um, so both are refused here.
    finger_nm = width_um * 1000.0 / fingers
    steps = finger_nm / FINGER_GRID_NM
    described = f"finger width {width_um:g} / {fingers} = {finger_nm / 1000.0:g} um"
    if abs(steps - round(steps)) > 1e-6:
        raise SpecError(path, key, f"{described} is not a multiple of {FINGER_GRID_NM} nm")
    if round(steps) * FINGER_GRID_NM < FINGER_MIN_NM:
        raise SpecError(path, key, f"{described} is below {FINGER_MIN_NM / 1000.0:g} um")


def _gate_length(path, length_um):
    key = "switch.gate_length_um"
    _positive(path, key, length_um)
    steps = length_um * 1000.0 / LENGTH_GRID_NM
    if abs(steps - round(steps)) > 1e-6:
        raise SpecError(path, key, f"{length_um:g} um is off the {LENGTH_GRID_NM} nm grid")
    if round(steps) * LENGTH_GRID_NM < LENGTH_MIN_NM:
        raise SpecError(path, key, f"{length_um:g} um is below the device's {LENGTH_MIN_NM / 1000.0:g} um")


def _switch(path, raw):
    switch = Switch(**_table(path, "switch", raw, SWITCH_FIELDS))
    _gate_length(path, switch.gate_length_um)
    for side in ("series", "shunt"):
        width = getattr(switch, f"{side}_width_um")
        fingers = getattr(switch, f"{side}_fingers")
        _positive(path, f"switch.{side}_width_um", width)
        if fingers < 1:
            raise SpecError(path, f"switch.{side}_fingers", f"must be at least 1, got {fingers}")
        _finger(path, f"switch.{side}_width_um", width, fingers)
    return switch


def load(path):
    top = _table(path, "", _read(path), TOP_FIELDS)
    if top["pdk"] != PDK:
        raise SpecError(path, "pdk", f"unknown PDK '{top['pdk']}', only {PDK} is supported")

    band = _band(path, top["band"])
    bits = _bits(path, top["bit"])

    budget = Budget(**_table(path, "budget", top["budget"], BUDGET_FIELDS))
    _positive(path, "budget.core_area_um2", budget.core_area_um2)

    rail = Rail(**_table(path, "rail", top["rail"], RAIL_FIELDS))
    if not rail.vneg_target_v < 0:
        raise SpecError(path, "rail.vneg_target_v", f"must be negative, got {rail.vneg_target_v:g}")
    _positive(path, "rail.pump_load_ua", rail.pump_load_ua)

    pad = Pad(**_table(path, "pad", top["pad"], PAD_FIELDS))
    for name in PAD_FIELDS:
        value = getattr(pad, name)
        if not 0 <= value <= PAD_MAX_DB:
            raise SpecError(path, f"pad.{name}", f"must be from 0 to {PAD_MAX_DB:g} dB, got {value:g}")

    switch = _switch(path, top["switch"])
    return Spec(pdk=top["pdk"], band=band, bits=bits, budget=budget, rail=rail, pad=pad, switch=switch)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m telstep.spec FILE", file=sys.stderr)
        return 2
    try:
        load(argv[0])
    except SpecError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"ok {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
