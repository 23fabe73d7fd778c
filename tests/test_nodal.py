import numpy as np
import pytest

from telstep import corners, ngspice
from telstep.equations import network, nodal

F = np.array([12e9, 14e9, 16e9])


# HAND CALCULATIONS
def test_resistive_tee_matches_the_closed_form():
    r1, r2 = network.tee_ideal(8)
    net = nodal.Network(F)
    net.resistor("a", "m", r1)
    net.resistor("m", "b", r1)
    net.resistor("m", "0", r2)
    s11, s21, s22 = net.two_port("a", "b")
    assert np.allclose(s21, network.tee_s21(r1, r2, 50.0), rtol=1e-12)
    assert np.allclose(abs(s11), 0, atol=1e-12) and np.allclose(abs(s22), 0, atol=1e-12)
    assert -20 * np.log10(abs(s21[1])) == pytest.approx(8.0, abs=1e-9)


def test_series_impedance_by_hand():
    # S21 = 2 Z0 / (2 Z0 + Z) for a series Z between Z0 ports; 10 ohm and 150 pH at 14 GHz
    net = nodal.Network(F)
    net.series_rl("a", "b", 10.0, 150e-12)
    z = 10.0 + 1j * 2 * np.pi * F * 150e-12
    assert np.allclose(net.two_port("a", "b")[1], 100 / (100 + z), rtol=1e-12)
    # 13.19 ohm of reactance at 14 GHz makes S21 lag, not lead
    assert np.angle(net.two_port("a", "b")[1][1]) < 0


def test_shunt_capacitor_lags_by_hand():
    # S21 = 2 / (2 + j omega C Z0); 100 fF at 14 GHz gives -atan(0.2199) = -12.40 degrees
    net = nodal.Network(F)
    net.capacitor("a", "0", 100e-15)
    net.resistor("a", "b", 1e-6)
    s21 = net.two_port("a", "b")[1][1]
    expected = 2 / (2 + 1j * 2 * np.pi * 14e9 * 100e-15 * 50)
    assert s21 == pytest.approx(expected, rel=1e-6)
    assert np.degrees(np.angle(s21)) == pytest.approx(-12.40, abs=0.01)


def test_block_equals_the_same_elements_stamped_alone():
    conductance = np.array([[0.02, -0.015], [-0.015, 0.02]])
    capacitance = np.array([[30e-15, -10e-15], [-10e-15, 25e-15]])
    blocked = nodal.Network(F)
    blocked.block(["a", "b"], conductance, capacitance)
    apart = nodal.Network(F)
    apart.resistor("a", "b", 1 / 0.015)
    apart.resistor("a", "0", 1 / 0.005)
    apart.resistor("b", "0", 1 / 0.005)
    apart.capacitor("a", "b", 10e-15)
    apart.capacitor("a", "0", 20e-15)
    apart.capacitor("b", "0", 15e-15)
    for first, second in zip(blocked.two_port("a", "b"), apart.two_port("a", "b")):
        assert np.allclose(first, second, rtol=1e-12)


def test_branch_keeps_the_fixed_part_and_adds_its_own():
    base = nodal.Network(F)
    base.resistor("a", "m", 20.0)
    first = base.branch()
    first.resistor("m", "b", 5.0)
    second = base.branch()
    second.resistor("m", "b", 50.0)
    whole = nodal.Network(F)
    whole.resistor("a", "m", 20.0)
    whole.resistor("m", "b", 50.0)
    assert np.allclose(second.two_port("a", "b")[1], whole.two_port("a", "b")[1], rtol=1e-12)
    assert not np.allclose(first.two_port("a", "b")[1], second.two_port("a", "b")[1])


def test_n_port_agrees_with_two_port():
    net = nodal.Network(F)
    net.resistor("a", "m", 13.0)
    net.capacitor("m", "0", 40e-15)
    net.series_rl("m", "b", 2.0, 100e-12)
    s11, s21, s22 = net.two_port("a", "b")
    s = net.n_port(["a", "b"])
    assert np.allclose(s[:, 0, 0], s11) and np.allclose(s[:, 1, 0], s21) and np.allclose(s[:, 1, 1], s22)


# A SECOND SIMULATION
def test_ladder_against_ngspice(tmp_path):
    net = nodal.Network([14e9])
    net.resistor("in", "m1", 12.0)
    net.capacitor("m1", "0", 60e-15)
    net.series_rl("m1", "m2", 1.5, 145e-12)
    net.capacitor("m2", "0", 45e-15)
    net.capacitor("m2", "out", 20e-15)
    net.resistor("m2", "out", 30.0)
    s11, s21, _ = net.two_port("in", "out")
    circuit = "\n".join(["Vp1 in 0 dc 0 ac 1 portnum 1 z0 50", "Vp2 out 0 dc 0 ac 1 portnum 2 z0 50",
                         "R1 in m1 12", "C1 m1 0 60f", "R2 m1 x 1.5", "L1 x m2 145p", "C2 m2 0 45f",
                         "C3 m2 out 20f", "R3 m2 out 30"]) + "\n"
    job = ngspice.Job(name="ladder", corner=corners.load()["tt"], circuit=circuit, states=(ngspice.State("only"),),
                      analysis="sp lin 1 14g 14g", vectors=("s_1_1", "s_2_1"), points=1)
    (result,) = ngspice.run_jobs([job], str(tmp_path), 1)
    assert result.data["only"]["s_2_1"][0] == pytest.approx(s21[0], abs=1e-6)
    assert result.data["only"]["s_1_1"][0] == pytest.approx(s11[0], abs=1e-6)


# BAD INPUT
@pytest.mark.parametrize("stamp", [lambda net: net.resistor("a", "b", 0.0), lambda net: net.resistor("a", "b", -5.0),
                                   lambda net: net.capacitor("a", "b", -1e-15),
                                   lambda net: net.admittance("a", "b", np.nan),
                                   lambda net: net.block(["a", "b"], np.eye(3), np.eye(3)),
                                   lambda net: net.block(["a", "b"], np.eye(2), np.full((2, 2), np.inf))])
def test_garbled_element_fails(stamp):
    with pytest.raises(nodal.NodalError):
        stamp(nodal.Network(F))


def test_port_without_element_fails():
    net = nodal.Network(F)
    net.resistor("a", "b", 50.0)
    with pytest.raises(nodal.NodalError, match="port node c"):
        net.two_port("a", "c")
    with pytest.raises(nodal.NodalError, match="port node c"):
        net.n_port(["a", "c"])


def test_floating_node_is_singular():
    net = nodal.Network(F)
    net.resistor("a", "b", 50.0)
    net.capacitor("x", "y", 0.0)
    with pytest.raises(nodal.NodalError, match="singular"):
        net.two_port("a", "b")


def test_frequencies_must_be_positive():
    with pytest.raises(nodal.NodalError):
        nodal.Network([0.0, 14e9])


# COUPLED BRANCHES
def _pair(mutual_h, reverse=False, ohms=(1.0, 2.0)):
    net = nodal.Network(F)
    second = ("b", "m") if reverse else ("m", "b")
    net.coupled_rl([("a", "m", ohms[0], 100e-12, "first"), (*second, ohms[1], 150e-12, "second")],
                   [[0.0, mutual_h], [mutual_h, 0.0]])
    return net


def test_uncoupled_branches_equal_the_same_stamped_alone():
    alone = nodal.Network(F)
    alone.series_rl("a", "m", 1.0, 100e-12)
    alone.series_rl("m", "b", 2.0, 150e-12)
    for first, second in zip(_pair(0.0).two_port("a", "b"), alone.two_port("a", "b")):
        assert np.allclose(first, second, rtol=1e-12)


@pytest.mark.parametrize("reverse, sign", [(False, 1), (True, -1)])
def test_series_aiding_and_opposing_by_hand(reverse, sign):
    # in series the pair is one R-L of L1 + L2 + 2M, or L1 + L2 - 2M with the second branch turned round
    z = 3.0 + 1j * 2 * np.pi * F * (250e-12 + sign * 2 * 20e-12)
    assert np.allclose(_pair(20e-12, reverse).two_port("a", "b")[1], 100 / (100 + z), rtol=1e-12)


@pytest.mark.parametrize("ohms", [(1.0, 2.0), (2.0, 1.0)])
def test_dissipation_splits_by_branch_in_both_orders(ohms):
    net = _pair(-10e-12, ohms=ohms)
    powers = net.dissipated(net.voltages("a", "b"))
    # one current through both, so each branch takes its share of 3 ohm
    assert powers["first"] / powers["second"] == pytest.approx(ohms[0] / ohms[1], rel=1e-9)
    total = powers["first"] + powers["second"]
    current = net.voltages("a", "b")[:, net.nodes["b"]] / 50.0
    assert total == pytest.approx(0.5 * 3.0 * np.abs(current) ** 2, rel=1e-9)


@pytest.mark.parametrize("mutual", [np.zeros((3, 3)), [[0.0, 1e-12], [2e-12, 0.0]], [[1e-12, 0.0], [0.0, 0.0]],
                                    [[0.0, 130e-12], [130e-12, 0.0]]])
def test_garbled_or_impossible_coupling_fails(mutual):
    net = nodal.Network(F)
    with pytest.raises(nodal.NodalError):
        net.coupled_rl([("a", "m", 1.0, 100e-12, "x"), ("m", "b", 1.0, 150e-12, "y")], mutual)


@pytest.mark.parametrize("ohm, henry", [(0.0, 100e-12), (1.0, -1e-12)])
def test_coupled_branch_without_resistance_or_inductance_fails(ohm, henry):
    net = nodal.Network(F)
    with pytest.raises(nodal.NodalError):
        net.coupled_rl([("a", "m", ohm, henry, "x"), ("m", "b", 1.0, 150e-12, "y")], np.zeros((2, 2)))


def test_coupled_ladder_against_ngspice(tmp_path):
    # two spirals' series branches in one chain with switch-like loads, k = -0.06 as in the core's rows
    mutual = -0.06 * np.sqrt(145e-12 * 120e-12)
    net = nodal.Network([14e9])
    net.coupled_rl([("in", "m1", 1.3, 145e-12, "first"), ("m2", "out", 1.1, 120e-12, "second")],
                   [[0.0, mutual], [mutual, 0.0]])
    net.capacitor("m1", "0", 60e-15)
    net.resistor("m1", "m2", 12.0)
    net.capacitor("m2", "0", 45e-15)
    s11, s21, _ = net.two_port("in", "out")
    circuit = "\n".join(["Vp1 in 0 dc 0 ac 1 portnum 1 z0 50", "Vp2 out 0 dc 0 ac 1 portnum 2 z0 50",
                         "L1 in x1 145p", "R1 x1 m1 1.3", "C1 m1 0 60f", "R2 m1 m2 12", "C2 m2 0 45f",
                         "L2 m2 x2 120p", "R3 x2 out 1.1", "K1 L1 L2 -0.06"]) + "\n"
    job = ngspice.Job(name="coupled", corner=corners.load()["tt"], circuit=circuit, states=(ngspice.State("only"),),
                      analysis="sp lin 1 14g 14g", vectors=("s_1_1", "s_2_1"), points=1)
    (result,) = ngspice.run_jobs([job], str(tmp_path), 1)
    assert result.data["only"]["s_2_1"][0] == pytest.approx(s21[0], abs=1e-6)
    assert result.data["only"]["s_1_1"][0] == pytest.approx(s11[0], abs=1e-6)
    # and the coupling is seen: without it S21 moves by far more than the agreement
    alone = nodal.Network([14e9])
    alone.series_rl("in", "m1", 1.3, 145e-12)
    alone.series_rl("m2", "out", 1.1, 120e-12)
    alone.capacitor("m1", "0", 60e-15)
    alone.resistor("m1", "m2", 12.0)
    alone.capacitor("m2", "0", 45e-15)
    assert abs(alone.two_port("in", "out")[1][0] - s21[0]) > 1e-4
