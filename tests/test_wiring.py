import os
import shutil

import pytest

from conftest import CASES
from telstep import wiring

WIRING = os.path.join(CASES, "wiring")


def _line(name="line.spice"):
    return wiring.read(os.path.join(WIRING, name), "line")


# ONE NETLIST
def test_port_net_follows_the_wiring_resistors():
    netlist = _line()
    a = wiring.port_capacitance(netlist, "A")
    # VSS and the node behind rhigh load A; Z and mid lie across the resistors; A to A is no load
    assert a.total_ff == pytest.approx(2.99)
    assert a.to_ports_ff == pytest.approx({"VSS": 1.99})
    assert a.across_ff == pytest.approx(1.0)
    z = wiring.port_capacitance(netlist, "Z")
    assert (z.total_ff, z.across_ff) == (pytest.approx(3.01), pytest.approx(0.6))


def test_node_behind_a_signal_resistor_is_not_load_but_one_behind_rhigh_is(tmp_path):
    text = open(os.path.join(WIRING, "line.spice")).read()
    (tmp_path / "line.spice").write_text(text.replace("X2 g A VSS rhigh", "X2 g A VSS rppd"))
    a = wiring.port_capacitance(wiring.read(str(tmp_path / "line.spice"), "line"), "A")
    assert a.total_ff == pytest.approx(1.99) and a.across_ff == pytest.approx(2.0)


def test_port_just_under_passes_and_just_over_fails():
    found = {row.port: row for row in wiring.rows("line", WIRING, WIRING, ports=("A", "Z"))}
    assert found["A"].passed and not found["Z"].passed
    assert found["Z"].added_ff == pytest.approx(3.01)


@pytest.mark.parametrize("case, message", [
    ("garbled_value.spice", "can't read the value '1.2ff'"),
    ("short_line.spice", "needs two nodes and a value"),
    ("no_ends.spice", "no whole .subckt line"),
    ("shorted_ports.spice", "ports A and Z are one net"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.port_capacitance(_line(case), "A")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="can't read the extracted netlist"):
        wiring.rows("tpad_16db", str(tmp_path), str(tmp_path))


def test_port_that_the_cell_lacks_fails():
    with pytest.raises(wiring.WiringError, match="line has no port TA"):
        wiring.port_capacitance(_line(), "TA")


def test_cell_with_no_known_ports_fails():
    with pytest.raises(wiring.WiringError, match="no RF ports are known"):
        wiring.rows("nocell", WIRING, WIRING)


# A COMPOSITE LESS ITS SWITCH CELLS
def _composite(tmp_path, farad):
    folder = tmp_path / "extracted"
    shutil.copytree(os.path.join(WIRING, "cells"), folder)
    text = (folder / "composite.spice").read_text().replace("Cw0 P VSS 4.5e-15", f"Cw0 P VSS {farad}")
    (folder / "composite.spice").write_text(text)
    return wiring.rows("composite", str(folder), WIRING, ports=("P",))[0]


@pytest.mark.parametrize("farad, passed", [("4.48e-15", True), ("4.5e-15", False)])
def test_composite_is_judged_on_what_it_adds(tmp_path, farad, passed):
    row = _composite(tmp_path, farad)
    assert row.switch_ff == pytest.approx(1.49)
    assert row.added_ff == pytest.approx(float(farad) * 1e15 - 1.49)
    assert row.passed is passed


def test_composite_without_its_switch_extraction_fails(tmp_path):
    folder = tmp_path / "extracted"
    shutil.copytree(os.path.join(WIRING, "cells"), folder)
    (folder / "sw_shunt.spice").unlink()
    with pytest.raises(wiring.WiringError, match="sw_shunt.spice"):
        wiring.rows("composite", str(folder), WIRING, ports=("P",))


def test_cli_exit_codes(tmp_path, capsys):
    assert wiring.main(["tpad_16db", "--extracted", str(tmp_path)]) == 2
    assert "can't read the extracted netlist" in capsys.readouterr().err
