import pytest

from telstep.junctions import JunctionError, add_isolboxes

NETLIST = """* cell, extracted by Magic
.subckt cell A Z G VDD VSS
X0 A gate Z x0_body sg13_lv_nmos w=4u l=0.13u
X1 VDD well_1_20_16_80_dw VSS rhigh l=5u w=0.5u
X2 VDD x1_ring VSS rhigh l=5u w=0.5u
X3 A gate Z x1_body sg13_lv_nmos w=4u l=0.13u
Cw0 A VSS 1e-16
.ends cell
"""


def _record(name, box, ring):
    return {"name": f"{name}_iso", "body": f"{name}_body", "ring": ring, "substrate": "VSS",
            "l_um": 13.28, "w_um": 8.7, "box": box}


def test_rings_by_name_and_by_well_corner():
    records = [_record("x0", [1.0, 16.0, 14.0, 25.0], "x0_ring"), _record("x1", [1.0, 0.0, 14.0, 9.0], "x1_ring")]
    text, added = add_isolboxes(NETLIST, records)
    assert added == ["Xx0_iso x0_body well_1_20_16_80_dw VSS isolbox l=13.28u w=8.7u",
                     "Xx1_iso x1_body x1_ring VSS isolbox l=13.28u w=8.7u"]
    lines = text.splitlines()
    assert lines[-1] == ".ends cell"
    assert lines[-5:-1] == added + [".nodeset v(well_1_20_16_80_dw)={vdd} v(x0_body)=0",
                                    ".nodeset v(x1_ring)={vdd} v(x1_body)=0"]


def test_well_outside_every_box_fails():
    with pytest.raises(JunctionError):
        add_isolboxes(NETLIST, [_record("x0", [20.0, 16.0, 30.0, 25.0], "x0_ring")])


def test_missing_body_fails():
    with pytest.raises(JunctionError):
        add_isolboxes(NETLIST, [_record("x7", [1.0, 16.0, 14.0, 25.0], "x7_ring")])


def test_two_records_on_one_ring_fail():
    records = [_record("x0", [1.0, 16.0, 14.0, 25.0], "x0_ring"), _record("x1", [1.0, 16.0, 14.0, 25.0], "x5_ring")]
    records[1]["body"] = "x1_body"
    with pytest.raises(JunctionError):
        add_isolboxes(NETLIST, records)


def test_netlist_without_ends_fails():
    with pytest.raises(JunctionError):
        add_isolboxes(NETLIST.replace(".ends cell\n", ""), [_record("x1", [1.0, 0.0, 14.0, 9.0], "x1_ring")])
