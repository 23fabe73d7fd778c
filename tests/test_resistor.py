import math

import pytest

from telstep import corners, ngspice
from telstep.equations import resistor
from telstep.equations.resistor import GRID_UM, KINDS, heads_ohm, length_um, resistance_ohm

CORNERS = corners.load()
TT = CORNERS["tt"]
GEOMETRIES = [("rppd", 0.5, 0.5), ("rppd", 2.0, 10.0), ("rppd", 10.0, 3.0),
              ("rsil", 0.5, 0.5), ("rsil", 8.7, 0.5), ("rsil", 2.0, 20.0),
              ("rhigh", 0.5, 0.96), ("rhigh", 0.5, 20.0), ("rhigh", 1.0, 5.0)]


def _ngspice_ohm(folder, corner):
    # small signal at zero bias, which is what the equations give
    circuit = "".join(f"X{index} p{index} 0 0 {kind} w={w_um}u l={l_um}u\nV{index} p{index} 0 dc 0 ac 1\n"
                      for index, (kind, w_um, l_um) in enumerate(GEOMETRIES))
    vectors = tuple(f"i(v{index})" for index in range(len(GEOMETRIES)))
    job = ngspice.Job(name="resistors", corner=corner, circuit=circuit, states=(ngspice.State("zero"),),
                      analysis="ac lin 1 1 1", vectors=vectors, points=1)
    data = ngspice.run_job(job, folder).data["zero"]
    return [(-1 / data[vector][0]).real for vector in vectors]


def _half_step_ohm(kind, w_um, l_um, corner):
    return (resistance_ohm(kind, w_um, l_um + GRID_UM, corner) - resistance_ohm(kind, w_um, l_um, corner)) / 2


# AGAINST NGSPICE
@pytest.mark.parametrize("name", sorted(CORNERS))
def test_equation_matches_kit_subcircuit(tmp_path, name):
    corner = CORNERS[name]
    simulated = _ngspice_ohm(str(tmp_path), corner)
    for (kind, w_um, l_um), ohm in zip(GEOMETRIES, simulated):
        assert resistance_ohm(kind, w_um, l_um, corner) == pytest.approx(ohm, rel=0.005), (kind, w_um, l_um)


def test_corners_move_in_order():
    for kind in KINDS:
        typical = resistance_ohm(kind, 2.0, 10.0, TT)
        assert resistance_ohm(kind, 2.0, 10.0, dict(TT, res="wcs")) > typical
        assert resistance_ohm(kind, 2.0, 10.0, dict(TT, res="bcs")) < typical


def test_heads_are_counted_at_both_ends():
    assert heads_ohm("rppd", 2.0, TT) == pytest.approx(35.0)
    body = 260.0 * 10.0 / 2.012
    assert resistance_ohm("rppd", 2.0, 10.0, TT) == pytest.approx(body + 35.0)


# ROUND TRIP
@pytest.mark.parametrize("name", sorted(CORNERS))
@pytest.mark.parametrize("kind, w_um, r_ohm", [("rppd", 2.0, 120.0), ("rppd", 4.0, 412.0), ("rsil", 8.7, 2.5),
                                               ("rsil", 2.0, 40.0), ("rhigh", 0.5, 15000.0)])
def test_length_gives_resistance_within_grid(name, kind, w_um, r_ohm):
    corner = CORNERS[name]
    l_um = length_um(kind, r_ohm, w_um, corner)
    assert abs(l_um / GRID_UM - round(l_um / GRID_UM)) < 1e-6
    error = abs(resistance_ohm(kind, w_um, l_um, corner) - r_ohm)
    assert error <= _half_step_ohm(kind, w_um, l_um, corner) * (1 + 1e-9)


def test_low_values_need_a_wider_body():
    # 50 ohm at 2 um leaves 15 ohm for the body, which is 0.12 um of rppd
    with pytest.raises(ValueError, match="rppd: 50.0 ohm at w = 2.0 um: l = 0.115 um is under the PCell minimum"):
        length_um("rppd", 50.0, 2.0, TT)
    # at 10 um the heads are 7 ohm, so l = 43 ohm x 10.012 um / 260 ohm = 1.656 um
    assert length_um("rppd", 50.0, 10.0, TT) == 1.655


def test_pad_arm_is_sized_at_tt():
    # 1.44 ohm of rsil at 8.7 um is drawable at tt only, its heads grow 31 % at ss_hot
    assert length_um("rsil", 1.44, 8.7, TT) == 0.505
    assert length_um("rsil", 1.44, 8.7, CORNERS["ff_cold"]) >= 0.5
    with pytest.raises(ValueError, match="rsil: 1.44 ohm at w = 8.7 um: l = 0.075 um is under the PCell minimum"):
        length_um("rsil", 1.44, 8.7, CORNERS["ss_hot"])


# REFUSALS AT THE LIMITS
@pytest.mark.parametrize("kind", sorted(KINDS))
def test_value_under_the_heads_is_refused(kind):
    heads = heads_ohm(kind, 2.0, TT)
    with pytest.raises(ValueError, match=f"{kind}: .* ohm .*head and end terms"):
        length_um(kind, heads * (1 - 1e-9), 2.0, TT)
    # just above the heads the body is far shorter than the PCell allows
    with pytest.raises(ValueError, match=f"{kind}: .* ohm .*under the PCell minimum"):
        length_um(kind, heads * (1 + 1e-9), 2.0, TT)


@pytest.mark.parametrize("kind", sorted(KINDS))
def test_shortest_length(kind):
    shortest = KINDS[kind].min_l_um
    r_ohm = resistance_ohm(kind, 2.0, shortest, TT)
    assert length_um(kind, r_ohm, 2.0, TT) == shortest
    under = 2 * r_ohm - resistance_ohm(kind, 2.0, shortest + GRID_UM, TT)
    with pytest.raises(ValueError, match=f"{kind}: .* ohm .*l = {shortest - GRID_UM:.3f} um is under the PCell minimum"):
        length_um(kind, under, 2.0, TT)
    with pytest.raises(ValueError, match="under the PCell minimum"):
        resistance_ohm(kind, 2.0, round(shortest - GRID_UM, 3), TT)


@pytest.mark.parametrize("kind", sorted(KINDS))
def test_longest_length(kind):
    longest = KINDS[kind].max_l_um
    r_ohm = resistance_ohm(kind, 2.0, longest, TT)
    assert length_um(kind, r_ohm, 2.0, TT) == longest
    over = 2 * r_ohm - resistance_ohm(kind, 2.0, longest - GRID_UM, TT)
    with pytest.raises(ValueError, match=f"{kind}: .* ohm .*over the PCell maximum"):
        length_um(kind, over, 2.0, TT)
    with pytest.raises(ValueError, match="over the PCell maximum"):
        resistance_ohm(kind, 2.0, longest + GRID_UM, TT)


@pytest.mark.parametrize("kind", sorted(KINDS))
def test_width_limits(kind):
    device = KINDS[kind]
    r_ohm = 1.05 * resistance_ohm(kind, device.min_w_um, device.min_l_um, TT)
    assert length_um(kind, r_ohm, device.min_w_um, TT) >= device.min_l_um
    assert resistance_ohm(kind, device.max_w_um, 10.0, TT) > 0
    assert heads_ohm(kind, device.min_w_um, TT) > heads_ohm(kind, device.max_w_um, TT)

    narrow = round(device.min_w_um - GRID_UM, 3)
    with pytest.raises(ValueError, match=f"{kind}: .* ohm .*w = {narrow} um is under the PCell minimum"):
        length_um(kind, r_ohm, narrow, TT)
    with pytest.raises(ValueError, match="under the PCell minimum"):
        resistance_ohm(kind, narrow, 10.0, TT)
    with pytest.raises(ValueError, match="under the PCell minimum"):
        heads_ohm(kind, narrow, TT)

    wide = device.max_w_um + GRID_UM
    with pytest.raises(ValueError, match=f"{kind}: .* ohm .*over the PCell maximum"):
        length_um(kind, 1.0, wide, TT)
    with pytest.raises(ValueError, match="over the PCell maximum"):
        resistance_ohm(kind, wide, 10.0, TT)
    with pytest.raises(ValueError, match="over the PCell maximum"):
        heads_ohm(kind, wide, TT)


def test_temperature_range_of_the_model():
    for temp in resistor.TEMP_RANGE_C:
        assert resistance_ohm("rppd", 2.0, 10.0, dict(TT, temp=temp)) > 0
    for temp in (resistor.TEMP_RANGE_C[0] - 0.5, resistor.TEMP_RANGE_C[1] + 0.5):
        with pytest.raises(ValueError, match="outside the model"):
            resistance_ohm("rppd", 2.0, 10.0, dict(TT, temp=temp))


# GARBLED INPUTS
def test_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="nokit: 100.0 ohm at w = 2.0 um: not a kit resistor"):
        length_um("nokit", 100.0, 2.0, TT)
    for kind in ("nokit", "RPPD", None):
        with pytest.raises(ValueError, match="not a kit resistor"):
            resistance_ohm(kind, 2.0, 10.0, TT)


@pytest.mark.parametrize("value", [0, -1.0, math.nan, math.inf, -math.inf, "100", None, True])
def test_garbled_numbers_are_refused(value):
    with pytest.raises(ValueError, match=r"rppd: .*r_ohm = "):
        length_um("rppd", value, 2.0, TT)
    with pytest.raises(ValueError, match=r"rppd: .*w_um = "):
        length_um("rppd", 100.0, value, TT)
    with pytest.raises(ValueError, match=r"rppd: .*w_um = "):
        resistance_ohm("rppd", value, 10.0, TT)
    with pytest.raises(ValueError, match=r"rppd: .*l_um = "):
        resistance_ohm("rppd", 2.0, value, TT)


@pytest.mark.parametrize("corner", [None, "tt", {}, dict(TT, res="nokit"), {k: v for k, v in TT.items() if k != "res"},
                                    dict(TT, temp=math.nan), dict(TT, temp="27"), dict(TT, temp=None)])
def test_garbled_corner_is_refused(corner):
    with pytest.raises(ValueError, match="rppd: .*corner"):
        resistance_ohm("rppd", 2.0, 10.0, corner)
    with pytest.raises(ValueError, match="rppd: .*corner"):
        length_um("rppd", 100.0, 2.0, corner)


def test_switch_bias_resistor_holds_10_kohm_at_every_corner():
    from telstep import devices
    values = {name: resistor.resistance_ohm("rhigh", devices.BIAS_RES_W_UM, devices.BIAS_RES_L_UM, corner)
              for name, corner in corners.load().items()}
    assert min(values.values()) >= 10e3, values
    assert values["ff_cold"] == pytest.approx(14.5e3, rel=0.01)
