import itertools
import os
import re
from dataclasses import replace

import pytest

from conftest import CASES, ROOT
from telstep import core, decode, design

SIZED = "design/ku_dsa.sized.toml"
TABLE = os.path.join(ROOT, "design", "ku_dsa.decode.tsv")
ORDERS = list(itertools.permutations((16.0, 2.0, 8.0, 4.0)))


@pytest.fixture(scope="module")
def sized():
    return design.load(os.path.join(ROOT, SIZED))


# SIGNAL TRACE FROM THE CORE'S PORT MAP
# The switches inside spdt and dpdt come from their committed netlists, and every other leaf is a
# two-port between its non-VSS ports, except the shunt bits, which hang on A and switch on G.

def _subckt(cell):
    text = open(os.path.join(ROOT, "cells", f"{cell}.spice")).read()
    ports = re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    return ports, devices


def _weight(cell):
    match = re.fullmatch(r"(?:tpad|shunt)_(\d+(?:p\d+)?)db", cell)
    return float(match.group(1).replace("p", ".")) if match else 0.0


def elements(core_design):
    """Series elements (instance, net, net, gate line or None, weight), shunts (instance, net, gate line, weight)."""
    series, shunts = [], []
    for instance in core.instances(core_design):
        pins = instance.pins
        if instance.cell in ("spdt", "dpdt"):
            for words in _subckt(instance.cell)[1]:
                if words[-1] == "sw_series":
                    series.append((instance.name, pins[words[1]], pins[words[2]], pins[words[3]], 0.0))
                elif words[-1] == "sw_shunt":
                    shunts.append((instance.name, pins[words[1]], pins[words[2]], 0.0))
        elif instance.cell.startswith("shunt_"):
            shunts.append((instance.name, pins["A"], pins["G"], _weight(instance.cell)))
        else:
            ends = [port for port in pins if port != "VSS"]
            assert len(ends) == 2, instance
            series.append((instance.name, pins[ends[0]], pins[ends[1]], None, _weight(instance.cell)))
    return series, shunts


def trace(core_design, levels):
    """Attenuation of the one conducting path from RFIN to RFOUT, in dB."""
    series, shunts = elements(core_design)
    conducting = [element for element in series if element[3] is None or levels[element[3]]]
    net, previous, path, nets = "RFIN", None, [], ["RFIN"]
    while net != "RFOUT":
        onward = [element for element in conducting if net in element[1:3] and element is not previous]
        assert len(onward) == 1, f"{len(onward)} conducting series elements leave {net}"
        previous = onward[0]
        net = previous[2] if previous[1] == net else previous[1]
        assert net not in nets, f"the path returns to {net}"
        path.append(previous)
        nets.append(net)
    assert [element for element in conducting if "RFOUT" in element[1:3]] == [previous]

    # one throw per switch cell, every throw that is on lies on the path
    for name in {element[0] for element in series if element[3] is not None}:
        on = [element for element in series if element[0] == name and element[3] is not None and levels[element[3]]]
        assert len(on) == 1, f"{name}: {len(on)} series switches on"
        assert on[0] in path, f"{name}: its switch that is on is off the path"

    # a switch-cell shunt is off on the path and on beside it; a shunt bit sits on the path
    attenuation = sum(element[4] for element in path)
    for name, node, gate, weight in shunts:
        if weight:
            assert node in nets, f"{name} is off the path"
            attenuation += weight * levels[gate]
        else:
            assert levels[gate] == (node not in nets), f"{name}: shunt at {node} is {'on' if levels[gate] else 'off'}"
    return attenuation


def _table(tmp_path, core_design):
    path = tmp_path / "decode.tsv"
    path.write_text(decode.render(core_design, SIZED))
    return decode.read(str(path))


@pytest.mark.parametrize("order", ORDERS, ids=["-".join(f"{weight:g}" for weight in order) for order in ORDERS])
def test_every_code_takes_its_attenuation(tmp_path, sized, order):
    core_design = replace(sized, order=order)
    table = _table(tmp_path, core_design)
    assert table.order == order
    for code in range(decode.CODES):
        assert trace(core_design, table.levels[code]) == 0.5 * code, f"code {code}"


@pytest.mark.parametrize("code, line, message", [
    (0, "DAAD", "2 conducting series elements leave t16_ref_out"),
    (0, "T16A", "2 conducting series elements leave in_spdt"),
    (63, "DCBD", "0 conducting series elements leave t8_att_out"),
    (0, "T2A", "shunt at t2_ref_in is on"),
])
def test_trace_refuses_a_wrong_line(sized, code, line, message):
    levels = dict(decode.line_levels(sized, code))
    levels[line] = not levels[line]
    with pytest.raises(AssertionError, match=message):
        trace(sized, levels)


def test_trace_sees_a_wrong_shunt_bit(sized):
    levels = dict(decode.line_levels(sized, 2))
    levels["S0P5"] = True
    assert trace(sized, levels) == 1.5


# TABLE FILE

def test_committed_table_is_current(sized):
    with open(TABLE) as stream:
        assert stream.read() == decode.render(sized, SIZED), "the decode table is stale: run python3 -m telstep.decode"
    table = decode.read(TABLE)
    assert table.order == sized.order and list(table.lines) == decode.lines(sized)
    assert list(table.levels) == [decode.line_levels(sized, code) for code in range(decode.CODES)]


def test_writer_command(tmp_path, capsys):
    out = tmp_path / "decode.tsv"
    assert decode.main(["--design", os.path.join(ROOT, SIZED), "--out", str(out)]) == 0
    assert out.read_text().splitlines()[0].startswith("# generated by python3 -m telstep.decode from ")
    assert decode.main(["--design", str(tmp_path / "none.toml"), "--out", str(tmp_path / "other.tsv")]) == 1
    assert "can't read the sized design" in capsys.readouterr().err
    assert not (tmp_path / "other.tsv").exists()


def test_swapped_pair_changes_the_table(tmp_path, sized):
    swapped = replace(sized, order=(2.0, 16.0, 8.0, 4.0))
    assert _table(tmp_path, swapped).levels != _table(tmp_path, sized).levels


@pytest.mark.parametrize("case, message", [
    ("truncated.tsv", r"truncated\.tsv:44: code 40 must have 22 levels"),
    ("garbled_row.tsv", r"garbled_row\.tsv:21: code 17 must have 22 levels"),
])
def test_broken_table_case_fails(case, message):
    with pytest.raises(decode.DecodeError, match=message):
        decode.read(os.path.join(CASES, "decode", case))


def _variant(tmp_path, edit):
    path = tmp_path / "variant.tsv"
    path.write_text(edit(open(TABLE).read().splitlines(keepends=True)))
    return str(path)


@pytest.mark.parametrize("edit, message", [
    (lambda rows: "".join(rows[:43]), r":44: the table ends after 40 of 64 codes"),
    (lambda rows: "".join(rows[:3]), r":4: the table ends after 0 of 64 codes"),
    (lambda rows: "".join(rows + [rows[-1]]), r":68: more than 64 codes"),
    (lambda rows: "".join(rows[:10] + rows[11:] + [rows[10]]), r":11: expected code 7, got '8'"),
    (lambda rows: "".join(rows[:20] + [rows[20].replace("\t1", "\t2", 1)] + rows[21:]), r":21: code 17 must have"),
    (lambda rows: "".join(rows[1:]), r":1: expected the generator line"),
    (lambda rows: "".join(rows[:1] + ["# order from RFIN: 16 2 8 8\n"] + rows[2:]), r":2: the order must list"),
    (lambda rows: "".join(rows[:1] + ["# order from RFIN: 16 2 8\n"] + rows[2:]), r":2: the order must list"),
    (lambda rows: "".join(rows[:1] + ["# order from RFIN: 16 2 x 4\n"] + rows[2:]), r":2: the order must list"),
    (lambda rows: "".join(rows[:2] + [rows[2].replace("DAAC\tDAAD", "DAAD\tDAAC")] + rows[3:]),
     r":3: expected the header"),
    (lambda rows: "".join(rows[:2] + [rows[2].replace("\tDCBD", "")] + rows[3:]), r":3: expected the header"),
    (lambda rows: "", r":1: expected the generator line"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    with pytest.raises(decode.DecodeError, match=message):
        decode.read(_variant(tmp_path, edit))


def test_missing_table_fails(tmp_path):
    with pytest.raises(decode.DecodeError, match="can't read the decode table"):
        decode.read(str(tmp_path / "none.tsv"))
