import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from telstep import spec
from telstep.spec import Bit, SpecError

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "spec" / "ku_dsa.toml"
CASES = ROOT / "tests" / "cases" / "spec"

BASE = """\
pdk = "ihp-sg13g2"

[band]
low_ghz = 12.0
high_ghz = 16.0
z0_ohm = 50.0

[[bit]]
weight_db = 0.5
topology = "switched_shunt"

[[bit]]
weight_db = 1.0
topology = "switched_shunt"

[[bit]]
weight_db = 2.0
topology = "steered_tee"

[[bit]]
weight_db = 4.0
topology = "steered_tee"

[[bit]]
weight_db = 8.0
topology = "steered_tee"

[[bit]]
weight_db = 16.0
topology = "steered_tee"

[budget]
core_area_um2 = 150000.0

[rail]
vneg_target_v = -1.0
pump_load_ua = 1.0

[pad]
in_db = 0.5
out_db = 0.5

[switch]
gate_length_um = 0.13
series_width_um = 64.0
series_fingers = 16
shunt_width_um = 16.0
shunt_fingers = 4
bus_width_um = 1.2
pwell_block_um = 0.0
compact_isolbox = false

[inductor]
width_um = 3.0
spacing_um = 12.0
phase_share = 0.2
rfin_ph = 150.0
rfout_ph = 120.0
t2_ph = 150.0
t4_ph = 160.0
t8_ph = 170.0
t16_ph = { ref = 180.0, att = 190.0 }
"""

BIT_8 = 'weight_db = 8.0\ntopology = "steered_tee"\n'
BIT_16_BLOCK = '\n[[bit]]\nweight_db = 16.0\ntopology = "steered_tee"\n'


# HELPERS
def edited(*pairs):
    """BASE with each (old, new) applied, where old must occur exactly once."""
    text = BASE
    for old, new in pairs:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def write(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def passes(tmp_path, *pairs):
    return spec.load(write(tmp_path, edited(*pairs)))


def fails(tmp_path, key, reason, *pairs, text=None):
    path = write(tmp_path, edited(*pairs) if text is None else text)
    with pytest.raises(SpecError) as caught:
        spec.load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: {key}: "), message
    assert reason in message, message
    return message


# GOOD SPEC
def test_default_spec_values():
    loaded = spec.load(DEFAULT)
    assert loaded.pdk == "ihp-sg13g2"
    assert (loaded.band.low_ghz, loaded.band.high_ghz, loaded.band.z0_ohm) == (12.0, 16.0, 50.0)
    assert loaded.bits == (
        Bit(0.5, "switched_shunt"),
        Bit(1.0, "switched_shunt"),
        Bit(2.0, "steered_tee"),
        Bit(4.0, "steered_tee"),
        Bit(8.0, "steered_tee"),
        Bit(16.0, "steered_tee"),
    )
    assert loaded.budget.core_area_um2 == 150000.0
    assert (loaded.rail.vneg_target_v, loaded.rail.pump_load_ua) == (-1.0, 1.0)
    switch = loaded.switch
    assert switch.gate_length_um == 0.13
    assert (switch.series_width_um, switch.series_fingers) == (64.0, 16)
    assert (switch.shunt_width_um, switch.shunt_fingers) == (16.0, 4)
    assert switch.bus_width_um == 1.6


def test_spec_is_frozen():
    loaded = spec.load(DEFAULT)
    with pytest.raises(AttributeError):
        loaded.band.z0_ohm = 75.0


def test_bits_come_back_sorted_by_weight(tmp_path):
    text = edited((BIT_16_BLOCK, "")).replace("[[bit]]\nweight_db = 0.5", "[[bit]]\nweight_db = 16.0\ntopology = \"steered_tee\"\n\n[[bit]]\nweight_db = 0.5", 1)
    loaded = spec.load(write(tmp_path, text))
    assert [bit.weight_db for bit in loaded.bits] == [0.5, 1.0, 2.0, 4.0, 8.0, 16.0]


def test_spec_error_is_value_error():
    assert issubclass(SpecError, ValueError)


# UNKNOWN KEY
@pytest.mark.parametrize("old, new, key", [
    ('pdk = "ihp-sg13g2"\n', 'pdk = "ihp-sg13g2"\ncolour = "red"\n', "colour"),
    ("[band]\n", "[band]\nmid_ghz = 14.0\n", "band.mid_ghz"),
    ("weight_db = 2.0\n", "weight_db = 2.0\nphase_deg = 0.0\n", "bit[2].phase_deg"),
    ("[budget]\n", "[budget]\ntotal_area_um2 = 1.0\n", "budget.total_area_um2"),
    ("[rail]\n", "[rail]\nvdd_v = 1.2\n", "rail.vdd_v"),
    ("[switch]\n", "[switch]\nseries_length_um = 0.13\n", "switch.series_length_um"),
    ("[budget]\n", "[extra]\nvalue = 1\n\n[budget]\n", "extra"),
])
def test_unknown_key(tmp_path, old, new, key):
    fails(tmp_path, key, "unknown key", (old, new))


# MISSING KEY
@pytest.mark.parametrize("line, key", [
    ('pdk = "ihp-sg13g2"\n', "pdk"),
    ("low_ghz = 12.0\n", "band.low_ghz"),
    ("high_ghz = 16.0\n", "band.high_ghz"),
    ("z0_ohm = 50.0\n", "band.z0_ohm"),
    ('weight_db = 2.0\ntopology = "steered_tee"\n', "bit[2].topology"),
    ("core_area_um2 = 150000.0\n", "budget.core_area_um2"),
    ("vneg_target_v = -1.0\n", "rail.vneg_target_v"),
    ("pump_load_ua = 1.0\n", "rail.pump_load_ua"),
    ("gate_length_um = 0.13\n", "switch.gate_length_um"),
    ("series_width_um = 64.0\n", "switch.series_width_um"),
    ("series_fingers = 16\n", "switch.series_fingers"),
    ("shunt_width_um = 16.0\n", "switch.shunt_width_um"),
    ("shunt_fingers = 4\n", "switch.shunt_fingers"),
    ("bus_width_um = 1.2\n", "switch.bus_width_um"),
    ("pwell_block_um = 0.0\n", "switch.pwell_block_um"),
    ("compact_isolbox = false\n", "switch.compact_isolbox"),
])
def test_missing_key(tmp_path, line, key):
    replacement = 'weight_db = 2.0\n' if key == "bit[2].topology" else ""
    fails(tmp_path, key, "missing", (line, replacement))


def test_missing_bit_weight(tmp_path):
    fails(tmp_path, "bit[4].weight_db", "missing", (BIT_8, 'topology = "steered_tee"\n'))


@pytest.mark.parametrize("section, key", [
    ("[band]\nlow_ghz = 12.0\nhigh_ghz = 16.0\nz0_ohm = 50.0\n", "band"),
    ("[budget]\ncore_area_um2 = 150000.0\n", "budget"),
    ("[rail]\nvneg_target_v = -1.0\npump_load_ua = 1.0\n", "rail"),
    ("[pad]\nin_db = 0.5\nout_db = 0.5\n", "pad"),
    ("[switch]\ngate_length_um = 0.13\nseries_width_um = 64.0\nseries_fingers = 16\nshunt_width_um = 16.0\nshunt_fingers = 4\nbus_width_um = 1.2\npwell_block_um = 0.0\ncompact_isolbox = false\n", "switch"),
])
def test_missing_section(tmp_path, section, key):
    fails(tmp_path, key, "missing", (section, ""))


def test_missing_all_bits(tmp_path):
    text = "\n".join(block for block in BASE.split("\n\n") if not block.startswith("[[bit]]"))
    fails(tmp_path, "bit", "missing", text=text)


# WRONG TYPE
@pytest.mark.parametrize("old, new, key, reason", [
    ("low_ghz = 12.0", "low_ghz = true", "band.low_ghz", "must be a number, not bool"),
    ("z0_ohm = 50.0", 'z0_ohm = "50"', "band.z0_ohm", "must be a number, not str"),
    ("core_area_um2 = 150000.0", "core_area_um2 = 1979-05-27", "budget.core_area_um2", "must be a number, not date"),
    ("pump_load_ua = 1.0", "pump_load_ua = [1.0]", "rail.pump_load_ua", "must be a number, not list"),
    ("weight_db = 4.0", "weight_db = false", "bit[3].weight_db", "must be a number, not bool"),
    ("series_fingers = 16", "series_fingers = 16.0", "switch.series_fingers", "must be an integer, not float"),
    ("shunt_fingers = 4", "shunt_fingers = true", "switch.shunt_fingers", "must be an integer, not bool"),
    ("compact_isolbox = false", "compact_isolbox = 0", "switch.compact_isolbox", "must be true or false, not int"),
    ("pwell_block_um = 0.0", "pwell_block_um = false", "switch.pwell_block_um", "must be a number, not bool"),
    ('pdk = "ihp-sg13g2"', "pdk = 13", "pdk", "must be a string, not int"),
    ('weight_db = 1.0\ntopology = "switched_shunt"', "weight_db = 1.0\ntopology = 1", "bit[1].topology", "must be a string, not int"),
    ("[band]\nlow_ghz = 12.0\nhigh_ghz = 16.0\nz0_ohm = 50.0\n", "", "band", "must be a table, not float"),
])
def test_wrong_type(tmp_path, old, new, key, reason):
    pairs = [(old, new)]
    if key == "band":
        pairs.append(('pdk = "ihp-sg13g2"\n', 'pdk = "ihp-sg13g2"\nband = 14.0\n'))
    fails(tmp_path, key, reason, *pairs)


@pytest.mark.parametrize("value", ["inf", "-inf", "nan"])
def test_non_finite_number(tmp_path, value):
    fails(tmp_path, "band.high_ghz", "must be finite", ("high_ghz = 16.0", f"high_ghz = {value}"))


def test_int_accepted_for_float(tmp_path):
    loaded = passes(tmp_path, ("z0_ohm = 50.0", "z0_ohm = 50"), ("weight_db = 4.0", "weight_db = 4"))
    assert loaded.band.z0_ohm == 50.0 and isinstance(loaded.band.z0_ohm, float)
    assert loaded.bits[3] == Bit(4.0, "steered_tee") and isinstance(loaded.bits[3].weight_db, float)


def test_bit_as_table(tmp_path):
    text = "\n".join(block for block in BASE.split("\n\n") if not block.startswith("[[bit]]"))
    text += '\n[bit]\nweight_db = 0.5\ntopology = "switched_shunt"\n'
    fails(tmp_path, "bit", "must be an array of tables, not dict", text=text)


def test_bit_entry_not_a_table(tmp_path):
    text = "\n".join(block for block in BASE.split("\n\n") if not block.startswith("[[bit]]"))
    text = text.replace('pdk = "ihp-sg13g2"\n', 'pdk = "ihp-sg13g2"\nbit = [0.5, 1.0]\n')
    fails(tmp_path, "bit[0]", "must be a table, not float", text=text)


# BAND
@pytest.mark.parametrize("low, high", [(16.0, 16.0), (16.0, 12.0)])
def test_band_low_not_below_high(tmp_path, low, high):
    fails(tmp_path, "band.low_ghz", "must be below band.high_ghz",
          ("low_ghz = 12.0", f"low_ghz = {low}"), ("high_ghz = 16.0", f"high_ghz = {high}"))


def test_band_just_below_high_passes(tmp_path):
    assert passes(tmp_path, ("low_ghz = 12.0", "low_ghz = 15.999")).band.low_ghz == 15.999


@pytest.mark.parametrize("key, old, value", [
    ("band.low_ghz", "low_ghz = 12.0", "0.0"),
    ("band.low_ghz", "low_ghz = 12.0", "-12.0"),
    ("band.high_ghz", "high_ghz = 16.0", "0.0"),
    ("band.high_ghz", "high_ghz = 16.0", "-16.0"),
])
def test_band_edge_not_positive(tmp_path, key, old, value):
    fails(tmp_path, key, "must be positive", (old, old.split(" = ")[0] + " = " + value))


def test_band_edge_tiny_positive_passes(tmp_path):
    assert passes(tmp_path, ("low_ghz = 12.0", "low_ghz = 1e-9")).band.low_ghz == 1e-9


@pytest.mark.parametrize("value", ["0.0", "-50.0"])
def test_z0_not_positive(tmp_path, value):
    fails(tmp_path, "band.z0_ohm", "must be positive", ("z0_ohm = 50.0", f"z0_ohm = {value}"))


def test_z0_tiny_positive_passes(tmp_path):
    assert passes(tmp_path, ("z0_ohm = 50.0", "z0_ohm = 1e-9")).band.z0_ohm == 1e-9


# BIT WEIGHTS
def test_bit_missing(tmp_path):
    fails(tmp_path, "bit", "weights 0.5, 1, 2, 4, 8 dB do not make 31.5 dB", (BIT_16_BLOCK, ""))


def test_bit_duplicated(tmp_path):
    fails(tmp_path, "bit", "weights 0.5, 1, 2, 4, 8, 8, 16 dB", (BIT_8, BIT_8 + '\n[[bit]]\n' + BIT_8))


def test_bit_duplicated_in_place_of_another(tmp_path):
    fails(tmp_path, "bit", "weights 0.5, 1, 2, 4, 4, 16 dB", ("weight_db = 8.0", "weight_db = 4.0"))


def test_bit_of_3_db(tmp_path):
    fails(tmp_path, "bit", "weights 0.5, 1, 2, 3, 8, 16 dB", ("weight_db = 4.0", "weight_db = 3.0"))


def test_bit_weight_just_off(tmp_path):
    fails(tmp_path, "bit", "weights 0.5, 1, 2, 4, 8, 16.01 dB", ("weight_db = 16.0", "weight_db = 16.01"))


# TOPOLOGY
def test_unknown_topology(tmp_path):
    fails(tmp_path, "bit[2].topology", "unknown topology 'pi_network'",
          ('weight_db = 2.0\ntopology = "steered_tee"', 'weight_db = 2.0\ntopology = "pi_network"'))


@pytest.mark.parametrize("weight, index, wrong", [
    ("0.5", 0, "steered_tee"),
    ("1.0", 1, "steered_tee"),
    ("2.0", 2, "switched_shunt"),
    ("16.0", 5, "switched_shunt"),
])
def test_topology_fixed_per_weight(tmp_path, weight, index, wrong):
    right = "steered_tee" if wrong == "switched_shunt" else "switched_shunt"
    old = f'weight_db = {weight}\ntopology = "{right}"'
    fails(tmp_path, f"bit[{index}].topology", f"must be {right}, not {wrong}",
          (old, f'weight_db = {weight}\ntopology = "{wrong}"'))


# PDK
def test_other_pdk(tmp_path):
    fails(tmp_path, "pdk", "unknown PDK 'nokit'", ('pdk = "ihp-sg13g2"', 'pdk = "nokit"'))


# BUDGET AND RAIL
@pytest.mark.parametrize("value", ["0.0", "-1.0"])
def test_area_not_positive(tmp_path, value):
    fails(tmp_path, "budget.core_area_um2", "must be positive", ("core_area_um2 = 150000.0", f"core_area_um2 = {value}"))


def test_area_tiny_positive_passes(tmp_path):
    assert passes(tmp_path, ("core_area_um2 = 150000.0", "core_area_um2 = 1e-9")).budget.core_area_um2 == 1e-9


@pytest.mark.parametrize("value", ["0.0", "0.5"])
def test_rail_target_not_negative(tmp_path, value):
    fails(tmp_path, "rail.vneg_target_v", "must be negative", ("vneg_target_v = -1.0", f"vneg_target_v = {value}"))


def test_rail_target_just_negative_passes(tmp_path):
    assert passes(tmp_path, ("vneg_target_v = -1.0", "vneg_target_v = -1e-6")).rail.vneg_target_v == -1e-6


@pytest.mark.parametrize("value", ["0.0", "-1.0"])
def test_pump_load_not_positive(tmp_path, value):
    fails(tmp_path, "rail.pump_load_ua", "must be positive", ("pump_load_ua = 1.0", f"pump_load_ua = {value}"))


def test_pump_load_tiny_positive_passes(tmp_path):
    assert passes(tmp_path, ("pump_load_ua = 1.0", "pump_load_ua = 1e-9")).rail.pump_load_ua == 1e-9


# END PADS
@pytest.mark.parametrize("old, new, key", [
    ("in_db = 0.5", "in_db = 1.01", "pad.in_db"),
    ("out_db = 0.5", "out_db = 1.01", "pad.out_db"),
    ("in_db = 0.5", "in_db = -0.01", "pad.in_db"),
    ("out_db = 0.5", "out_db = -0.01", "pad.out_db"),
])
def test_pad_out_of_range(tmp_path, old, new, key):
    fails(tmp_path, key, "must be from 0 to 1 dB", (old, new))


def test_pad_at_both_ends_of_its_range_passes(tmp_path):
    pad = passes(tmp_path, ("in_db = 0.5", "in_db = 0.0"), ("out_db = 0.5", "out_db = 1.0")).pad
    assert (pad.in_db, pad.out_db) == (0.0, 1.0)


def test_pad_not_a_number(tmp_path):
    fails(tmp_path, "pad.in_db", "must be a number", ("in_db = 0.5", 'in_db = "0.5"'))


def test_pad_missing_key(tmp_path):
    fails(tmp_path, "pad.out_db", "missing", ("out_db = 0.5\n", ""))


# SWITCH SIZES
@pytest.mark.parametrize("old, key", [
    ("gate_length_um = 0.13", "switch.gate_length_um"),
    ("series_width_um = 64.0", "switch.series_width_um"),
    ("shunt_width_um = 16.0", "switch.shunt_width_um"),
])
@pytest.mark.parametrize("value", ["0.0", "-1.0"])
def test_switch_length_not_positive(tmp_path, old, key, value):
    fails(tmp_path, key, "must be positive", (old, old.split(" = ")[0] + " = " + value))


@pytest.mark.parametrize("value, reason", [
    ("0.125", "0.125 um is below the device's 0.13 um"),
    ("1e-9", "1e-09 um is below the device's 0.13 um"),
    ("0.1325", "0.1325 um is off the 5 nm grid"),
])
def test_gate_length_refused(tmp_path, value, reason):
    fails(tmp_path, "switch.gate_length_um", reason, ("gate_length_um = 0.13", f"gate_length_um = {value}"))


@pytest.mark.parametrize("value", [0.13, 0.135])
def test_gate_length_on_grid_passes(tmp_path, value):
    assert passes(tmp_path, ("gate_length_um = 0.13", f"gate_length_um = {value}")).switch.gate_length_um == value


@pytest.mark.parametrize("old, key", [
    ("series_fingers = 16", "switch.series_fingers"),
    ("shunt_fingers = 4", "switch.shunt_fingers"),
])
@pytest.mark.parametrize("value", [0, -2])
def test_fingers_below_one(tmp_path, old, key, value):
    fails(tmp_path, key, "must be at least 1", (old, old.split(" = ")[0] + f" = {value}"))


@pytest.mark.parametrize("value", [0.005, 0.62, 1.195, 1.205, -1.2])
def test_pwell_block_off_its_two_values_fails(tmp_path, value):
    fails(tmp_path, "switch.pwell_block_um", "must be 0 or 1.2", ("pwell_block_um = 0.0", f"pwell_block_um = {value}"))


def test_pwell_block_and_compact_isolbox_pass(tmp_path):
    switch = passes(tmp_path, ("pwell_block_um = 0.0", "pwell_block_um = 1.2"),
                    ("compact_isolbox = false", "compact_isolbox = true")).switch
    assert (switch.pwell_block_um, switch.compact_isolbox) == (1.2, True)


def test_one_finger_passes(tmp_path):
    switch = passes(tmp_path, ("series_fingers = 16", "series_fingers = 1"), ("shunt_fingers = 4", "shunt_fingers = 1")).switch
    assert (switch.series_fingers, switch.shunt_fingers) == (1, 1)


@pytest.mark.parametrize("old, new, key", [
    ("series_width_um = 64.0", "series_width_um = 64.08", "switch.series_width_um"),
    ("shunt_width_um = 16.0", "shunt_width_um = 16.02", "switch.shunt_width_um"),
])
def test_finger_width_off_grid(tmp_path, old, new, key):
    fails(tmp_path, key, "= 4.005 um is not a multiple of 10 nm", (old, new))


def test_finger_width_on_grid_passes(tmp_path):
    switch = passes(tmp_path, ("series_width_um = 64.0", "series_width_um = 64.16"), ("shunt_width_um = 16.0", "shunt_width_um = 16.04")).switch
    assert (switch.series_width_um, switch.shunt_width_um) == (64.16, 16.04)


@pytest.mark.parametrize("old, new, key", [
    ("series_width_um = 64.0", "series_width_um = 4.64", "switch.series_width_um"),
    ("shunt_width_um = 16.0", "shunt_width_um = 1.16", "switch.shunt_width_um"),
])
def test_finger_width_below_minimum(tmp_path, old, new, key):
    fails(tmp_path, key, "= 0.29 um is below 0.3 um", (old, new))


def test_finger_width_at_minimum_passes(tmp_path):
    switch = passes(tmp_path, ("series_width_um = 64.0", "series_width_um = 4.8"), ("shunt_width_um = 16.0", "shunt_width_um = 1.2")).switch
    assert (switch.series_width_um, switch.shunt_width_um) == (4.8, 1.2)



@pytest.mark.parametrize("value", ["1.205", "1.211"])
def test_bus_width_off_grid(tmp_path, value):
    fails(tmp_path, "switch.bus_width_um", "is off the 10 nm grid", ("bus_width_um = 1.2", f"bus_width_um = {value}"))


def test_bus_width_below_minimum(tmp_path):
    fails(tmp_path, "switch.bus_width_um", "0.79 um is below 0.8 um", ("bus_width_um = 1.2", "bus_width_um = 0.79"))


def test_bus_width_at_minimum_passes(tmp_path):
    assert passes(tmp_path, ("bus_width_um = 1.2", "bus_width_um = 0.8")).switch.bus_width_um == 0.8


def test_bus_width_not_a_number(tmp_path):
    fails(tmp_path, "switch.bus_width_um", "must be a number, not str", ("bus_width_um = 1.2", 'bus_width_um = "wide"'))


# FILE
def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SpecError) as caught:
        spec.load(path)
    assert str(caught.value).startswith(f"{path}: -: cannot read")


def test_garbled_toml():
    path = CASES / "garbled.toml"
    with pytest.raises(SpecError) as caught:
        spec.load(path)
    assert str(caught.value).startswith(f"{path}: -: bad TOML")


def test_duplicate_key_toml():
    path = CASES / "duplicate_key.toml"
    with pytest.raises(SpecError) as caught:
        spec.load(path)
    assert str(caught.value).startswith(f"{path}: -: bad TOML")


def test_not_utf8(tmp_path):
    path = tmp_path / "latin1.toml"
    path.write_bytes(BASE.replace('"ihp-sg13g2"', '"ihp-sg13g2\xe9"').encode("latin-1"))
    with pytest.raises(SpecError) as caught:
        spec.load(path)
    assert str(caught.value).startswith(f"{path}: -: bad TOML")


def test_empty_file(tmp_path):
    fails(tmp_path, "pdk", "missing", text="")


# COMMAND LINE
def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "telstep.spec", *args], cwd=ROOT, capture_output=True, text=True)


def test_cli_good_spec():
    result = run_cli(str(DEFAULT))
    assert (result.returncode, result.stdout) == (0, f"ok {DEFAULT}\n")


def test_cli_bad_spec(tmp_path):
    path = write(tmp_path, edited(('pdk = "ihp-sg13g2"', 'pdk = "nokit"')))
    result = run_cli(str(path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"{path}: pdk: unknown PDK 'nokit'")


def test_cli_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    result = run_cli(str(path))
    assert result.returncode == 1
    assert result.stderr.startswith(f"{path}: -: ")


def test_cli_without_file():
    assert run_cli().returncode == 2


# INDUCTORS
def test_inductor_values(tmp_path):
    found = passes(tmp_path).inductor
    assert (found.width_um, found.spacing_um, found.phase_share, found.rfin_ph, found.rfout_ph) == \
        (3.0, 12.0, 0.2, 150.0, 120.0)
    assert found.bits[4.0] == spec.Pair(160.0, 160.0)
    assert found.bits[16.0] == spec.Pair(180.0, 190.0)


def test_default_spec_gives_both_paths_of_a_bit_one_value():
    # unless a table sets them apart
    with open(DEFAULT, "rb") as stream:
        written = tomllib.load(stream)["inductor"]
    for weight, pair in spec.load(DEFAULT).inductor.bits.items():
        value = written[f"t{weight:g}_ph"]
        if isinstance(value, dict):
            assert (pair.ref_ph, pair.att_ph) == (value["ref"], value["att"]), weight
        else:
            assert pair.ref_ph == pair.att_ph == value, weight


@pytest.mark.parametrize("old, new, key, reason", [
    ("width_um = 3.0", "width_um = 1.98", "inductor.width_um", "at least 2"),
    ("width_um = 3.0", "width_um = 3.01", "inductor.width_um", "0.02 um grid"),
    ("spacing_um = 12.0", "spacing_um = 1.98", "inductor.spacing_um", "at least 2"),
    ("spacing_um = 12.0", "spacing_um = 12.01", "inductor.spacing_um", "0.02 um grid"),
    ("spacing_um = 12.0", 'spacing_um = "12"', "inductor.spacing_um", ""),
    ("spacing_um = 12.0\n", "", "inductor.spacing_um", "missing"),
    ("phase_share = 0.2", "phase_share = 0.0", "inductor.phase_share", "above 0 and at most 1"),
    ("phase_share = 0.2", "phase_share = 1.01", "inductor.phase_share", "above 0 and at most 1"),
    ("rfin_ph = 150.0", "rfin_ph = 0.0", "inductor.rfin_ph", "above 0"),
    ("rfout_ph = 120.0", "rfout_ph = 1000.1", "inductor.rfout_ph", "at most 1000"),
    ("t2_ph = 150.0", "t2_ph = -1.0", "inductor.t2_ph", "above 0"),
    ("att = 190.0", "att = 0.0", "inductor.t16_ph.att", "above 0"),
    ("t4_ph = 160.0", 't4_ph = "160"', "inductor.t4_ph", "a number or a table of ref and att"),
    ("t8_ph = 170.0", "t8_ph = [170.0, 170.0]", "inductor.t8_ph", "a number or a table of ref and att"),
    ("t16_ph = { ref = 180.0, att = 190.0 }", "t16_ph = { ref = 180.0 }", "inductor.t16_ph.att", "missing"),
    ("t16_ph = { ref = 180.0, att = 190.0 }", "t16_ph = { ref = 180.0, att = 190.0, mid = 1.0 }",
     "inductor.t16_ph.mid", "unknown key"),
    ("rfin_ph = 150.0", "rfin_ph = 150.0\nt32_ph = 1.0", "inductor.t32_ph", "unknown key"),
    ("rfin_ph = 150.0\n", "", "inductor.rfin_ph", "missing"),
])
def test_inductor_refused(tmp_path, old, new, key, reason):
    fails(tmp_path, key, reason, (old, new))


def test_inductor_limits_pass(tmp_path):
    found = passes(tmp_path, ("width_um = 3.0", "width_um = 2.0"), ("phase_share = 0.2", "phase_share = 1.0"),
                   ("rfin_ph = 150.0", "rfin_ph = 1000.0"), ("spacing_um = 12.0", "spacing_um = 2.0")).inductor
    assert (found.width_um, found.phase_share, found.rfin_ph, found.spacing_um) == (2.0, 1.0, 1000.0, 2.0)


def test_missing_inductor_section(tmp_path):
    fails(tmp_path, "inductor", "missing", text=BASE[:BASE.index("[inductor]")])
