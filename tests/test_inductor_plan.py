import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import replace

import pytest

from conftest import ROOT
from telstep import bitcells, corners, design as designfile, inductors, spec as specfile, spirals
from telstep.equations import inductor

DEFAULT = os.path.join(ROOT, "spec", "ku_dsa.toml")
SIZED = os.path.join(ROOT, "design", "ku_dsa.sized.toml")
OMEGA = 2 * math.pi * 14e9


def _spec(tmp_path, *pairs):
    text = open(DEFAULT).read()
    for old, new in pairs:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def _bit_line(weight):
    """The spec's line of one bit's inductance, a value or a table."""
    found = re.findall(rf"^t{weight}_ph = .*$", open(DEFAULT).read(), re.M)
    assert len(found) == 1, weight
    return found[0]


def _one_value(tmp_path):
    """The default spec with one value for both paths of every bit."""
    return _spec(tmp_path, *((_bit_line(weight), f"t{weight}_ph = 110.0") for weight in (2, 4, 8, 16)
                             if _bit_line(weight) != f"t{weight}_ph = 110.0"))


def _largest_difference_ph(weight):
    """The path difference at which the bit's drift meets its share at the worse extreme corner."""
    design = designfile.load(SIZED)
    spec = specfile.load(DEFAULT)
    found = corners.load()
    limit = inductor.drift_limit_deg(inductors.phase_limit_deg(), spec.inductor.phase_share, 4, 6)
    parts = bitcells.parts(design, designfile.cell_name(weight, "steered_tee"))
    room = []
    for corner in inductors.DRIFT_CORNERS:
        r, c = inductors.ratios(parts, found[corner], found["tt"])
        room.append(math.tan(math.radians(limit / abs(r * c - 1))) * 2 * design.z0_ohm / OMEGA * 1e12)
    return min(room)


def _drifts(path):
    return inductors.drifts(specfile.load(path), designfile.load(SIZED), source=str(path))


# PLACES AND NETLISTS
def test_places_follow_the_spec(tmp_path):
    path = _spec(tmp_path, ("rfin_ph = 110.0", "rfin_ph = 120.0"), ("t8_ph = 110.0", "t8_ph = { ref = 140.0, att = 141.0 }"))
    places = inductors.places(specfile.load(path))
    assert list(places) == ["ind_in", "ind_t2_ref", "ind_t2_att", "ind_t4_ref", "ind_t4_att", "ind_t8_ref",
                            "ind_t8_att", "ind_t16_ref", "ind_t16_att", "ind_out"]
    assert (places["ind_in"], places["ind_t8_ref"], places["ind_t8_att"], places["ind_out"]) == (120.0, 140.0, 141.0, 110.0)


def test_both_paths_of_a_bit_get_one_geometry(tmp_path):
    picked = inductors.geometries(specfile.load(_one_value(tmp_path)))
    for weight in (2, 4, 8, 16):
        assert picked[f"ind_t{weight}_ref"] == picked[f"ind_t{weight}_att"]


def test_default_spec_paths_differ_only_where_their_values_do():
    spec = specfile.load(DEFAULT)
    picked = inductors.geometries(spec)
    for weight, pair in spec.inductor.bits.items():
        same = picked[f"ind_t{weight:g}_ref"] == picked[f"ind_t{weight:g}_att"]
        assert same == (pair.ref_ph == pair.att_ph), weight


def test_schematics_of_both_devices():
    two = inductor.Geometry("inductor2", 3.0, 2.1, 50.6, 1)
    three = inductor.Geometry("inductor3", 2.0, 2.1, 25.84, 2)
    assert "XL1 A Z VSS inductor2 w=3u s=2.1u d=50.6u nr_r=1\n" in inductors.schematic("ind_x", two, "spec")
    # the centre tap is a net of its own, left open
    assert "XL1 A lc Z VSS inductor3 w=2u s=2.1u d=25.84u nr_r=2\n" in inductors.schematic("ind_x", three, "spec")


def test_committed_netlists_are_the_generators():
    spec = specfile.load(DEFAULT)
    for cell, geometry in inductors.geometries(spec).items():
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as stream:
            assert stream.read() == inductors.schematic(cell, geometry, "spec/ku_dsa.toml"), cell


# OWN EXTRACTION
LEADS = ("* x\n.subckt ind_x A Z VSS\nCw0 A VSS 3.05e-15\nCw1 A Z 9.5e-16\nCw2 VSS Z 3.05e-15\n.ends ind_x\n")
GEOMETRY = inductor.Geometry("inductor2", 3.0, 2.1, 40.0, 1)


def test_own_extraction_holds_the_device_and_the_leads():
    text = inductors.own_extraction("ind_x", GEOMETRY, LEADS, (0.74, 0.75))
    assert "XL1 pin_a pin_z VSS inductor2 w=3u s=2.1u d=40u nr_r=1" in text
    assert [line.split()[1:] for line in text.splitlines() if line.startswith("Rlead")] == \
        [["A", "pin_a", "0.74"], ["pin_z", "Z", "0.75"]]
    assert [line.split()[1:] for line in text.splitlines() if line.startswith("Clead")] == \
        [["A", "VSS", "3.05e-15"], ["A", "Z", "9.5e-16"], ["VSS", "Z", "3.05e-15"]]


def test_own_extraction_of_inductor3_keeps_its_centre_tap_open():
    three = inductor.Geometry("inductor3", 2.0, 2.1, 25.84, 2)
    assert "XL1 pin_a lc pin_z VSS inductor3" in inductors.own_extraction("ind_x", three, LEADS, (0.5, 0.5))


@pytest.mark.parametrize("lead_ohm", [(0.0, 0.7), (0.7, -0.1), (0.7, "0.7"), (float("nan"), 0.7)])
def test_own_extraction_refuses_a_bad_lead_resistance(lead_ohm):
    with pytest.raises(inductors.PlanError, match="resistance"):
        inductors.own_extraction("ind_x", GEOMETRY, LEADS, lead_ohm)


@pytest.mark.parametrize("leads, reason", [
    ("* x\n.subckt ind_x A Z VSS\n.ends ind_x\n", "no capacitance"),
    ("", "no capacitance"),
    (LEADS.replace("Cw1 A Z 9.5e-16", "R1 A Z 9.5"), "more than capacitors"),
    (LEADS.replace("Cw1 A Z 9.5e-16", "Cw1 A n1 9.5e-16"), "off the ports"),
    (LEADS.replace("Cw1 A Z 9.5e-16", "Cw1 A Z 9.5f"), "can't read"),
    (LEADS.replace("Cw1 A Z 9.5e-16", "Cw1 A Z -9.5e-16"), "off the ports"),
])
def test_own_extraction_refuses_garbled_leads(leads, reason):
    with pytest.raises(inductors.PlanError, match=reason):
        inductors.own_extraction("ind_x", GEOMETRY, leads, (0.7, 0.7))


# PHASE DRIFT OF A BIT
def test_one_value_per_bit_has_no_drift(tmp_path):
    assert all(drift == 0 for _, _, _, drift, _ in _drifts(_one_value(tmp_path)))


def test_default_spec_drifts_only_the_bits_set_apart():
    apart = {weight for weight, pair in specfile.load(DEFAULT).inductor.bits.items() if pair.ref_ph != pair.att_ph}
    table = _drifts(DEFAULT)
    assert all(drift == 0 for bit, _, _, drift, _ in table if bit not in apart)
    assert all(0 < abs(drift) <= limit for bit, _, _, drift, limit in table if bit in apart)


@pytest.mark.parametrize("weight", [2, 16])
@pytest.mark.parametrize("sense", [1, -1])
def test_difference_just_inside_the_share_passes(tmp_path, weight, sense):
    delta = 0.99 * _largest_difference_ph(weight)
    path = _spec(tmp_path, (_bit_line(weight), f"t{weight}_ph = {{ ref = 110.0, att = {110.0 - sense * delta:.3f} }}"))
    table = _drifts(path)
    worst = max(abs(drift) / limit for bit, _, _, drift, limit in table if bit == weight)
    assert 0.97 < worst <= 1.0


@pytest.mark.parametrize("weight", [2, 16])
@pytest.mark.parametrize("sense", [1, -1])
def test_difference_just_past_the_share_is_refused_by_name(tmp_path, weight, sense):
    delta = 1.01 * _largest_difference_ph(weight)
    path = _spec(tmp_path, (_bit_line(weight), f"t{weight}_ph = {{ ref = 110.0, att = {110.0 - sense * delta:.3f} }}"))
    with pytest.raises(inductors.PlanError, match=rf"{path}: inductor.t{weight}_ph: the {weight} dB bit's paths"):
        _drifts(path)


@pytest.mark.parametrize("order", [(2, 16), (16, 2)])
def test_the_bit_past_its_share_is_named_whichever_comes_first(tmp_path, order):
    bad, good = order
    path = _spec(tmp_path,
                 (_bit_line(bad), f"t{bad}_ph = {{ ref = 110.0, att = {110.0 - 1.05 * _largest_difference_ph(bad):.3f} }}"),
                 (_bit_line(good), f"t{good}_ph = {{ ref = 110.0, att = {110.0 - 0.5 * _largest_difference_ph(good):.3f} }}"))
    with pytest.raises(inductors.PlanError, match=rf"inductor.t{bad}_ph"):
        _drifts(path)


def test_netlister_refuses_the_spec_by_the_bits_name(tmp_path):
    path = _spec(tmp_path, (_bit_line(4), f"t4_ph = {{ ref = 110.0, att = {110.0 - 1.05 * _largest_difference_ph(4):.3f} }}"))
    run = subprocess.run([sys.executable, "-m", "telstep.netlist", str(path), "--out", str(tmp_path / "cells")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert f"{path}: inductor.t4_ph: the 4 dB bit's paths differ" in run.stderr


@pytest.mark.parametrize("text, reason", [
    ("", "no single rms_phase_error row"),
    ('[[spec]]\nname = "rms_phase_error"\nfigure = "x"\n', "no single rms_phase_error row"),
    ('[[spec]]\nname = "rms_phase_error"\nmax = 5\n[[spec]]\nname = "rms_phase_error"\nmax = 4\n', "no single"),
    ("[[spec]\n", "can't read"),
])
def test_phase_limit_refuses_garbled_limits(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(inductors.PlanError, match=reason):
        inductors.phase_limit_deg(str(path))


def test_phase_limit_is_the_specifications():
    assert inductors.phase_limit_deg() == 5.0


# SIGN-OFF ROWS OF THE INDUCTOR BENCH
def test_inductance_rows_hold_the_spec_values():
    with open(os.path.join(ROOT, "signoff", "dsa.toml"), "rb") as stream:
        rows = {row["name"]: row for row in tomllib.load(stream)["spec"]}
    for cell, value in inductors.places(specfile.load(DEFAULT)).items():
        row = rows[f"{cell}_inductance"]
        assert row["figure"] == f"inductor.{cell}_l_ph" and row["cell"] == cell and row["stretch"]
        assert (row["min"], row["max"]) == pytest.approx((0.9 * value, 1.1 * value))
        assert rows[f"{cell}_quality"]["figure"] == f"inductor.{cell}_q"
        assert rows[f"{cell}_self_resonance"]["figure"] == f"inductor.{cell}_srf_ghz"


# GREENHOUSE'S SUM AGAINST THE MODEL
def _drawn(tmp_path, cell, geometry):
    from telstep.layout import kit
    from telstep.layout.inductor import draw_inductor

    layout = kit.new_layout()
    draw_inductor(layout, cell, geometry.device, geometry.w_um, geometry.s_um, geometry.d_um, geometry.turns)
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))
    return str(path)


def test_every_drawn_cell_agrees_with_greenhouse(tmp_path):
    spec = specfile.load(DEFAULT)
    for cell, geometry in inductors.geometries(spec).items():
        _drawn(tmp_path, cell, geometry)
    rows = inductors.greenhouse_check(spec, str(tmp_path))
    assert len(rows) == 10 and all(row[4] for row in rows)


def _drawn_for(tmp_path, model, ratio):
    """A cell drawn at the d whose model inductance is `ratio` times the model's."""
    target = inductor.inductance_ph(model) * ratio
    drawn = inductor.pick(target, model.w_um)
    return _drawn(tmp_path, "ind_case", drawn), drawn


@pytest.mark.parametrize("ratio, passed", [(1.09, True), (1.12, False), (0.93, True), (0.89, False)])
def test_greenhouse_tolerance_edges(tmp_path, ratio, passed):
    model = inductor.Geometry("inductor2", 3.0, 2.1, 61.52, 1)
    path, drawn = _drawn_for(tmp_path, model, ratio)
    name, claimed, found, error, result = inductors.greenhouse_row("ind_case", model, path)
    # the drawn spiral agrees with its own model within 0.5 %, so the error is the ratio's
    assert abs(inductors.greenhouse_row("ind_case", drawn, path)[3]) < 0.005
    assert result is passed, (claimed, found, error)


def test_greenhouse_refuses_a_missing_gds(tmp_path):
    with pytest.raises(inductors.PlanError, match="no such file"):
        inductors.greenhouse_row("ind_in", GEOMETRY, str(tmp_path / "ind_in.gds"))


def test_greenhouse_refuses_a_garbled_gds(tmp_path):
    path = tmp_path / "ind_in.gds"
    path.write_bytes(b"not a layout\n")
    with pytest.raises(inductors.PlanError, match="can't read"):
        inductors.greenhouse_row("ind_in", GEOMETRY, str(path))


def test_greenhouse_refuses_a_bad_geometry(tmp_path):
    path = _drawn(tmp_path, "ind_x", GEOMETRY)
    with pytest.raises(inductor.InductorError):
        inductors.greenhouse_row("ind_x", inductor.Geometry("inductor2", 3.0, 2.1, 10.0, 1), path)


@pytest.mark.parametrize("d_um", [40.0, 61.52], ids=["w3-d40", "w3-d61.52"])
def test_coupling_at_the_closest_pitch(tmp_path, d_um):
    geometry = inductor.Geometry("inductor2", 3.0, 2.1, d_um, 1)
    pitch, (name, model, found, error, passed) = inductors.coupling_check(geometry, str(tmp_path), 0.10)
    assert pitch == pytest.approx(d_um + 6.0 + 2.0)
    print(f"two spirals at {pitch:g} um: model {model:.3f} pH, Greenhouse {found:.3f} pH, {100 * error:+.1f} %")
    assert passed


def test_coupling_at_the_floor_plans_pitch(tmp_path):
    # the spec spreads its spirals past the closest pitch, where the PCell's lead bars weigh more
    spec = specfile.load(DEFAULT)
    geometry = spirals.geometries(spec)["ind_in"]
    pitch, (name, model, found, error, passed) = inductors.coupling_check(geometry, str(tmp_path), 0.10,
                                                                          spirals.pitch_um(spec))
    assert pitch == pytest.approx(spirals.pitch_um(spec))
    print(f"two spirals at {pitch:g} um: model {model:.3f} pH, Greenhouse {found:.3f} pH, {100 * error:+.1f} %")
    assert passed


# LEAD CUTS
def _leads_of(geometry):
    from telstep.layout import kit
    from telstep.layout.inductor import draw_inductor

    layout = kit.new_layout()
    drawn = draw_inductor(layout, "ind_x", geometry.device, geometry.w_um, geometry.s_um, geometry.d_um,
                          geometry.turns)
    return layout, drawn


def test_lead_resistance_by_hand():
    # 209 cuts on each of Via1 to Via4 at 9 ohm, 66 TopVia1 at 2.2 ohm and 15 TopVia2 at 1.1 ohm, in series
    layout, drawn = _leads_of(GEOMETRY)
    for port in ("A", "Z"):
        found = inductors.lead_resistance_ohm(layout, drawn.cell, drawn.ports[port][1], "inductor2", drawn.keepout[1])
        assert found == pytest.approx(4 * 9 / 209 + 2.2 / 66 + 1.1 / 15, rel=1e-9)


def test_lead_resistance_of_inductor3_has_no_topvia2():
    three = inductor.Geometry("inductor3", 2.0, 2.1, 25.84, 2)
    layout, drawn = _leads_of(three)
    found = inductors.lead_resistance_ohm(layout, drawn.cell, drawn.ports["A"][1], "inductor3", drawn.keepout[1])
    assert found == pytest.approx(4 * 9 / 209 + 2.2 / 66, rel=1e-9)


def test_lead_without_a_via_level_fails():
    layout, drawn = _leads_of(GEOMETRY)
    from telstep.layout import kit

    layout.clear_layer(layout.layer(*kit.VIA3))
    with pytest.raises(inductors.PlanError, match="no Via3 cut"):
        inductors.lead_resistance_ohm(layout, drawn.cell, drawn.ports["A"][1], "inductor2", drawn.keepout[1])


# ROWS OF THE CORE AND THEIR COUPLING
def test_rows_follow_the_chain_from_rfin():
    found = spirals.rows((16.0, 2.0, 8.0, 4.0))
    assert found["top"] == ["ind_in", "ind_t16_ref", "ind_t2_ref", "ind_t8_ref", "ind_t4_ref"]
    assert found["bottom"] == ["ind_t16_att", "ind_t2_att", "ind_t8_att", "ind_t4_att", "ind_out"]


@pytest.mark.parametrize("spacing", [2.0, 18.34])
def test_pitch_is_the_largest_spiral_plus_the_spacing(spacing):
    spec = specfile.load(DEFAULT)
    spec = replace(spec, inductor=replace(spec.inductor, spacing_um=spacing))
    largest = max(spirals.closest_pitch_um(each) for each in spirals.geometries(spec).values())
    assert spirals.pitch_um(spec) == pytest.approx(largest - 2.0 + spacing)


def test_far_pairs_of_a_row_agree_with_two_dipoles():
    # coplanar loops far apart: M = -mu0 A^2 / (4 pi r^3), the octagon's area 2 (sqrt 2 - 1) F^2 at flat F
    spec = specfile.load(DEFAULT)
    pairs = spirals.mutuals(spec, (16.0, 2.0, 8.0, 4.0))
    assert len(pairs) == 20
    geometry = spirals.geometries(spec)["ind_in"]
    area = 2 * (math.sqrt(2) - 1) * (geometry.d_um + geometry.w_um) ** 2 * 1e-12
    found = {second: ph for first, second, ph in pairs if first == "ind_in"}
    distance = 4 * spirals.pitch_um(spec) * 1e-6
    assert found["ind_t4_ref"] == pytest.approx(-1e-7 * area ** 2 / distance ** 3 * 1e12, rel=0.05)
    assert found["ind_t16_ref"] < found["ind_t2_ref"] < found["ind_t8_ref"] < found["ind_t4_ref"] < 0
