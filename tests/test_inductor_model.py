import math
import os
import subprocess

import pytest

from conftest import ROOT
from telstep import inductors
from telstep.equations import inductor
from telstep.equations.inductor import Geometry, InductorError

TURN2 = Geometry("inductor2", 3.0, 2.1, 40.0, 1)
TURN3 = Geometry("inductor3", 2.0, 2.1, 25.84, 2)


# CLOSED FORMS BY HAND
def test_current_sheet_by_hand():
    # d_out = 40 + 2 x 3 = 46 um, d_avg = 43 um, fill = 6 / 86; mu0 x 43 um x 1.07 / 2
    # x (ln(2.29 / fill) + 0.19 fill^2) = 5.40354e-11 x 0.535 x 3.49204 = 100.95 pH
    assert inductor.evaluate(TURN2)["lsheet"] * 1e12 == pytest.approx(100.95, abs=0.01)


def test_lead_pair_by_hand():
    # two 32.5 um bars, 3 x 3 um, 5.1 um apart: L = 2e-7 l (ln(2 l / 6) + 0.50049 + 6 / 3 l) = 19.140 pH,
    # M = 2e-7 l (asinh(l / 5.1) - sqrt(1 + (5.1 / l)^2) + 5.1 / l) = 11.024 pH, the pair 2 (L - M)
    assert inductor.evaluate(TURN2)["lleads"] * 1e12 == pytest.approx(2 * (19.140 - 11.024), abs=0.01)


def test_dc_resistance_by_hand():
    # centreline 8 tan(22.5 deg) x 43 um - 5.1 um = 137.39 um, plus two 32.5 um leads, at 11 mohm/sq over 3 um
    assert inductor.dc_resistance_ohm(TURN2) == pytest.approx(0.011 * (137.392 + 65.0) / 3, rel=1e-4)


def test_vias_of_inductor3():
    # one TopVia2 cut at w = 2 um in each of four arrays, 1.1 ohm each
    assert inductor.evaluate(TURN3)["rvia"] == pytest.approx(4.4)


def test_oxide_area_term_is_the_stack():
    # 4.1 eps0 over the 11.23 um of oxide that section 2.16 stacks under TopMetal2
    assert inductor.EPS0 * 4.1 / 11.23e-6 == pytest.approx(inductor.AREA_AF_UM2["TopMetal2"] * 1e-6, rel=2e-3)


def test_skin_effect_raises_resistance_at_14ghz():
    values = inductor.evaluate(TURN2)
    # skin depth 0.773 um: a shell of 2 x 0.773 (6 - 1.545) um2 carries the current of 9 um2
    assert values["rac"] / values["rdc"] == pytest.approx(9 / (9 - (3 - 1.5454) ** 2), rel=1e-4)


def test_box_of_the_plan():
    assert inductor.box_um(TURN2) == pytest.approx((106.02, 107.02))
    assert inductor.box_um(TURN3) == pytest.approx((98.08, 99.08))


def test_quality_falls_with_temperature():
    assert inductor.quality(TURN2, temp_c=125) < inductor.quality(TURN2) < inductor.quality(TURN2, temp_c=-40)


# GEOMETRY RULES
@pytest.mark.parametrize("geometry, reason", [
    (Geometry("nokit", 3.0, 2.1, 40.0, 1), "not a kit inductor"),
    (Geometry("inductor2", 3.0, 2.1, 40.0, 2), "1 turns only"),
    (Geometry("inductor2", 1.98, 2.1, 40.0, 1), "w must be at least"),
    (Geometry("inductor2", 3.01, 2.1, 40.0, 1), "w must be at least"),
    (Geometry("inductor2", 3.0, 2.09, 40.0, 1), "s must be at least"),
    (Geometry("inductor2", 3.0, 2.1, 40.01, 1), "d must lie on"),
    (Geometry("inductor2", 3.0, 2.1, 19.56, 1), "under the PCell's smallest 19.58"),
    (Geometry("inductor3", 2.0, 2.1, 25.82, 2), "under the PCell's smallest 25.84"),
    (Geometry("inductor2", float("nan"), 2.1, 40.0, 1), "w must be a number"),
])
def test_geometry_refused(geometry, reason):
    with pytest.raises(InductorError, match=reason):
        inductor.evaluate(geometry)


def test_smallest_legal_d_passes():
    inductor.check(Geometry("inductor2", 3.0, 2.1, 19.58, 1))
    inductor.check(Geometry("inductor3", 2.0, 2.1, 25.84, 2))


@pytest.mark.parametrize("value", [100.0, 150.0, 200.0])
def test_pick_hits_the_value(value):
    picked = inductor.pick(value, 3.0)
    assert picked.device == "inductor2"
    assert abs(inductor.inductance_ph(picked) - value) < 0.5


def test_pick_takes_the_smaller_box():
    # at w = 2 um, 250 pH fits in a two-turn inductor3 under the box of a one-turn inductor2
    picked = inductor.pick(250.0, 2.0)
    assert picked.device == "inductor3"
    other = Geometry("inductor2", 2.0, 2.1, 80.0, 1)
    assert inductor.box_um(picked)[0] < inductor.box_um(other)[0]


@pytest.mark.parametrize("value", [0, -5.0, True, "150"])
def test_pick_refuses_a_bad_value(value):
    with pytest.raises(InductorError):
        inductor.pick(value, 3.0)


def test_pick_refuses_a_value_under_the_smallest_spiral():
    with pytest.raises(InductorError, match="under the smallest"):
        inductor.pick(20.0, 3.0)


# COUPLING
def test_mutual_far_apart_is_the_dipole():
    # two coplanar loops of area A far apart: M = -mu0 A^2 / (4 pi D^3), A of an octagon 0.8284 D_flat^2
    pitch = 1000.0
    area = 2 * (math.sqrt(2) - 1) * ((TURN2.d_um + TURN2.w_um) * 1e-6) ** 2
    dipole = -inductor.MU0 * area ** 2 / (4 * math.pi * (pitch * 1e-6) ** 3) * 1e12
    assert inductor.mutual_ph(TURN2, TURN2, pitch) == pytest.approx(dipole, rel=0.01)


def test_mutual_is_negative_and_grows_closer():
    far = inductor.mutual_ph(TURN2, TURN2, 120.0)
    near = inductor.mutual_ph(TURN2, TURN2, 60.0)
    assert near < far < 0


def test_mutual_refuses_overlapping_spirals():
    with pytest.raises(InductorError, match="overlap"):
        inductor.mutual_ph(TURN2, TURN2, 40.0)


# PHASE DRIFT
def test_phase_drift_by_hand():
    # atan(2 pi 14 GHz x 150 pH / 100 ohm) = 7.5165 deg, times 1.117 x 1.10 - 1
    assert inductor.phase_drift_deg(150.0, 1.117, 1.10, 50.0) == pytest.approx(7.5165 * 0.2287, rel=1e-4)


def test_phase_drift_changes_sense_with_the_corner_and_the_path():
    assert inductor.phase_drift_deg(100.0, 0.9, 0.9, 50.0) < 0 < inductor.phase_drift_deg(100.0, 1.1, 1.1, 50.0)
    assert inductor.phase_drift_deg(-100.0, 1.1, 1.1, 50.0) < 0


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), True])
def test_phase_drift_refuses_garbled_ratios(value):
    with pytest.raises(InductorError):
        inductor.phase_drift_deg(100.0, value, 1.0, 50.0)


def test_rms_factor_by_hand():
    # four drifting bits of six: each 4-bit count k appears four times, sum of k^2 is 4 x 80 over 63 codes
    assert inductor.rms_factor(4, 6) == pytest.approx(math.sqrt(320 / 63))
    assert inductor.rms_factor(1, 1) == 1.0


@pytest.mark.parametrize("share", [0.0, 1.01, -0.2])
def test_drift_limit_refuses_a_share_out_of_range(share):
    with pytest.raises(InductorError):
        inductor.drift_limit_deg(5.0, share, 4, 6)


# MODEL LIBRARY
def test_library_is_the_generators():
    with open(os.path.join(ROOT, "models", "inductors.lib")) as stream:
        committed = stream.read()
    assert committed == inductor.library_text("telstep.equations.inductor")


def _ngspice_z(tmp_path, lines):
    deck = tmp_path / "lib.cir"
    deck.write_text("* library against the equations\n"
                    f".include {ROOT}/models/inductors.lib\n" + "\n".join(lines) + "\n"
                    ".control\nset num_threads=1\nac lin 1 14g 14g\nprint v(a) v(b)\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {}
    for line in run.stdout.splitlines():
        for node in ("a", "b"):
            if line.strip().startswith(f"v({node}) ="):
                real, imag = line.split("=")[1].split(",")
                found[node] = complex(float(real), float(imag))
    assert set(found) == {"a", "b"}, run.stdout
    return found


@pytest.mark.parametrize("temp", [27, 125])
def test_library_in_ngspice_is_the_equations(tmp_path, temp):
    picked = inductor.pick(150.0, 3.0)
    found = _ngspice_z(tmp_path, [f".temp {temp}",
                                  f"X1 a 0 0 inductor2 {picked.params()}", "I1 0 a dc 0 ac 1",
                                  f"X2 b lc 0 0 inductor3 {TURN3.params()}", "I2 0 b dc 0 ac 1"])
    for node, geometry in (("a", picked), ("b", TURN3)):
        expected = inductor.one_port_z(geometry, 14e9, temp_c=temp)
        assert abs(found[node] / expected - 1) < 1e-5, (node, found[node], expected)


# THE PCELLS' ESTIMATES
@pytest.mark.parametrize("device, figure", [("inductor2", "inductance"), ("inductor2", "resistance"),
                                            ("inductor3", "inductance"), ("inductor3", "resistance")])
def test_model_agrees_with_pcell_estimate(device, figure):
    rows = {"resistance" if "resistance" in row[0] else "inductance": row
            for row in inductors.estimate_check((device,))}
    name, model, estimate, error, passed = rows[figure]
    print(f"{name}: model {model:.4g}, PCell {estimate:.4g}, {100 * error:+.1f} %")
    assert passed


def test_estimates_are_the_pcells():
    assert inductors.pcell_estimates("inductor2")[1:] == pytest.approx((33.303, 0.5777))
    assert inductors.pcell_estimates("inductor3")[1:] == pytest.approx((221.5, 1.386))


@pytest.mark.parametrize("model, passed", [(114.9, True), (115.1, False), (85.1, True), (84.9, False)])
def test_estimate_tolerance_edges(model, passed):
    assert inductors.compare("case", model, 100.0, 0.15)[4] is passed


@pytest.mark.parametrize("model, estimate", [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, None)])
def test_compare_refuses_garbled_figures(model, estimate):
    with pytest.raises(inductors.PlanError):
        inductors.compare("case", model, estimate, 0.15)


@pytest.mark.parametrize("text, unit, value", [("33.303pH", "H", 33.303e-12), ("577.7m", "", 0.5777),
                                               ("1.386", "", 1.386), ("2u", "", 2e-6)])
def test_parse_value(text, unit, value):
    assert inductors.parse_value(text, unit) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "pH", "33.3 kH", "1,2", "abc", None])
def test_parse_value_refuses_garbled_text(text):
    with pytest.raises(inductors.PlanError):
        inductors.parse_value(text, "H")


def test_unknown_pcell_fails():
    with pytest.raises(inductors.PlanError, match="no PCell"):
        inductors.pcell_estimates("nokit")


# THE OCTAGON'S SHAPE CONSTANT
def _theta(sides, points=400, radius=1e-4):
    """ln(p / a) - L / (mu0 p / 2 pi) of a closed regular polygon of unit sides, by Neumann's integral."""
    import numpy as np

    circumradius = 1 / (2 * math.sin(math.pi / sides))
    corners = [np.array([circumradius * math.cos(2 * math.pi * k / sides), circumradius * math.sin(2 * math.pi * k / sides)])
               for k in range(sides)]
    edges = [(corners[k], corners[(k + 1) % sides] - corners[k]) for k in range(sides)]
    nodes, weights = np.polynomial.legendre.leggauss(points)
    nodes, weights = (nodes + 1) / 2, weights / 2
    total = 0.0
    for i, (start_a, along_a) in enumerate(edges):
        for j, (start_b, along_b) in enumerate(edges):
            if i == j:
                total += 2 * (math.log(2 / radius) - 1)
                continue
            a = start_a + nodes[:, None] * along_a
            b = start_b + nodes[:, None] * along_b
            distance = np.sqrt(((a[:, None, :] - b[None, :, :]) ** 2).sum(-1))
            total += float(along_a @ along_b) * float(weights @ (1 / distance) @ weights)
    return math.log(sides / radius) - total / (2 * sides)


def test_shape_constant_of_the_square_is_grovers():
    # a square of side s: L = 2 mu0 s / pi (ln(s / a) - 0.774), so theta = ln 4 + 0.774
    assert _theta(4) == pytest.approx(math.log(4) + 0.774, abs=2e-3)


def test_shape_constant_of_the_octagon():
    assert _theta(8) == pytest.approx(inductor.OCTAGON_THETA, abs=2e-4)


def test_ring_by_hand():
    # centreline 43 um flat to flat: p = 8 tan(22.5 deg) 43 = 142.50 um, a = 0.2235 x 6 = 1.341 um,
    # L = 2e-7 p (ln(p / a) - 1.8675) = 79.74 pH
    assert inductor.evaluate(TURN2)["ring0"] * 1e12 == pytest.approx(79.74, abs=0.02)
