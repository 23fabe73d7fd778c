import math
import os

import pytest

from conftest import ROOT
from telstep import bitcells, corners, design as designfile, greenhouse, inductors, spec as specfile
from telstep.equations import inductor
from telstep.layout import kit
from telstep.layout.inductor import Lead, LeadPlan, draw_inductor

DEFAULT = os.path.join(ROOT, "spec", "ku_dsa.toml")
SIZED = os.path.join(ROOT, "design", "ku_dsa.sized.toml")
GEOMETRY = inductor.Geometry("inductor2", 3.0, 2.1, 59.72, 1)
TM2 = greenhouse.TOPMETAL2
OMEGA = 2 * math.pi * 14e9


def _bar(start, end, z=greenhouse.Z_UM[TM2], width=3.0, thickness=3.0, layer=TM2, rise=0.0):
    return greenhouse.Segment(start, end, width, thickness, layer, z, rise)


def _via(x, y):
    return _bar((x, y), (x, y), z=0.0, width=4.0, thickness=6.0, layer="via stack", rise=10.0)


def _cell(tmp_path, plan, spiral=True, name="ind_case"):
    layout = kit.new_layout()
    draw_inductor(layout, name, GEOMETRY.device, GEOMETRY.w_um, GEOMETRY.s_um, GEOMETRY.d_um, GEOMETRY.turns,
                  spiral=spiral, plan=plan)
    path = str(tmp_path / f"{name}.gds")
    layout.write(path)
    return path


def _pin_x():
    """x of the LA pin's centre from the keep-out's centre."""
    layout = kit.new_layout()
    drawn = draw_inductor(layout, "ind_pins", GEOMETRY.device, GEOMETRY.w_um, GEOMETRY.s_um, GEOMETRY.d_um,
                          GEOMETRY.turns)
    x0, _, x1, _ = drawn.pins["LA"]
    return (x0 + x1) / 2 - (drawn.keepout[0] + drawn.keepout[2]) / 2


def _plan(jog_um):
    pin = _pin_x()
    return LeadPlan(a=Lead(pin - jog_um, -20.0, -2.5), z=Lead(-pin + 20.0, -20.0, -7.5), tap_x=40.0, tap_y=-1.2)


# SEGMENT SUMS


def test_straight_bar_is_ruehlis_bar():
    # A 100 um TopMetal2 bar, 3 um by 3 um: 2 x 0.1 pH/um x 100 um x (ln(200 / 6) + 0.50049 + 6 / 300)
    by_hand = 2 * 0.1 * 100 * (math.log(200 / 6) + 0.50049 + 6 / 300)
    assert by_hand == pytest.approx(80.541, abs=1e-3)
    bar = _bar((0.0, 0.0), (100.0, 0.0))
    assert greenhouse.self_ph(bar) == pytest.approx(by_hand, rel=1e-12)

    # spiral and lead Z square to the bar and to each other, and apart from it, so nothing couples
    spiral = [_bar((150.0, 10.0), (150.0, 60.0))]
    _, lead_a, _ = inductors.lead_split_ph(spiral, [bar], [_via(200.0, 0.0)])
    assert lead_a == pytest.approx(by_hand, rel=0.005)


def test_antiparallel_bars_make_a_loop():
    forward = _bar((0.0, 0.0), (50.0, 0.0))
    back = _bar((50.0, 10.0), (0.0, 10.0))
    spiral = [_bar((60.0, 1.0), (60.0, 9.0))]
    spiral_alone, lead_a, lead_z = inductors.lead_split_ph(spiral, [forward], [back])

    first, second = greenhouse.inductance_ph([forward]), greenhouse.inductance_ph([back])
    mutual = greenhouse.mutual_ph([forward], [_bar((0.0, 10.0), (50.0, 10.0))])
    assert mutual > 0
    assert lead_a + lead_z == pytest.approx(first + second - 2 * mutual, rel=1e-9)
    assert lead_a == pytest.approx(lead_z, rel=1e-9)
    assert spiral_alone == pytest.approx(greenhouse.inductance_ph(spiral), rel=1e-12)


def test_split_adds_up_to_the_whole_path():
    spiral = [_bar((0.0, 0.0), (0.0, 40.0)), _bar((0.0, 40.0), (10.0, 40.0)), _bar((10.0, 40.0), (10.0, 0.0))]
    lead_a = [_bar((-20.0, -10.0), (0.0, -10.0)), _bar((0.0, -10.0), (0.0, 0.0))]
    lead_z = [_bar((10.0, 0.0), (10.0, -20.0)), _bar((10.0, -20.0), (30.0, -20.0))]
    alone, a, z = inductors.lead_split_ph(spiral, lead_a, lead_z)
    whole = greenhouse.inductance_ph(lead_a + spiral + lead_z)
    assert alone + a + z == pytest.approx(whole, rel=1e-12)


def test_lead_follows_the_plan():
    lead = Lead(-30.0, -20.0, -5.0, (-35.0, -20.4, -32.0, -19.6))
    segments = inductors.lead_segments(lead, (100.0, 50.0), (97.0, 49.0), 3.0)
    assert [segment.layer for segment in segments] == [greenhouse.METAL1, "via stack", TM2, TM2, TM2]
    tongue, stack, drop, jog, rise = segments
    assert tongue.start == (65.0, 30.0) and tongue.end == (70.0, 30.0)
    assert stack.rise_um == pytest.approx(greenhouse.Z_UM[TM2] - greenhouse.Z_UM[greenhouse.METAL1])
    assert (drop.start, drop.end) == ((70.0, 30.0), (70.0, 45.0))
    assert (jog.start, jog.end) == ((70.0, 45.0), (97.0, 45.0))
    assert (rise.start, rise.end) == ((97.0, 45.0), (97.0, 49.0))

    back = inductors.reversed_segments(segments)
    assert back[0].start == (97.0, 49.0) and back[-1].end == (65.0, 30.0)
    assert back[-2].rise_um == -stack.rise_um


def test_lead_jogging_past_its_pin_is_refused():
    with pytest.raises(inductors.PlanError, match="jogs at"):
        inductors.lead_segments(Lead(-30.0, -20.0, 2.0), (0.0, 0.0), (-3.0, -1.0), 3.0)


# DRAWN CELLS


def test_a_jog_adds_inductance(tmp_path):
    straight = inductors.lead_inductance_ph(_cell(tmp_path, _plan(0.0), name="ind_straight"), "ind_straight",
                                            _plan(0.0), GEOMETRY)
    jogged = inductors.lead_inductance_ph(_cell(tmp_path, _plan(30.0), name="ind_jogged"), "ind_jogged",
                                          _plan(30.0), GEOMETRY)
    assert straight[0] == pytest.approx(jogged[0], rel=1e-9)
    assert 0 < straight[1] < jogged[1]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(inductors.PlanError, match="no such file"):
        inductors.lead_inductance_ph(str(tmp_path / "ind_case.gds"), "ind_case", _plan(10.0), GEOMETRY)


def test_cell_without_a_spiral_fails(tmp_path):
    path = _cell(tmp_path, _plan(10.0), spiral=False)
    with pytest.raises(inductors.PlanError, match="no IND"):
        inductors.lead_inductance_ph(path, "ind_case", _plan(10.0), GEOMETRY)


def test_cell_drawn_to_another_plan_fails(tmp_path):
    path = _cell(tmp_path, _plan(0.0))
    with pytest.raises(inductors.PlanError, match="where its planned lead runs"):
        inductors.lead_inductance_ph(path, "ind_case", _plan(30.0), GEOMETRY)


def test_inductor3_is_refused(tmp_path):
    path = _cell(tmp_path, _plan(10.0))
    with pytest.raises(inductors.PlanError, match="inductor2 only"):
        inductors.lead_inductance_ph(path, "ind_case", _plan(10.0), inductor.Geometry("inductor3", 2.0, 2.1, 25.84, 2))


# DRIFT GATE


def _budget():
    return specfile.load(DEFAULT), designfile.load(SIZED)


def _totals(spec, **changed):
    totals = {cell: 170.0 for cell in inductors.names(spec)}
    totals.update(changed)
    return totals


def test_allowance_meets_the_share_at_the_worse_corner():
    spec, design = _budget()
    found = corners.load()
    limit = inductor.drift_limit_deg(inductors.phase_limit_deg(), spec.inductor.phase_share, 4, 6)
    parts = bitcells.parts(design, designfile.cell_name(8, "steered_tee"))
    room = []
    for corner in inductors.DRIFT_CORNERS:
        r, c = inductors.ratios(parts, found[corner], found["tt"])
        room.append(math.tan(math.radians(limit / abs(r * c - 1))) * 2 * design.z0_ohm / OMEGA * 1e12)
    rows = {row[0]: row for row in inductors.lead_bits(spec, design, _totals(spec))}
    assert rows[8][4] == pytest.approx(min(room), rel=1e-9)


@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("scale, passed", [(0.999, True), (1.001, False)])
def test_gate_at_the_allowance(sense, scale, passed):
    spec, design = _budget()
    allowed = {row[0]: row[4] for row in inductors.lead_bits(spec, design, _totals(spec))}
    totals = _totals(spec, ind_t8_ref=170.0 + sense * scale * allowed[8])
    rows = {row[0]: row for row in inductors.lead_bits(spec, design, totals)}
    assert rows[8][3] == pytest.approx(sense * scale * allowed[8])
    assert rows[8][5] is passed
    assert all(row[5] for weight, row in rows.items() if weight != 8)


def test_missing_total_fails():
    spec, design = _budget()
    totals = _totals(spec)
    del totals["ind_t4_att"]
    with pytest.raises(inductors.PlanError, match="ind_t4_att"):
        inductors.lead_bits(spec, design, totals)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bit_is_the_largest_part_of_its_allowance(order):
    # the 2 dB bit differs less but has less room
    rows = [(2.0, 0.0, 0.0, 9.0, 30.0, True), (4.0, 0.0, 0.0, -10.0, 60.0, True)][::order]
    assert inductors.worst_bit(rows)[0] == 2.0
    rows = [(2.0, 0.0, 0.0, 3.0, 50.0, True), (4.0, 0.0, 0.0, -10.0, 60.0, True)][::order]
    assert inductors.worst_bit(rows)[0] == 4.0


def test_worst_of_no_bits_fails():
    with pytest.raises(inductors.PlanError):
        inductors.worst_bit([])


@pytest.mark.parametrize("extra, code", [(0.0, 0), (70.0, 1)])
def test_command_exit_follows_the_gate(monkeypatch, capsys, extra, code):
    def fixed(gds_path, cell, plan, geometry):
        return 145.0, 10.0 + (extra if cell == "ind_t16_ref" else 0.0), 10.0

    monkeypatch.setattr(inductors, "lead_inductance_ph", fixed)
    assert inductors.main(["leads", DEFAULT, "--design", SIZED]) == code
    assert ("FAIL" in capsys.readouterr().out) is bool(code)


def test_command_without_layouts_fails(tmp_path):
    assert inductors.main(["leads", DEFAULT, "--design", SIZED, "--gds", str(tmp_path)]) == 1


# THE DRAWN CELLS OF THE CORE


@pytest.fixture(scope="module")
def drawn_totals(tmp_path_factory):
    from telstep.layout.dsa_core import lead_plans

    spec, design = _budget()
    folder = tmp_path_factory.mktemp("leads")
    plans = lead_plans(spec, design).leads
    totals = {}
    for cell, geometry in inductors.geometries(spec).items():
        layout = kit.new_layout()
        draw_inductor(layout, cell, geometry.device, geometry.w_um, geometry.s_um, geometry.d_um, geometry.turns,
                      plan=plans[cell])
        path = str(folder / f"{cell}.gds")
        layout.write(path)
        spiral, lead_a, lead_z = inductors.lead_inductance_ph(path, cell, plans[cell], geometry)
        assert lead_a > 0 and lead_z > 0, cell
        totals[cell] = spiral + lead_a + lead_z
    return inductors.lead_bits(spec, design, totals)


@pytest.mark.parametrize("weight", [2.0, 4.0, 8.0, 16.0])
def test_drawn_leads_within_the_bits_allowance(drawn_totals, weight):
    row = next(row for row in drawn_totals if row[0] == weight)
    assert row[5], f"{weight:g} dB bit: {row[3]:+.2f} pH against {row[4]:.2f} pH"


# OWN EXTRACTION WITH THE LEADS

EXTRACTION = inductors.own_extraction("ind_in", GEOMETRY, "C1 A VSS 2e-15\nC2 Z VSS 3e-15\n", (1.5, 1.6))


def test_leads_go_in_series_between_port_and_cuts():
    text = inductors.own_extraction_with_leads(EXTRACTION, 13.7, 15.9)
    lines = text.splitlines()
    assert "Llead0 A lead_a 13.7p" in lines and "Rlead0 lead_a pin_a 1.5" in lines
    assert "Rlead1 pin_z lead_z 1.6" in lines and "Llead1 lead_z Z 15.9p" in lines
    assert "Clead0 A VSS 2e-15" in lines
    assert text.count(".subckt ind_in A Z VSS") == 1
    assert not [line for line in EXTRACTION.splitlines() if line.startswith("L")]


@pytest.mark.parametrize("value", [0.0, -3.0, float("nan"), "13p", True])
def test_bad_lead_inductance_fails(value):
    with pytest.raises(inductors.PlanError, match="not a positive number"):
        inductors.own_extraction_with_leads(EXTRACTION, value, 10.0)


@pytest.mark.parametrize("text, reason", [
    (EXTRACTION.replace("Rlead1 pin_z Z 1.6\n", ""), "no Rlead1"),
    (EXTRACTION.replace("Rlead0 A pin_a", "Rlead0 A pin_x"), "unexpected lead"),
    (EXTRACTION.replace("Rlead0 A pin_a 1.5\n", "Rlead0 A pin_a 1.5\nRlead0 A pin_a 1.5\n"), "unexpected lead"),
    ("", "0 subcircuits"),
])
def test_garbled_extraction_fails(text, reason):
    with pytest.raises(inductors.PlanError, match=reason):
        inductors.own_extraction_with_leads(text, 10.0, 10.0)
