import cmath
import math
import os

import numpy as np
import pytest

from conftest import ROOT
from telstep import corners, design
from telstep.equations import capacitor, compensation as closed, switch
from telstep.optimise import compensation

SIZED = os.path.join(ROOT, "design", "ku_dsa.sized.toml")
TT = corners.load()["tt"]


@pytest.fixture(scope="module")
def sized():
    return design.load(SIZED)


def _fake(bare, slope):
    """Phase error that moves linearly with the cmim, `slope` degrees per fF."""
    def errors(design_, name, trials, corner_names, root, workers=None):
        return {(position, c_ff, corner): (bare + slope * c_ff, 16.0) for position, c_ff in trials
                for corner in corner_names}
    return errors


# POSITION AND VALUE
@pytest.mark.parametrize("bare, slope, position", [(-1.0, 0.1, "bridge"), (1.0, -0.1, "centre")])
def test_sign_of_the_bare_error_picks_the_position(sized, monkeypatch, bare, slope, position):
    monkeypatch.setattr(compensation, "phase_errors", _fake(bare, slope))
    found, c_ff, seen = compensation.solve(sized, "tpad_8db")
    assert (found, seen) == (position, bare)
    assert c_ff == pytest.approx(10.0)


def test_value_comes_from_the_bracketing_trials(sized, monkeypatch):
    # zero at 30 fF lies between the 20 and 40 fF trials
    monkeypatch.setattr(compensation, "phase_errors", _fake(-3.0, 0.1))
    assert compensation.solve(sized, "tpad_8db")[1] == pytest.approx(30.0)


def test_value_below_the_smallest_cmim_takes_the_smallest(sized, monkeypatch):
    monkeypatch.setattr(compensation, "phase_errors", _fake(-0.1, 0.2))
    side = capacitor.smallest_side_um()
    smallest = capacitor.capacitance_ff(side, side, TT)
    assert compensation.solve(sized, "tpad_8db")[1] == pytest.approx(smallest)


def test_no_crossing_within_the_trials_fails(sized, monkeypatch):
    monkeypatch.setattr(compensation, "phase_errors", _fake(-1.0, 0.001))
    with pytest.raises(compensation.CompensationError, match="no cmim up to 320 fF"):
        compensation.solve(sized, "tpad_8db")


def test_crossing_on_a_trial_and_no_crossing():
    assert closed.zero_crossing_ff([(0.0, -2.0), (10.0, 0.0), (20.0, 1.0)]) == pytest.approx(10.0)
    assert closed.zero_crossing_ff([(0.0, 2.0), (10.0, -2.0), (20.0, 2.0)]) == pytest.approx(5.0)
    assert closed.zero_crossing_ff([(0.0, -2.0), (10.0, -1.0)]) is None
    assert closed.position(-0.01) == "bridge" and closed.position(0.01) == "centre"


def test_shunt_bit_takes_no_cmim(sized):
    with pytest.raises(compensation.CompensationError, match="only a T-network bit"):
        compensation.solve(sized, "shunt_1db")


# SECOND CALCULATION
def _s21(elements, nodes, z0=50.0):
    """S21 from nodal analysis: a 1 V source behind z0 at 'in', z0 load at 'out'."""
    index = {node: k for k, node in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), complex)
    for a, b, admittance in elements + [("in", None, 1 / z0), ("out", None, 1 / z0)]:
        for node, other in ((a, b), (b, a)):
            if node is None:
                continue
            y[index[node], index[node]] += admittance
            if other is not None:
                y[index[node], index[other]] -= admittance
    current = np.zeros(len(nodes), complex)
    current[index["in"]] = 1 / z0
    voltages = np.linalg.solve(y, current)
    return 2 * voltages[index["out"]]


def _attenuating_path(omega, r1, r2, bridge_ff):
    fit = switch.load()["tt"]
    ron = fit["ron_ohm_um"] / 64 + fit["ron_ohm"]
    ron_shunt = fit["ron_ohm_um"] / 16 + fit["ron_ohm"]
    coff = (fit["coff_ff_per_um"] * 64 + fit["coff_ff"]) * 1e-15
    coff_shunt = (fit["coff_ff_per_um"] * 16 + fit["coff_ff"]) * 1e-15
    cap = lambda farad: 1j * omega * farad
    elements = [("in", "ta", 1 / ron), ("tb", "out", 1 / ron), ("ta", None, cap(coff_shunt)),
                ("tb", None, cap(coff_shunt)), ("ta", "mid", 1 / r1), ("mid", "tb", 1 / r1), ("mid", None, 1 / r2),
                ("in", "ref", cap(coff)), ("ref", "out", cap(coff)), ("ref", None, 2 / ron_shunt)]
    if bridge_ff:
        elements.append(("ta", "tb", cap(bridge_ff * 1e-15)))
    return _s21(elements, ["in", "ta", "mid", "tb", "ref", "out"])


def test_bridge_lead_agrees_with_a_nodal_calculation(sized, tmp_path):
    # the lead that 20 fF across the 16 dB T adds, ngspice against ideal resistors and the switch fit
    found = compensation.phase_errors(sized, "tpad_16db", [("bridge", 0.0), ("bridge", 20.0)], ["tt"],
                                      str(tmp_path))
    simulated = found[("bridge", 20.0, "tt")][0] - found[("bridge", 0.0, "tt")][0]
    values = design.resistors(sized, "tpad_16db")
    omega = 2 * math.pi * compensation.FREQ_HZ
    side = capacitor.side_um(20.0, TT)
    drawn = capacitor.capacitance_ff(side, side, TT)
    with_cap = _attenuating_path(omega, values["r1_ohm"], values["r2_ohm"], drawn)
    without = _attenuating_path(omega, values["r1_ohm"], values["r2_ohm"], 0)
    calculated = math.degrees(cmath.phase(with_cap / without))
    print(f"16 dB T, 20 fF bridge at 14 GHz: lead {simulated:.3f} deg by ngspice, {calculated:.3f} deg by nodes")
    assert calculated > 0 and simulated == pytest.approx(calculated, rel=0.15)

    # and the attenuation of the bare T against the equations' estimate
    assert found[("bridge", 0.0, "tt")][1] == pytest.approx(design.attenuation_estimate_db(sized, "tpad_16db"), abs=0.3)


# EXTRACTED CELLS
def test_given_netlist_runs_the_same_bench(sized, tmp_path):
    with open(os.path.join(ROOT, "cells", "tpad_8db.spice")) as stream:
        given = compensation.check(sized, "tpad_8db", str(tmp_path / "given"), cell_text=stream.read())
    drawn = compensation.check(sized, "tpad_8db", str(tmp_path / "parts"))
    for corner in ("tt", "ss_hot", "ff_cold"):
        assert given[corner] == pytest.approx(drawn[corner], abs=1e-9)


def test_report_without_extracted_netlists_fails(tmp_path, capsys):
    assert compensation.main(["--design", SIZED, "--extracted", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 1
    assert "can't read the extracted netlist" in capsys.readouterr().err


# WORST CORNER ON THE EXTRACTED BIT
@pytest.mark.parametrize("names", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_minimax_lies_between_the_corners_in_either_order(names):
    grid = (0.0, 10.0, 20.0, 30.0)
    lines = {"tt": lambda c: -2.0 + 0.1 * c, "ss_hot": lambda c: -1.0 + 0.1 * c}
    curves = {name: [(c, lines[name](c)) for c in grid] for name in names}
    c_ff, error, corner = closed.minimax_ff(curves)
    assert c_ff == pytest.approx(15.0, abs=0.05)
    assert abs(error) == pytest.approx(0.5, abs=0.01)


def test_minimax_keeps_to_the_smallest_cmim():
    grid = (0.0, 10.0, 20.0)
    curves = {"tt": [(c, -0.5 + 0.1 * c) for c in grid], "ff_cold": [(c, -0.4 + 0.1 * c) for c in grid]}
    c_ff, error, corner = closed.minimax_ff(curves, lowest=10.0)
    assert c_ff == pytest.approx(10.0) and corner == "ff_cold" and error == pytest.approx(0.6)


# A SMALLER PLATE WHERE THE PHASE ALLOWS
# the 2 dB bit's drawn trials at 110 pH (telstep size at c75a71f, worst corner ss_hot)
FLAT = {"tt": [(201.6, -3.502), (282.2, -3.387), (403.2, -3.315), (576.0, -3.335)],
        "ss_hot": [(201.6, -3.679), (282.2, -3.554), (403.2, -3.500), (576.0, -3.586)],
        "ff_cold": [(201.6, -3.458), (282.2, -3.373), (403.2, -3.316), (576.0, -3.307)]}


@pytest.mark.parametrize("reverse", [False, True])
def test_smallest_trial_within_the_tie_wins_in_either_order(reverse):
    curves = {corner: (points[::-1] if reverse else points) for corner, points in FLAT.items()}
    pick = closed.minimax_ff(curves)
    assert pick[0] == pytest.approx(403.2, abs=1.0)
    # 282.2 fF is 0.054 deg worse, inside 0.1 deg; 201.6 fF is 0.179 deg worse
    assert closed.smallest_within(curves, pick) == (282.2, -3.554, "ss_hot")


@pytest.mark.parametrize("tie, expected", [(0.053, 403.2), (0.055, 282.2)])
def test_tie_just_short_of_and_past_the_difference(tie, expected):
    pick = (403.2, -3.500, "ss_hot")
    assert closed.smallest_within(FLAT, pick, tie)[0] == expected


def test_a_pick_below_every_trial_stays():
    assert closed.smallest_within(FLAT, (150.0, -3.9, "ss_hot")) == (150.0, -3.9, "ss_hot")


def test_tie_needs_one_grid():
    with pytest.raises(ValueError, match="same cmim trials"):
        closed.smallest_within({"tt": [(1.0, 0.1), (2.0, 0.2)], "ss_hot": [(1.0, 0.1), (3.0, 0.2)]}, (2.0, 0.2, "tt"))


def test_minimax_needs_one_grid():
    with pytest.raises(ValueError, match="same two or more"):
        closed.minimax_ff({"tt": [(0.0, 1.0), (10.0, 0.0)], "ss_hot": [(0.0, 1.0), (20.0, 0.0)]})
    with pytest.raises(ValueError, match="same two or more"):
        closed.minimax_ff({"tt": [(0.0, 1.0)]})


EXTRACTED_T = """* tpad_x, extracted by Magic
.subckt tpad_x TA TB VSS
X0 TA__label0xt1 TB__label1xt0 cap_cmim l=1.145u w=1.145u
X1 TA__label0xt0 mid VSS rppd l=0.51u w=8u b=0 postsim=1
X2 mid TB__label1xt1 VSS rppd l=0.51u w=8u b=0 postsim=1
X3 mid VSS VSS rppd l=0.6u w=4u b=0 postsim=1
.ends tpad_x
"""


def test_cmim_is_resized_moved_or_taken_out():
    side = capacitor.side_um(50.0, TT)
    bridge = compensation.with_cmim(EXTRACTED_T, "tpad_x", "bridge", 50.0, TT)
    assert f"X0 TA TB cap_cmim l={side:g}u w={side:g}u" in bridge
    assert "X0 mid VSS cap_cmim" in compensation.with_cmim(EXTRACTED_T, "tpad_x", "centre", 50.0, TT)
    bare = compensation.with_cmim(EXTRACTED_T, "tpad_x", "bridge", 0.0, TT)
    assert "cap_cmim" not in bare and bare.count("rppd") == 3


def test_cmim_edit_refuses_a_cell_it_can_not_read():
    with pytest.raises(compensation.CompensationError, match="2 cmims"):
        compensation.with_cmim(EXTRACTED_T.replace("X1 ", "X9 TA TB cap_cmim l=1u w=1u\nX1 "), "tpad_x", "bridge",
                               5.0, TT)
    with pytest.raises(compensation.CompensationError, match="0 cmims"):
        compensation.with_cmim(EXTRACTED_T.replace("cap_cmim", "cap_nokit"), "tpad_x", "bridge", 5.0, TT)
    with pytest.raises(compensation.CompensationError, match="no node mid"):
        compensation.with_cmim(EXTRACTED_T.replace(" mid ", " centre "), "tpad_x", "centre", 5.0, TT)


def _fake_extracted(curves):
    def errors(design_, name, cell_text, switches, trials, root, workers=None, inductors=None):
        return {(position, c_ff, corner): (curves[position][corner](c_ff), 8.0)
                for position, c_ff in trials for corner in ("tt", "ss_hot", "ff_cold")}
    return errors


@pytest.mark.parametrize("first, second", [("bridge", "centre"), ("centre", "bridge")])
def test_position_with_the_smaller_worst_corner_wins(sized, monkeypatch, first, second):
    # the bare bit leads at one corner and lags at another, so its sign picks no position
    good = {"tt": lambda c: -0.3 + 0.02 * c, "ss_hot": lambda c: 0.3 + 0.01 * c, "ff_cold": lambda c: -0.4 + 0.02 * c}
    poor = {"tt": lambda c: -0.3 - 0.1 * c, "ss_hot": lambda c: 0.3 + 0.2 * c, "ff_cold": lambda c: -0.4 - 0.1 * c}
    monkeypatch.setattr(compensation, "extracted_phase_errors", _fake_extracted({first: good, second: poor}))
    position, c_ff, bare, (worst, corner), runs = compensation.solve_extracted(sized, "tpad_8db", "", ("", ""))
    assert position == first
    assert bare == {"tt": -0.3, "ss_hot": 0.3, "ff_cold": -0.4}
    assert abs(worst) < 0.4


def test_worst_at_the_largest_trial_fails(sized, monkeypatch):
    slow = {corner: (lambda c: -5.0 + 0.001 * c) for corner in ("tt", "ss_hot", "ff_cold")}
    monkeypatch.setattr(compensation, "extracted_phase_errors", _fake_extracted({"bridge": slow, "centre": slow}))
    with pytest.raises(compensation.CompensationError, match="largest trial, 2560 fF"):
        compensation.solve_extracted(sized, "tpad_8db", "", ("", ""))


def test_tie_without_curves_fails():
    with pytest.raises(ValueError, match="same cmim trials"):
        closed.smallest_within({}, (2.0, 0.2, "tt"))
