import math
import os
from dataclasses import replace

import numpy as np
import pytest
import skrf

from conftest import CASES, ROOT
from telstep import cascade, design

FREQUENCY = skrf.Frequency(12, 16, 17, unit="ghz")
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


def _pads_db(sized, pad_db=0.5):
    # the ideal pads' loss, whatever the design's targets
    return pad_db * len(sized.pads)


def _network(s):
    s = np.asarray(s, complex)
    return skrf.Network(frequency=FREQUENCY, s=np.broadcast_to(s, (len(FREQUENCY),) + s.shape).copy(), z0=50)


def _switch(ports, through):
    """Ideal switch: each pair in `through` passes, every other port is matched."""
    s = np.zeros((ports, ports))
    for a, b in through:
        s[a, b] = s[b, a] = 1
    return _network(s)


def _attenuator(db, reflect=0.0):
    k = 10 ** (-db / 20)
    return _network([[reflect, k], [k, 0]])


def _shunt(ohm):
    return _network([[(ohm - 50) / (ohm + 50)]])


def _ideal(shunt_on_ohm=(1e12, 1e12), pad_db=0.5, reflect=0.0):
    networks = {("spdt", "p0"): _switch(3, [(0, 1)]), ("spdt", "p1"): _switch(3, [(0, 2)])}
    for state, (a, c) in {"ac": (0, 2), "ad": (0, 3), "bc": (1, 2), "bd": (1, 3)}.items():
        networks[("dpdt", state)] = _switch(4, [(a, c)])
    for name, db in TEES.items():
        networks[(name, "pass")] = _attenuator(db, reflect)
    for name, ohm in zip(("shunt_0p5db", "shunt_1db"), shunt_on_ohm):
        networks[(name, "off")] = _network([[1.0]])
        networks[(name, "on")] = _shunt(ohm)
    for name in ("pad_in", "pad_out"):
        networks[(name, "pass")] = _attenuator(pad_db)
    return networks


def _loss(network):
    return -20 * np.log10(abs(network.s[:, 1, 0]))


def test_reference_state_passes_only_the_pads(either):
    chain = cascade.chain(_ideal(), either, cascade.reference(either))
    assert _loss(chain) == pytest.approx(_pads_db(either), abs=1e-9)
    assert np.all(abs(chain.s[:, 0, 0]) < 1e-9)


@pytest.mark.parametrize("order", [(16, 2, 8, 4), (4, 8, 2, 16), (2, 4, 8, 16)])
def test_each_steered_bit_adds_its_own_loss(either, order):
    ordered = replace(either, order=tuple(float(weight) for weight in order))
    pads = _pads_db(either)
    for name, db in TEES.items():
        attenuating = dict(cascade.reference(ordered), **{name: True})
        assert _loss(cascade.chain(_ideal(), ordered, attenuating)) == pytest.approx(pads + db, abs=1e-9), name
    every = {name: name in TEES for name in either.cells}
    assert _loss(cascade.chain(_ideal(), ordered, every)) == pytest.approx(pads + 30.0, abs=1e-9)


def test_shunt_bit_loss_by_hand(sized):
    # 100 ohm across the line between two 50 ohm ends: S21 = 2 R / (2 R + Z0) = 0.8
    attenuating = dict(cascade.reference(sized), shunt_1db=True)
    chain = cascade.chain(_ideal(shunt_on_ohm=(1e12, 100.0), pad_db=1e-12), sized, attenuating)
    assert _loss(chain) == pytest.approx(-20 * math.log10(0.8), abs=1e-6)


def test_reflection_of_a_steered_bit_reaches_the_input_only_when_selected(sized):
    networks = _ideal(pad_db=1e-12, reflect=0.2)
    assert np.all(abs(cascade.chain(networks, sized, cascade.reference(sized)).s[:, 0, 0]) < 1e-9)
    first = sized.order[0]
    attenuating = dict(cascade.reference(sized), **{design.cell_name(first, "steered_tee"): True})
    assert abs(cascade.chain(networks, sized, attenuating).s[0, 0, 0]) == pytest.approx(0.2, abs=1e-9)


def test_missing_state_fails(sized):
    networks = _ideal()
    del networks[("dpdt", "ac")]
    with pytest.raises(cascade.CascadeError, match="dpdt in state ac"):
        cascade.chain(networks, sized, cascade.reference(sized))


def test_return_loss_off_the_sweep_fails():
    with pytest.raises(cascade.CascadeError, match="not a point"):
        cascade.return_loss_db(_attenuator(1.0), 16.1e9)


def test_report_without_touchstone_files_fails(tmp_path, capsys):
    assert cascade.main(["--touchstone", str(tmp_path)]) == 1
    assert "missing Touchstone file" in capsys.readouterr().err
