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
BUS_GRID_NM = 10
BUS_WIDTH_MIN_NM = 800          # the composites' RF lines, which land on the buses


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
    bus_width_um: float     # A and Z buses of both switch cells
    pwell_block_um: float   # PWell:block ring around each isolbox, 0 for none
    compact_isolbox: bool   # buses reach into the ring, Z bus over the gate bar


@dataclass(frozen=True)
class Pair:
    ref_ph: float
    att_ph: float


@dataclass(frozen=True)
class Inductors:
    width_um: float         # trace width of every spiral
    spacing_um: float       # between the outer turns of neighbours in a row
    phase_share: float      # of the RMS phase row, for the drift of the bits' path differences
    rfin_ph: float
    rfout_ph: float
    bits: dict              # steered bit weight -> Pair


@dataclass(frozen=True)
class Spec:
    pdk: str
    band: Band
    bits: tuple         # sorted by weight
    budget: Budget
    rail: Rail
    pad: Pad
    switch: Switch
    inductor: Inductors


# FIELDS AND KINDS
TOP_FIELDS = {"pdk": "str", "band": "table", "bit": "tables", "budget": "table", "rail": "table", "pad": "table",
              "switch": "table", "inductor": "table"}
BAND_FIELDS = {"low_ghz": "float", "high_ghz": "float", "z0_ohm": "float"}
BIT_FIELDS = {"weight_db": "float", "topology": "str"}
BUDGET_FIELDS = {"core_area_um2": "float"}
RAIL_FIELDS = {"vneg_target_v": "float", "pump_load_ua": "float"}
PAD_FIELDS = {"in_db": "float", "out_db": "float"}
PAD_MAX_DB = 1.0
INDUCTOR_FIELDS = {"width_um": "float", "spacing_um": "float", "phase_share": "float", "rfin_ph": "float",
                   "rfout_ph": "float",
                   "t2_ph": "path", "t4_ph": "path", "t8_ph": "path", "t16_ph": "path"}
PATH_FIELDS = {"ref": "float", "att": "float"}
INDUCTOR_WIDTH_MIN_UM = 2.0         # the PCells' smallest w, drawn on a 0.02 um grid
INDUCTOR_WIDTH_GRID_UM = 0.02
INDUCTOR_MAX_PH = 1000.0
INDUCTOR_SPACING_MIN_UM = 2.0       # TopMetal2 spacing (TM2.b) between neighbours' outer turns
SWITCH_FIELDS = {
    "gate_length_um": "float",
    "series_width_um": "float",
    "series_fingers": "int",
    "shunt_width_um": "float",
    "shunt_fingers": "int",
    "bus_width_um": "float",
    "pwell_block_um": "float",
    "compact_isolbox": "bool",
}
# the generator draws the ring out to the cell edge, so that abutted neighbours' rings merge
PWELL_BLOCK_UM = 1.2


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
    if kind == "bool":
        if not isinstance(value, bool):
            raise SpecError(path, key, f"must be true or false, not {found}")
        return value
    if kind == "str":
        if not isinstance(value, str):
            raise SpecError(path, key, f"must be a string, not {found}")
        return value
    if kind == "path":
        if isinstance(value, dict):
            return value
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(path, key, f"must be a number or a table of ref and att, not {found}")
        return float(value)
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


def _bus(path, key, value_um, minimum_nm):
    steps = value_um * 1000.0 / BUS_GRID_NM
    if abs(steps - round(steps)) > 1e-6:
        raise SpecError(path, key, f"{value_um:g} um is off the {BUS_GRID_NM} nm grid")
    if round(steps) * BUS_GRID_NM < minimum_nm:
        raise SpecError(path, key, f"{value_um:g} um is below {minimum_nm / 1000.0:g} um")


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
    _bus(path, "switch.bus_width_um", switch.bus_width_um, BUS_WIDTH_MIN_NM)
    if switch.pwell_block_um not in (0.0, PWELL_BLOCK_UM):
        raise SpecError(path, "switch.pwell_block_um", f"must be 0 or {PWELL_BLOCK_UM:g}, got {switch.pwell_block_um:g}")
    return switch


def _inductor(path, raw, bits):
    fields = _table(path, "inductor", raw, INDUCTOR_FIELDS)
    for name, least in (("width_um", INDUCTOR_WIDTH_MIN_UM), ("spacing_um", INDUCTOR_SPACING_MIN_UM)):
        steps = fields[name] / INDUCTOR_WIDTH_GRID_UM
        if fields[name] < least or abs(steps - round(steps)) > 1e-6:
            raise SpecError(path, f"inductor.{name}", f"{fields[name]:g} um must be at least {least:g} um on a "
                                                      f"{INDUCTOR_WIDTH_GRID_UM:g} um grid")
    width = fields["width_um"]
    if not 0 < fields["phase_share"] <= 1:
        raise SpecError(path, "inductor.phase_share", f"must be above 0 and at most 1, got {fields['phase_share']:g}")

    def value(key, number):
        if not 0 < number <= INDUCTOR_MAX_PH:
            raise SpecError(path, key, f"must be above 0 and at most {INDUCTOR_MAX_PH:g} pH, got {number:g}")
        return number

    for name in ("rfin_ph", "rfout_ph"):
        value(f"inductor.{name}", fields[name])

    # one value takes both paths of a bit; {ref, att} sets them apart
    paths = {}
    for bit in bits:
        if bit.topology != "steered_tee":
            continue
        name = f"t{bit.weight_db:g}_ph"
        given = fields[name]
        if isinstance(given, dict):
            both = _table(path, f"inductor.{name}", given, PATH_FIELDS)
            paths[bit.weight_db] = Pair(value(f"inductor.{name}.ref", both["ref"]),
                                        value(f"inductor.{name}.att", both["att"]))
        else:
            paths[bit.weight_db] = Pair(value(f"inductor.{name}", given), given)
    return Inductors(width_um=width, spacing_um=fields["spacing_um"], phase_share=fields["phase_share"],
                     rfin_ph=fields["rfin_ph"], rfout_ph=fields["rfout_ph"], bits=paths)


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
    inductor = _inductor(path, top["inductor"], bits)
    return Spec(pdk=top["pdk"], band=band, bits=bits, budget=budget, rail=rail, pad=pad, switch=switch,
                inductor=inductor)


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
