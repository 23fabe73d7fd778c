import math

import pytest

from telstep import corners, ngspice
from telstep.equations import capacitor
from telstep.equations.capacitor import (GRID_UM, bottom_plate_ff, capacitance_ff, parasitic_fraction, pcell_ff,
                                         side_um)

CORNERS = corners.load()
TT = CORNERS["tt"]
SIZES = [(2.0, 2.0), (20.0, 20.0), (60.0, 35.0)]
LARGEST_SIDE_UM = 72.965


def _ngspice_ff(folder, corner):
    circuit = "".join(f"X{index} p{index} 0 cap_cmim w={w_um}u l={l_um}u\nV{index} p{index} 0 dc 0 ac 1\n"
                      for index, (w_um, l_um) in enumerate(SIZES))
    vectors = tuple(f"i(v{index})" for index in range(len(SIZES)))
    job = ngspice.Job(name="cmim", corner=corner, circuit=circuit, states=(ngspice.State("zero"),),
                      analysis="ac lin 1 1e9 1e9", vectors=vectors, points=1)
    data = ngspice.run_job(job, folder).data["zero"]
    return [(-data[vector][0]).imag / (2 * math.pi * 1e9) * 1e15 for vector in vectors]


# AGAINST NGSPICE
@pytest.mark.parametrize("name", sorted(CORNERS))
def test_equation_matches_kit_subcircuit(tmp_path, name):
    corner = CORNERS[name]
    simulated = _ngspice_ff(str(tmp_path), corner)
    for (w_um, l_um), ff in zip(SIZES, simulated):
        assert capacitance_ff(w_um, l_um, corner) == pytest.approx(ff, rel=0.005), (w_um, l_um)


def test_corners_move_in_order():
    typical = capacitance_ff(20.0, 20.0, TT)
    assert capacitance_ff(20.0, 20.0, dict(TT, cap="wcs")) > typical
    assert capacitance_ff(20.0, 20.0, dict(TT, cap="bcs")) < typical


# BOTTOM PLATE BY HAND
def test_parasitic_fraction_by_hand():
    # MIM 20 um x 20 um, Metal5 plate 0.6 um beyond it on every side: 21.2 um x 21.2 um
    # plate area 449.44 um2 x 7.136 aF/um2 = 3207.2 aF
    # plate perimeter 84.8 um x 27.527 aF/um = 2334.3 aF
    # bottom plate 5.5415 fF
    # cmim at tt: 400 um2 x 1.5 fF/um2 + 80 um x 0.04 fF/um = 603.2 fF
    # fraction 5.5415 / 603.2 = 0.009187
    assert bottom_plate_ff(20.0, 20.0) == pytest.approx(5.5415, abs=1e-4)
    assert capacitance_ff(20.0, 20.0, TT) == pytest.approx(603.2, abs=1e-9)
    assert parasitic_fraction(20.0, 20.0, TT) == pytest.approx(0.009187, abs=1e-6)


def test_plate_follows_each_side():
    assert bottom_plate_ff(10.0, 40.0) == pytest.approx(bottom_plate_ff(40.0, 10.0))
    assert bottom_plate_ff(10.0, 40.0) > bottom_plate_ff(10.0, 20.0)


# SIDE OF A SQUARE
@pytest.mark.parametrize("name", sorted(CORNERS))
@pytest.mark.parametrize("c_ff", [5.0, 150.0, 2500.0])
def test_side_gives_capacitance_within_grid(name, c_ff):
    corner = CORNERS[name]
    side = side_um(c_ff, corner)
    assert abs(side / GRID_UM - round(side / GRID_UM)) < 1e-6
    half_step = (capacitance_ff(side + GRID_UM, side + GRID_UM, corner) - capacitance_ff(side, side, corner)) / 2
    assert abs(capacitance_ff(side, side, corner) - c_ff) <= half_step * (1 + 1e-9)


# REFUSALS AT THE LIMITS
def test_smallest_side():
    smallest = capacitor.smallest_side_um()
    assert smallest == 1.145
    c_ff = capacitance_ff(smallest, smallest, TT)
    assert side_um(c_ff, TT) == smallest
    under = 2 * c_ff - capacitance_ff(smallest + GRID_UM, smallest + GRID_UM, TT)
    with pytest.raises(ValueError, match=r"cap_cmim: .* fF at tt: 1.14 um x 1.14 um is 1.2996 um2, under the 1.3 um2"):
        side_um(under, TT)
    for w_um, l_um in ((1.135, 10.0), (10.0, 1.135)):
        with pytest.raises(ValueError, match="under the PCell minimum"):
            capacitance_ff(w_um, l_um, TT)
        with pytest.raises(ValueError, match="under the PCell minimum"):
            bottom_plate_ff(w_um, l_um)
    assert capacitance_ff(1.14, 10.0, TT) > 0


def test_mim_area_just_under_drc_minimum_is_refused():
    # MIM.f: 1.14 x 1.14 um is 1.2996 um2, 1.14 x 1.145 um is 1.3053 um2
    with pytest.raises(ValueError, match="under the 1.3 um2 of DRC rule MIM.f"):
        capacitance_ff(1.14, 1.14, TT)
    assert capacitance_ff(1.14, 1.145, TT) > 0


def test_largest_side():
    largest = LARGEST_SIDE_UM
    assert pcell_ff(largest, largest) <= capacitor.PCELL_MAX_FF < pcell_ff(largest + GRID_UM, largest + GRID_UM)
    for corner in CORNERS.values():
        c_ff = capacitance_ff(largest, largest, corner)
        assert side_um(c_ff, corner) == largest
        over = 2 * c_ff - capacitance_ff(largest - GRID_UM, largest - GRID_UM, corner)
        with pytest.raises(ValueError, match=r"cap_cmim: .* fF at .*over its Cmax of 8000 fF"):
            side_um(over, corner)
    with pytest.raises(ValueError, match="over its Cmax"):
        capacitance_ff(largest, largest + GRID_UM, TT)
    with pytest.raises(ValueError, match="over its Cmax"):
        bottom_plate_ff(largest + GRID_UM, largest)


# GARBLED INPUTS
@pytest.mark.parametrize("value", [0, -1.0, math.nan, math.inf, -math.inf, "100", None, True])
def test_garbled_numbers_are_refused(value):
    with pytest.raises(ValueError, match="cap_cmim: .*c_ff = "):
        side_um(value, TT)
    with pytest.raises(ValueError, match="cap_cmim: .*w_um = "):
        capacitance_ff(value, 10.0, TT)
    with pytest.raises(ValueError, match="cap_cmim: .*l_um = "):
        capacitance_ff(10.0, value, TT)
    with pytest.raises(ValueError, match="cap_cmim: .*w_um = "):
        bottom_plate_ff(value, 10.0)
    with pytest.raises(ValueError, match="cap_cmim: .*l_um = "):
        parasitic_fraction(10.0, value, TT)


@pytest.mark.parametrize("corner", [None, "tt", {}, dict(TT, cap="nokit"), {k: v for k, v in TT.items() if k != "cap"},
                                    dict(TT, temp=math.inf), dict(TT, temp="27"), dict(TT, temp=None)])
def test_garbled_corner_is_refused(corner):
    with pytest.raises(ValueError, match="cap_cmim: .*corner"):
        capacitance_ff(10.0, 10.0, corner)
    with pytest.raises(ValueError, match="cap_cmim: .*corner"):
        side_um(100.0, corner)
    with pytest.raises(ValueError, match="cap_cmim: .*corner"):
        parasitic_fraction(10.0, 10.0, corner)
