import math

import numpy as np
import pytest
import skrf as rf

from telstep.equations import network


def test_hand_calculation_of_the_16_db_tee():
    k = 10 ** (16 / 20)                         # 6.30957
    r1, r2 = network.tee_ideal(16)
    assert r1 == pytest.approx(50 * (k - 1) / (k + 1), rel=1e-12)
    assert r1 == pytest.approx(36.3193, abs=1e-4)
    assert r2 == pytest.approx(16.2573, abs=1e-4)
    assert network.tee(16, 50, 0) == (r1, r2)


def _paths(r1, r2, ron, z0=50.0):
    media = rf.media.DefinedGammaZ0(rf.Frequency(14, 14, 1, unit="ghz"), z0=z0)
    switch = media.resistor(ron) if ron else media.line(0, "m")
    reference = switch ** switch
    attenuating = switch ** media.resistor(r1) ** media.shunt_resistor(r2) ** media.resistor(r1) ** switch
    return reference, attenuating


@pytest.mark.parametrize("attenuation", [2.0, 4.0, 8.0, 16.0])
@pytest.mark.parametrize("ron", [0.0, 5.0, 9.844, 14.7])
def test_tee_with_ron_checked_by_scikit_rf(attenuation, ron):
    r1, r2 = network.tee(attenuation, 50, ron)
    reference, attenuating = _paths(r1, r2, ron)
    relative = 20 * np.log10(abs(reference.s[0, 1, 0]) / abs(attenuating.s[0, 1, 0]))
    assert relative == pytest.approx(attenuation, abs=1e-9)

    # both states show the reference path's input resistance, Z0 + 2 Ron
    for path in (reference, attenuating):
        s11 = path.s[0, 0, 0]
        assert 50 * (1 + s11) / (1 - s11) == pytest.approx(50 + 2 * ron, abs=1e-9)


def test_ron_raises_both_arms():
    ideal = network.tee_ideal(8)
    with_ron = network.tee(8, 50, 10)
    assert with_ron[0] > ideal[0] and with_ron[1] > ideal[1]


def test_shunt_bit_hand_calculation():
    k = 10 ** (0.5 / 20)
    assert network.shunt(0.5) == pytest.approx(50 / (2 * (k - 1)), rel=1e-12)
    assert network.shunt(0.5) == pytest.approx(421.914, abs=1e-3)
    assert network.shunt(1.0, 50, 39.4) == pytest.approx(204.887 - 39.4, abs=1e-3)


def test_shunt_ron_just_past_the_whole_branch():
    whole = network.shunt(0.5)
    assert network.shunt(0.5, 50, whole - 0.01) == pytest.approx(0.01, abs=1e-9)
    with pytest.raises(network.NetworkError, match="exceeds"):
        network.shunt(0.5, 50, whole + 0.01)


@pytest.mark.parametrize("function", [network.tee, network.tee_ideal, network.shunt])
@pytest.mark.parametrize("attenuation", [0, -2, math.nan, math.inf, "8", None, True])
def test_bad_attenuation_fails(function, attenuation):
    with pytest.raises(network.NetworkError, match="attenuation"):
        function(attenuation)


@pytest.mark.parametrize("z0, ron", [(0, 0), (-50, 0), (math.nan, 0), (50, -1), (50, math.inf), (50, "5")])
def test_bad_z0_or_ron_fails(z0, ron):
    with pytest.raises(network.NetworkError, match="Z0|Ron"):
        network.tee(8, z0, ron)
    with pytest.raises(network.NetworkError, match="Z0|Ron"):
        network.shunt(1, z0, ron)
