import math
import os
import shutil
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES, ROOT
from telstep import cascade, core, decode, design, nport
from telstep.devices import INDUCTOR_CELLS
from test_cascade import FREQUENCY, _attenuator, _ideal, _network, _pads_db

TEES = {"tpad_2db": 2.0, "tpad_4db": 4.0, "tpad_8db": 8.0, "tpad_16db": 16.0}


@pytest.fixture(scope="module")
def sized():
    return design.load(os.path.join(ROOT, "design", "ku_dsa.sized.toml"))


# the committed design leaves the end pads out; the case adds 0.5 dB at each end
@pytest.fixture(scope="module", params=[os.path.join(ROOT, "design", "ku_dsa.sized.toml"),
                                        os.path.join(CASES, "design", "with_pads.toml")],
                ids=["committed", "with_pads"])
def either(request):
    return design.load(request.param)


def _core_networks(suffix=""):
    """Ideal leaves keyed as the bench keys them: switches and shunt bits per level, passives once."""
    networks = {}
    for (cell, state), network in _ideal().items():
        passive = nport.states_of(cell) is nport.PASSIVE
        networks[(cell, state if passive else state + suffix)] = network
    for cell in INDUCTOR_CELLS:
        networks[(cell, "pass")] = _attenuator(0.0)
    return networks


def _loss(network):
    return -20 * np.log10(abs(network.s[:, 1, 0]))


# BY HAND: TWO MATCHED ATTENUATORS AND A LINE
def test_attenuators_and_a_line_by_hand():
    line = _network([[0, np.exp(-1j * math.radians(30))], [np.exp(-1j * math.radians(30)), 0]])
    instances = [core.Instance("x1", "pad_in", {"A": "RFIN", "Z": "n1", "VSS": "VSS"}),
                 core.Instance("x2", "ind_in", {"A": "n1", "Z": "n2", "VSS": "VSS"}),
                 core.Instance("x3", "pad_out", {"A": "n2", "Z": "RFOUT", "VSS": "VSS"})]
    network = cascade.connect(instances, {"x1": _attenuator(3.0), "x2": line, "x3": _attenuator(6.0)})
    assert _loss(network) == pytest.approx(9.0, abs=1e-9)
    assert np.degrees(np.angle(network.s[:, 1, 0])) == pytest.approx(-30.0, abs=1e-9)
    assert np.all(abs(network.s[:, 0, 0]) < 1e-12)


def test_open_net_is_refused():
    instances = [core.Instance("x1", "pad_in", {"A": "RFIN", "Z": "n1", "VSS": "VSS"}),
                 core.Instance("x2", "pad_out", {"A": "n2", "Z": "RFOUT", "VSS": "VSS"})]
    with pytest.raises(cascade.CascadeError, match="one port only"):
        cascade.connect(instances, {"x1": _attenuator(3.0), "x2": _attenuator(6.0)})


# THE CORE'S PORT MAP AND THE DECODE TABLE
@pytest.mark.parametrize("order", [(16, 2, 8, 4), (4, 8, 2, 16), (2, 16, 4, 8)])
def test_every_code_of_an_ideal_core(either, order):
    """Ideal switches, thru inductors, matched T's of their weight and any 0.5 dB pads; the shunt bits are
    open in both states, so every code reads its steered bits plus the pads."""
    ordered = replace(either, order=tuple(float(weight) for weight in order))
    networks = _core_networks()
    for name in ("shunt_0p5db", "shunt_1db"):
        networks[(name, "on")] = _network([[1.0]])
    for code in range(64):
        network = cascade.core_network(networks, ordered, decode.line_levels(ordered, code))
        steered = sum(weight for index, weight in enumerate((0.5, 1, 2, 4, 8, 16)) if code >> index & 1 and index >= 2)
        assert _loss(network) == pytest.approx(_pads_db(either) + steered, abs=1e-9), code


def test_level_suffix_picks_the_deep_networks(either):
    networks = _core_networks("_deep")
    levels = decode.line_levels(either, 0)
    assert _loss(cascade.core_network(networks, either, levels, "_deep")) == \
        pytest.approx(_pads_db(either), abs=1e-9)
    with pytest.raises(cascade.CascadeError, match="in state off$"):
        cascade.core_network(networks, either, levels, "")


def test_lines_that_match_no_state_fail(sized):
    levels = dict(decode.line_levels(sized, 0), DAAD=True)
    with pytest.raises(cascade.CascadeError, match="xdpdt_a"):
        cascade.core_network(_core_networks(), sized, levels)


# ERRORS OF THE CASCADE AGAINST THE CHAIN
def _pair(db, deg, where=(5, 3)):
    chain = np.full((64, 17), 0.3 * np.exp(-1j * 0.7))
    cascaded = chain.copy()
    cascaded[where] *= 10 ** (db / 20) * np.exp(1j * math.radians(deg))
    return cascaded, chain


@pytest.mark.parametrize("db, deg", [(0.2001, 0.0), (0.0, 2.001), (-0.2001, -2.001)])
def test_just_past_each_limit_is_reported(db, deg):
    worst_db, worst_deg = cascade.errors(*_pair(db, deg))
    assert worst_db == pytest.approx(abs(db), rel=1e-9, abs=1e-12)
    assert worst_deg == pytest.approx(abs(deg), rel=1e-9, abs=1e-12)
    assert worst_db > 0.2 or worst_deg > 2


@pytest.mark.parametrize("first, second", [((0.05, 1.5), (0.15, 0.5)), ((0.15, 0.5), (0.05, 1.5))])
def test_worst_of_unequal_errors_in_both_orders(first, second):
    cascaded, chain = _pair(*first, where=(2, 1))
    cascaded[40, 16] = chain[40, 16] * 10 ** (second[0] / 20) * np.exp(1j * math.radians(second[1]))
    assert cascade.errors(cascaded, chain) == pytest.approx((0.15, 1.5), rel=1e-9)


def test_phase_error_wraps():
    cascaded, chain = _pair(0.0, 359.0)
    assert cascade.errors(cascaded, chain)[1] == pytest.approx(1.0, rel=1e-9)


def test_shapes_and_zeros_fail():
    cascaded, chain = _pair(0.1, 1.0)
    with pytest.raises(cascade.CascadeError, match="shape"):
        cascade.errors(cascaded[:63], chain)
    cascaded[0, 0] = 0
    with pytest.raises(cascade.CascadeError, match="zero"):
        cascade.errors(cascaded, chain)


# TOUCHSTONE FILES OF THE BENCH
def _write_core(folder, corner, sized):
    for (cell, state), network in _core_networks().items():
        nport.write(network, nport.touchstone_path(os.path.join(folder, "touchstone"), corner, cell, state))
    for (cell, state), network in _core_networks("_deep").items():
        nport.write(network, nport.touchstone_path(os.path.join(folder, "touchstone"), corner, cell, state))


def test_written_cells_load_back(tmp_path, either):
    _write_core(str(tmp_path), "tt", either)
    networks = cascade.load_core(str(tmp_path), "tt", either)
    # a pad the design leaves out is not loaded
    written = {**_core_networks(), **_core_networks("_deep")}
    assert set(networks) == {key for key in written if key[0] not in design.PAD_NAMES or key[0] in either.pads}
    assert _loss(cascade.core_network(networks, either, decode.line_levels(either, 63), "_deep")) == \
        pytest.approx(_pads_db(either) + 30.0, abs=1e-6)


def test_missing_touchstone_file_fails(tmp_path, sized):
    _write_core(str(tmp_path), "tt", sized)
    os.remove(nport.touchstone_path(str(tmp_path / "touchstone"), "tt", "dpdt", "bd_deep"))
    with pytest.raises(nport.NportError, match="missing Touchstone file"):
        cascade.load_core(str(tmp_path), "tt", sized)


def test_garbled_touchstone_file_fails(tmp_path, sized):
    _write_core(str(tmp_path), "tt", sized)
    path = nport.touchstone_path(str(tmp_path / "touchstone"), "tt", "tpad_8db", "pass")
    with open(path) as stream:
        lines = stream.read().splitlines()
    lines[-3] = "1.4e10 0.1 zero"
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    with pytest.raises(nport.NportError, match="tpad_8db"):
        cascade.load_core(str(tmp_path), "tt", sized)


def test_bench_without_signoff_variables_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert cascade.main(["--bench"]) == 2
    assert "no netlist" in capsys.readouterr().err
