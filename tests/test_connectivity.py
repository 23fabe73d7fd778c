import json
import os

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from telstep import connectivity, core
from telstep.connectivity import ConnectivityError
from telstep.core import Instance
from telstep.layout.kit import LABEL_DATATYPE, METAL1, METAL2, VIA1

GARBLED = os.path.join(CASES, "connectivity")

# A three-cell chain: two switch-like leaves and an inductor-like leaf abut at their ports and
# VSS rails, and two gate lines each reach one port of both switches over Metal2.
CHAIN = [
    Instance("x1", "sw", {"A": "RFIN", "Z": "n1", "G": "TA", "GS": "TR", "VSS": "VSS"}),
    Instance("x2", "sw", {"A": "n1", "Z": "n2", "G": "TR", "GS": "TA", "VSS": "VSS"}),
    Instance("xind", "ind", {"A": "n2", "Z": "RFOUT", "VSS": "VSS"}),
]
PORTS = ["RFIN", "RFOUT", "VSS", "TA", "TR"]
RF = ["RFIN", "RFOUT", "n1", "n2"]
PLACES = {"x1": (0, 0), "x2": (10, 0), "xind": (20, 0)}


# SYNTHETIC CORE

def _box(cell, layout, spec, x0, y0, x1, y1):
    cell.shapes(layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))


def _label(cell, layout, spec, text, x, y):
    cell.shapes(layout.layer(spec[0], LABEL_DATATYPE)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def _port(cell, layout, name, x0, y0, x1, y1):
    _box(cell, layout, METAL1, x0, y0, x1, y1)
    _label(cell, layout, METAL1, name, (x0 + x1) / 2, (y0 + y1) / 2)


def _leaves(layout, spiral):
    switch = layout.create_cell("sw")
    for name, box in (("A", (0, 2, 1, 4)), ("Z", (9, 2, 10, 4)), ("G", (2, 5, 3, 6)), ("GS", (7, 5, 8, 6)),
                      ("VSS", (0, 0, 10, 0.5))):
        _port(switch, layout, name, *box)
    _box(switch, layout, METAL1, 4, 2, 6, 4)          # internal node

    inductor = layout.create_cell("ind")
    for name, box in (("A", (0, 2, 1, 4)), ("Z", (9, 2, 10, 4)), ("VSS", (0, 0, 10, 0.5))):
        _port(inductor, layout, name, *box)
    turn = layout.create_cell(spiral)
    _box(turn, layout, METAL1, 0.5, 2.5, 9.5, 3.5)     # joins A and Z like a spiral
    inductor.insert(db.DCellInstArray(turn.cell_index(), db.DTrans()))
    return {"sw": switch, "ind": inductor}


def _line(top, layout, name, y, pads):
    """Metal1 stubs up from gate pads to a Metal2 bus with one Via1 each."""
    for x0, x1 in pads:
        _box(top, layout, METAL1, x0, 6, x1, y + 1)
        _box(top, layout, VIA1, x0 + 0.3, y + 0.3, x1 - 0.3, y + 0.7)
    left = min(x0 for x0, _ in pads)
    right = max(x1 for _, x1 in pads)
    _box(top, layout, METAL2, left, y, right, y + 1)
    _label(top, layout, METAL2, name, (left + right) / 2, y + 0.5)


def build(folder, places=PLACES, swap=False, spiral="inductor2", rfout_at=(29.5, 3), extra=None):
    """Write the GDS and instance record of the synthetic core; returns their paths."""
    layout = db.Layout()
    layout.dbu = 0.001
    leaves = _leaves(layout, spiral)
    top = layout.create_cell(core.CELL)
    records = []
    for instance in CHAIN:
        x, y = places[instance.name]
        top.insert(db.DCellInstArray(leaves[instance.cell].cell_index(), db.DCplxTrans(1, 0, False, x, y)))
        records.append({"name": instance.name, "cell": instance.cell, "trans": [x, y, 0, False]})

    # x2 has G at 12..13 and GS at 17..18
    x2_g, x2_gs = (12, 13), (17, 18)
    if swap:
        x2_g, x2_gs = x2_gs, x2_g
    _line(top, layout, "TA", 8, [(2, 3), x2_gs])
    _line(top, layout, "TR", 10, [(7, 8), x2_g])
    _label(top, layout, METAL1, "RFIN", 0.5, 3)
    _label(top, layout, METAL1, "RFOUT", *rfout_at)
    _label(top, layout, METAL1, "VSS", 15, 0.25)
    if extra:
        extra(top, layout)

    gds = str(folder / "dsa_core.gds")
    placements = str(folder / "dsa_core.instances.json")
    layout.write(gds)
    with open(placements, "w") as stream:
        json.dump(records, stream)
    return gds, placements


def run(paths, instances=CHAIN):
    return connectivity.check_layout(*paths, instances, RF, PORTS)


def kinds(found):
    return sorted({finding.kind for finding in found})


# PASS AND FINDINGS

def test_abutted_chain_passes(tmp_path):
    assert run(build(tmp_path)) == []


def test_moved_leaf_opens_its_joints(tmp_path):
    found = run(build(tmp_path, places={**PLACES, "xind": (21, 0)}, rfout_at=(30.5, 3)))
    assert kinds(found) == ["open"]
    messages = " / ".join(finding.message for finding in found)
    assert "n2 is drawn as 2 parts: x2.Z | xind.A" in messages
    assert "VSS is drawn as 2 parts" in messages


def test_swapped_gate_lines_fail(tmp_path):
    found = run(build(tmp_path, swap=True))
    assert kinds(found) == ["swap"]
    assert found[0].message.startswith("TA and TR cross over")


def test_own_metal_on_an_rf_joint_fails(tmp_path):
    found = run(build(tmp_path, extra=lambda top, layout: _box(top, layout, METAL1, 9.5, 2.5, 10.5, 3.5)))
    assert [str(finding) for finding in found] == ["rf: the core's own metal touches n1 (x1.Z, x2.A)"]


def test_own_metal_on_a_gate_line_passes(tmp_path):
    assert run(build(tmp_path, extra=lambda top, layout: _box(top, layout, METAL2, 2, 9, 2.5, 9.5))) == []


def test_port_label_on_the_wrong_net_fails(tmp_path):
    found = run(build(tmp_path, rfout_at=(19.5, 3)))
    assert [str(finding) for finding in found] == ["label: label RFOUT sits on n2 (x2.Z, xind.A)"]


def test_missing_and_floating_labels_fail(tmp_path):
    found = run(build(tmp_path, rfout_at=(35, 3)))
    assert sorted(str(finding) for finding in found) == ["label: label RFOUT at (35, 3) is on no metal",
                                                         "label: no label RFOUT on metal"]


def test_internal_net_touching_another_leaf_fails(tmp_path):
    # xind's A pad lands on the internal node of x2
    found = run(build(tmp_path, places={**PLACES, "xind": (15, 0)}))
    assert "internal" in kinds(found)
    assert any(finding.kind == "internal" and "inside x2 (sw) touches xind.A" in finding.message
               for finding in found)


def test_spiral_subcell_is_left_out(tmp_path):
    paths = build(tmp_path)
    nets = connectivity.extract(*paths[:2], CHAIN).nets
    holding = [net for net in nets if net.ports & {("xind", "A"), ("xind", "Z")}]
    assert sorted(sorted(net.ports) for net in holding) == [[("x2", "Z"), ("xind", "A")], [("xind", "Z")]]


def test_same_bar_in_another_cell_joins(tmp_path):
    found = run(build(tmp_path, spiral="lead"))
    assert [finding.kind for finding in found] == ["joint"]
    assert found[0].message.startswith("RFOUT and n2 are joined")


def test_cap_plate_layers_stay_out_of_the_stack():
    assert (36, 0) not in connectivity.STACK and (129, 0) not in connectivity.STACK


# RUNS THAT CAN'T GO ON

def test_missing_instance_record_fails(tmp_path):
    gds, placements = build(tmp_path)
    os.remove(placements)
    with pytest.raises(ConnectivityError, match="can't read the instance record"):
        run((gds, placements))


@pytest.mark.parametrize("case, message", [
    ("truncated.json", "can't read the instance record"),
    ("not_a_list.json", "expected a list"),
    ("short_trans.json", r"trans must be \[x_um, y_um, rotation, mirror\]"),
    ("rotation.json", "rotation must be one of"),
    ("mirror_text.json", "mirror a bool"),
    ("duplicate.json", "instance x1 is recorded twice"),
])
def test_garbled_instance_record_fails(tmp_path, case, message):
    gds, _ = build(tmp_path)
    with pytest.raises(ConnectivityError, match=message):
        run((gds, os.path.join(GARBLED, case)))


def test_missing_layout_fails(tmp_path):
    gds, placements = build(tmp_path)
    os.remove(gds)
    with pytest.raises(ConnectivityError, match="no layout"):
        run((gds, placements))


def test_leaf_one_grid_step_off_its_record_fails(tmp_path):
    gds, placements = build(tmp_path)
    records = json.load(open(placements))
    records[1]["trans"][0] = 10.001
    json.dump(records, open(placements, "w"))
    with pytest.raises(ConnectivityError, match=r"x2 \(sw at \(10.001, 0\) r0\)"):
        run((gds, placements))


def test_mirrored_record_of_an_unmirrored_leaf_fails(tmp_path):
    gds, placements = build(tmp_path)
    records = json.load(open(placements))
    records[2]["trans"][3] = True
    json.dump(records, open(placements, "w"))
    with pytest.raises(ConnectivityError, match="not in the layout at the recorded transform: xind"):
        run((gds, placements))


def test_unrecorded_leaf_instance_fails(tmp_path):
    def twin(top, layout):
        top.insert(db.DCellInstArray(layout.cell("sw").cell_index(), db.DCplxTrans(1, 0, False, 0, 40)))
    with pytest.raises(ConnectivityError, match=r"holds sw at \(0, 40\) r0, which the instance record lacks"):
        run(build(tmp_path, extra=twin))


def test_port_without_a_label_fails(tmp_path):
    chain = [Instance("x1", "sw", {**CHAIN[0].pins, "H": "TH"}), *CHAIN[1:]]
    with pytest.raises(ConnectivityError, match="x1 \\(sw\\) has no label on metal for port H"):
        run(build(tmp_path), chain)


def test_record_of_another_core_fails(tmp_path):
    chain = [CHAIN[0], Instance("x2", "ind", CHAIN[2].pins), CHAIN[2]]
    with pytest.raises(ConnectivityError, match=r"another cell \['x2'\]"):
        run(build(tmp_path), chain)


# COMMAND LINE

@pytest.fixture
def chain_core(monkeypatch):
    monkeypatch.setattr(core, "instances", lambda design: CHAIN)
    monkeypatch.setattr(core, "rf_nets", lambda design: RF)
    monkeypatch.setattr(core, "ports", lambda design: PORTS)


@pytest.mark.parametrize("options, code", [({}, 0), ({"swap": True}, 1)])
def test_command_exit_codes(tmp_path, chain_core, capsys, options, code):
    gds, placements = build(tmp_path, **options)
    design = os.path.join(ROOT, "design", "ku_dsa.sized.toml")
    assert connectivity.main(["--gds", gds, "--instances", placements, "--design", design]) == code
    printed = capsys.readouterr().out
    assert "| TA | 2 | " in printed
    assert ("pass" in printed) == (code == 0)


def test_command_without_a_record_exits_2(tmp_path, chain_core, capsys):
    gds, placements = build(tmp_path)
    design = os.path.join(ROOT, "design", "ku_dsa.sized.toml")
    assert connectivity.main(["--gds", gds, "--instances", placements + ".none", "--design", design]) == 2
    assert "can't read the instance record" in capsys.readouterr().err
