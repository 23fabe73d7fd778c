import os

import pytest

from conftest import ROOT
from telstep import greenhouse, leadpath
from telstep.equations import inductor
from telstep.inductors import lead_metal_ohm
from telstep.layout.inductor import M5_INSET

CASES = os.path.join(ROOT, "tests", "cases", "leadpath")


def _case(name):
    return os.path.join(CASES, name)


# PORT TO DEVICE BY HAND
def test_ladder_by_hand():
    resistors, devices = leadpath.read_netlist(_case("ladder.spice"))
    # 2 ohm, then 3 ohm and 6 ohm in parallel to the two fingers on G1
    assert leadpath.port_to_device_ohm(resistors, devices, "A", "G1") == pytest.approx(4.0, abs=1e-9)
    assert leadpath.port_to_device_ohm(resistors, devices, "A", "G2") == pytest.approx(0.5, abs=1e-9)
    # on the Z side the finger hangs on the port through 1 mohm
    assert leadpath.port_to_device_ohm(resistors, devices, "Z", "G1") == pytest.approx(1e-3, abs=1e-12)


@pytest.mark.parametrize("gates", [("G1", "G2"), ("G2", "G1")])
def test_nearer_and_farther_device_in_either_order(gates):
    resistors, devices = leadpath.read_netlist(_case("ladder.spice"))
    values = [leadpath.port_to_device_ohm(resistors, devices, "A", gate) for gate in gates]
    assert min(values) == pytest.approx(0.5) and max(values) == pytest.approx(4.0)


def test_a_device_with_no_path_fails():
    resistors, devices = leadpath.read_netlist(_case("open.spice"))
    with pytest.raises(leadpath.PathError, match="no resistive path"):
        leadpath.port_to_device_ohm(resistors, devices, "A", "G")
    with pytest.raises(leadpath.PathError, match="no device on G9"):
        leadpath.port_to_device_ohm(resistors, devices, "A", "G9")


def test_missing_and_garbled_extractions_fail_with_their_path():
    missing = _case("none.spice")
    with pytest.raises(leadpath.PathError, match="none.spice"):
        leadpath.read_netlist(missing)
    with pytest.raises(leadpath.PathError, match="garbled.spice"):
        leadpath.read_netlist(_case("garbled.spice"))


# THE FALL OF EACH LEAD
def _row(cell, lead, own, far):
    return (cell, lead, "dpdt.A", own, 0.0, far)


@pytest.mark.parametrize("fall, met", [(0.449, False), (0.451, True)])
def test_a_fall_just_past_the_target(fall, met):
    found = leadpath.drops([_row("ind_in", "A", 1.0 - fall, 0.0)], {("ind_in", "A"): 1.0})
    assert found[0][4] == pytest.approx(fall) and found[0][5] is met


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_lead_is_held_to_its_own_figure(order):
    rows = [_row("ind_in", "A", 0.5, 0.2), _row("ind_in", "Z", 0.5, 1.0)]
    baseline = {("ind_in", "A"): 1.2, ("ind_in", "Z"): 1.9}
    found = {(cell, lead): (drop, met) for cell, lead, _, _, drop, met
             in leadpath.drops([rows[index] for index in order], baseline)}
    # the farther device counts: 1.2 - 0.7 and 1.9 - 1.5
    assert found[("ind_in", "A")][0] == pytest.approx(0.5) and found[("ind_in", "A")][1]
    assert found[("ind_in", "Z")][0] == pytest.approx(0.4) and not found[("ind_in", "Z")][1]


def test_a_lead_missing_from_the_earlier_figures_fails():
    with pytest.raises(leadpath.PathError, match="ind_out lead Z"):
        leadpath.drops([_row("ind_out", "Z", 0.5, 0.0)], {("ind_in", "A"): 1.0})


def test_garbled_and_missing_earlier_figures_fail():
    with pytest.raises(leadpath.PathError, match="garbled_baseline.toml"):
        leadpath.read_baseline(_case("garbled_baseline.toml"))
    with pytest.raises(leadpath.PathError, match="nothing.toml"):
        leadpath.read_baseline(_case("nothing.toml"))


def test_written_figures_read_back(tmp_path):
    rows = [_row("ind_in", "A", 0.5, 0.25), _row("ind_in", "Z", 0.75, 1.0)]
    path = tmp_path / "figures.toml"
    with open(path, "w") as stream:
        stream.write(leadpath.baseline_text(rows, "a test"))
    assert leadpath.read_baseline(path) == {("ind_in", "A"): pytest.approx(0.75), ("ind_in", "Z"): pytest.approx(1.75)}


# LEAD METAL BY HAND
def test_lead_metal_by_hand():
    stack_w, stack_h = 6.0, 10.0
    pad = (0.0, 0.0)
    tongue = greenhouse.Segment((-5.0, 0.0), pad, 1.6, 0.42, greenhouse.METAL1, 0.0)
    stack = greenhouse.Segment(pad, pad, stack_w, stack_h, "via stack", 0.0, 1.0)
    drop = greenhouse.Segment(pad, (0.0, 25.0), stack_w, 3.0, greenhouse.TOPMETAL2, 0.0)
    jog = greenhouse.Segment((0.0, 25.0), (30.0, 25.0), 3.0, 3.0, greenhouse.TOPMETAL2, 0.0)
    # the tongue's 5 um less the pad's Metal1 half width, the drop above the stack's top, the jog whole
    expected = ((5.0 - (stack_w / 2 - M5_INSET)) / 1.6 * inductor.METAL1_SHEET_OHM
                + (25.0 - stack_h / 2) / stack_w * inductor.SHEET_OHM[inductor.TOPMETAL2]
                + 30.0 / 3.0 * inductor.SHEET_OHM[inductor.TOPMETAL2])
    assert lead_metal_ohm([tongue, stack, drop, jog]) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.1595 + 0.0367 + 0.11, abs=1e-3)


def test_a_lead_with_no_stack_fails():
    jog = greenhouse.Segment((0.0, 25.0), (30.0, 25.0), 3.0, 3.0, greenhouse.TOPMETAL2, 0.0)
    with pytest.raises(leadpath.PlanError, match="0 via stacks"):
        lead_metal_ohm([jog])


def test_an_inductor_cell_without_both_leads_fails():
    with pytest.raises(leadpath.PathError, match="one_lead.spice: no Rlead0 and Rlead1"):
        leadpath.own_leads(_case("one_lead.spice"))
    with pytest.raises(leadpath.PathError, match="none.spice"):
        leadpath.own_leads(_case("none.spice"))
