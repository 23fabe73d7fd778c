import os
from dataclasses import replace

import pytest

from conftest import CASES, ROOT
from telstep import bitcells, corners, design
from telstep.equations import network, resistor

SIZED = os.path.join(ROOT, "design", "ku_dsa.sized.toml")
WITH_PADS = os.path.join(CASES, "design", "with_pads.toml")
TT = corners.load()["tt"]


@pytest.fixture(scope="module")
def sized():
    return design.load(SIZED)


@pytest.fixture(scope="module")
def padded():
    return design.load(WITH_PADS)


# WIDTH RULE
@pytest.mark.parametrize("kind, ohm", [("rppd", 6.86), ("rppd", 257.6), ("rppd", 382.5), ("rsil", 1.44),
                                       ("rppd", 868.0)])
def test_width_is_the_narrowest_with_a_legal_length(kind, ohm):
    width = bitcells.width_um(kind, ohm, TT)
    shortest = resistor.KINDS[kind].min_l_um
    assert resistor.length_um(kind, ohm, width, TT) >= shortest
    narrower = width - bitcells.WIDTH_GRID_UM
    if narrower >= resistor.KINDS[kind].min_w_um:
        with pytest.raises(ValueError, match="under the PCell minimum|head and end terms alone"):
            resistor.length_um(kind, ohm, narrower, TT)


def test_width_of_a_value_below_the_heads_is_refused():
    # 0.01 ohm of rsil would be wider than the PCell's 1000 um
    with pytest.raises(bitcells.CellError, match="no width up to"):
        bitcells.width_um("rsil", 0.01, TT)


# PARTS FROM THE EQUATIONS
@pytest.mark.parametrize("name", ["tpad_2db", "tpad_4db", "tpad_8db", "tpad_16db"])
def test_tee_resistors_hold_the_equations_values(sized, name):
    parts = {part.name: part for part in bitcells.parts(sized, name)}
    values = design.resistors(sized, name)
    for part_name, key in (("R1A", "r1_ohm"), ("R1B", "r1_ohm"), ("R2", "r2_ohm")):
        part = parts[part_name]
        drawn = resistor.resistance_ohm(part.kind, part.w_um, part.l_um, TT)
        # one 5 nm length step is under 1 % of every value here
        assert drawn == pytest.approx(values[key], rel=0.01), part_name
    plates = {"bridge": ("TA", "TB"), "centre": ("mid", "VSS")}[sized.cells[name].comp_position]
    assert parts["C1"].kind == "cap_cmim" and parts["C1"].nodes == plates


def test_centre_position_puts_the_cmim_from_mid_to_vss(sized):
    centred = replace(sized, cells={**sized.cells, "tpad_4db": replace(sized.cells["tpad_4db"], comp_position="centre")})
    cap = [part for part in bitcells.parts(centred, "tpad_4db") if part.kind == "cap_cmim"]
    assert len(cap) == 1 and cap[0].nodes == ("mid", "VSS")


def test_unknown_position_is_refused(sized):
    odd = replace(sized, cells={**sized.cells, "tpad_4db": replace(sized.cells["tpad_4db"], comp_position="across")})
    with pytest.raises(bitcells.CellError, match="tpad_4db has comp_position 'across'"):
        bitcells.parts(odd, "tpad_4db")


def test_pad_arms_are_rsil_and_its_shunt_arm_rppd(padded):
    parts = {part.name: part for part in bitcells.parts(padded, "pad_in")}
    r1, r2 = network.tee_ideal(padded.pads["pad_in"].target_db, padded.z0_ohm)
    assert [parts[name].kind for name in ("R1A", "R1B", "R2")] == ["rsil", "rsil", "rppd"]
    assert resistor.resistance_ohm("rsil", parts["R1A"].w_um, parts["R1A"].l_um, TT) == pytest.approx(r1, rel=0.01)
    assert resistor.resistance_ohm("rppd", parts["R2"].w_um, parts["R2"].l_um, TT) == pytest.approx(r2, rel=0.01)


def test_shunt_bit_is_an_rppd_into_a_shunt_switch(sized):
    parts = bitcells.parts(sized, "shunt_1db")
    assert [(part.kind, part.nodes) for part in parts] == [("rppd", ("A", "tap", "VSS")),
                                                          ("sw_shunt", ("tap", "G", "VDD", "VSS"))]


def test_a_pad_of_0_db_leaves_the_cell_out(padded):
    without = replace(padded, pads={"pad_out": padded.pads["pad_out"]})
    assert "pad_in" not in bitcells.names(without) and "pad_out" in bitcells.names(without)
    with pytest.raises(bitcells.CellError, match="no pad pad_in"):
        bitcells.parts(without, "pad_in")


def test_unknown_cell_is_refused(sized):
    with pytest.raises(bitcells.CellError, match="dpdt is not a bit cell"):
        bitcells.parts(sized, "dpdt")
