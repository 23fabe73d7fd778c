import math
import os

import numpy as np
import pytest
import skrf

from conftest import CASES, TT
from telstep import ngspice, nport

NPORT = os.path.join(CASES, "nport")
CORNER = dict(TT, res="typ", cap="typ")


def _run(cell, rf, tmp_path):
    with open(os.path.join(NPORT, f"{cell}.spice")) as stream:
        text = stream.read()
    result = ngspice.run_job(nport.job(cell, text, CORNER, rf=rf), str(tmp_path))
    return nport.networks(result, cell, len(rf))["pass"]


def test_one_port_by_hand(tmp_path):
    network = _run("shunt_cap", ("A",), tmp_path)
    y_z0 = 1j * 2 * math.pi * network.f * 100e-15 * 50
    assert network.s[:, 0, 0] == pytest.approx((1 - y_z0) / (1 + y_z0), abs=1e-6)


def test_two_port_by_hand_with_its_ports_in_order(tmp_path):
    network = _run("ell", ("P1", "P2"), tmp_path)
    # into P1: 25 + 100 || 50; into P2: 100 || 75; S21 from the divider
    z_in1, z_in2 = 25 + 100 * 50 / 150, 100 * 75 / 175
    s21 = 2 * (100 * 50 / 150) / (z_in1 + 50)
    assert network.s[0, 0, 0].real == pytest.approx((z_in1 - 50) / (z_in1 + 50), abs=1e-6)
    assert network.s[0, 1, 1].real == pytest.approx((z_in2 - 50) / (z_in2 + 50), abs=1e-6)
    assert network.s[0, 1, 0].real == pytest.approx(s21, abs=1e-6)


def test_touchstone_round_trip(tmp_path):
    network = skrf.Network(frequency=skrf.Frequency(12, 16, 17, unit="ghz"),
                           s=np.full((17, 2, 2), 0.1 + 0.2j), z0=50)
    path = nport.touchstone_path(str(tmp_path), "tt", "tpad_16db", "pass")
    back = nport.write(network, path)
    assert path.endswith("tt/tpad_16db_pass.s2p") and np.allclose(back.s, network.s)


@pytest.mark.parametrize("case, ports, message", [
    ("garbled.s2p", 2, "can't read Touchstone"),
    ("none.s2p", 2, "missing Touchstone"),
])
def test_bad_touchstone_fails(case, ports, message):
    with pytest.raises(nport.NportError, match=message):
        nport.read(os.path.join(NPORT, case), ports)


def test_touchstone_of_other_size_fails(tmp_path):
    network = skrf.Network(frequency=skrf.Frequency(12, 16, 9, unit="ghz"), s=np.zeros((9, 2, 2)), z0=50)
    path = str(tmp_path / "short.s2p")
    network.write_touchstone(str(tmp_path / "short"))
    with pytest.raises(nport.NportError, match="9 points"):
        nport.read(path, 2)
    with pytest.raises(nport.NportError, match="2 ports"):
        nport.read(path, 3)


def test_state_on_a_line_the_cell_lacks_fails(monkeypatch):
    monkeypatch.setitem(nport.STATES, "spdt", {"p0": ("G0", "GX")})
    text = open(os.path.join(os.path.dirname(CASES), "..", "cells", "spdt.spice")).read()
    with pytest.raises(nport.NportError, match="state p0 drives GX"):
        nport.job("spdt", text, CORNER)


def test_netlist_without_its_rf_port_fails():
    with pytest.raises(nport.NportError, match="has no port TB"):
        nport.circuit("tpad_16db", ".subckt tpad_16db TA VSS\n.ends\n")
    with pytest.raises(nport.NportError, match="no .subckt tpad_16db"):
        nport.circuit("tpad_16db", ".subckt other TA TB VSS\n.ends\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(nport.NportError, match="can't read the netlist"):
        nport.extract(["tpad_16db"], str(tmp_path), str(tmp_path / "out"), str(tmp_path / "runs"))


def test_junctions_without_isolbox_records_fail(tmp_path):
    (tmp_path / "tpad_16db.spice").write_text(".subckt tpad_16db TA TB VSS\n.ends tpad_16db\n")
    with pytest.raises(nport.NportError, match="tpad_16db: can't read isolbox records"):
        nport.extract(["tpad_16db"], str(tmp_path), str(tmp_path / "out"), str(tmp_path / "runs"), gds=str(tmp_path))


def test_junctions_join_the_recorded_nets(tmp_path):
    (tmp_path / "cell.isolbox.json").write_text('[{"name": "x_iso", "body": "x_body", "ring": "x_ring", '
                                               '"substrate": "VSS", "l_um": 2.0, "w_um": 3.0, "box": [0, 0, 2, 3]}]')
    text = ".subckt cell A VSS\nX1 A x_body x_ring VSS nothing\n.ends cell\n"
    joined = nport._with_isolboxes("cell", text, str(tmp_path))
    assert "Xx_iso x_body x_ring VSS isolbox l=2u w=3u" in joined.splitlines()
