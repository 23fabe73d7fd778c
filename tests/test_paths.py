import os

import pytest

from conftest import CASES
from telstep.equations import measured
from telstep.optimise import paths

BLOCKS = os.path.join(CASES, "paths", "blocks.toml")
# the case's transfer conductances (mS): lone switch 10 ohm, dpdt A to D 11.49 ohm and B to C 11.40 ohm
AD, BC = "-87.0322", "-87.7193"


def _case(tmp_path, *replacements):
    text = open(BLOCKS).read()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "blocks.toml"
    path.write_text(text)
    return str(path)


def _rows(path):
    return paths.rows(measured.load(path), path)


# THE TARGET
@pytest.mark.parametrize("transfer, ohm, passed", [(AD, 11.49, True), ("-86.881", 11.51, False)])
def test_path_just_inside_the_target_passes_and_just_past_fails(tmp_path, capsys, transfer, ohm, passed):
    path = _case(tmp_path, (AD, transfer))
    found = [row for row in _rows(path) if (row.cell, row.state) == ("dpdt", "ad")]
    assert len(found) == 6
    assert all(row.ron_ohm == pytest.approx(ohm, abs=1e-4) and row.lone_ohm == pytest.approx(10.0) for row in found)
    assert all(row.passed is passed for row in found)
    assert paths.main(["--data", path]) == (0 if passed else 1)
    assert ("0 of 36 paths over" if passed else "6 of 36 paths over") in capsys.readouterr().out


def test_lone_switch_rows_are_not_judged():
    lone = [row for row in _rows(BLOCKS) if row.cell == "sw_series"]
    assert len(lone) == 6 and all(row.over_ohm == 0 for row in lone)


# THE WORST PATH
@pytest.mark.parametrize("swapped, state", [(False, "ad"), (True, "bc")])
def test_worst_path_is_picked_in_either_order(tmp_path, swapped, state):
    path = _case(tmp_path, (AD, "swap"), (BC, AD), ("swap", BC)) if swapped else BLOCKS
    worst = paths.worst(_rows(path))
    assert (worst.cell, worst.state) == ("dpdt", state)
    assert worst.over_ohm == pytest.approx(1.49, abs=1e-4)


# BAD INPUT
def test_missing_file_fails_with_its_path(tmp_path, capsys):
    missing = str(tmp_path / "none.toml")
    assert paths.main(["--data", missing]) == 2
    assert missing in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("[block.sw_series.on]", "[block.sw_series.off]", "no block.sw_series.on.tt_bare"),
    ("[[101, -100], [-100, 101]]", "[[101, -100, 0], [-100, 101, 0]]", "block.sw_series.on.tt_bare is not a square"),
    ("[[101, -100], [-100, 101]]", "[[101, -100], [-100]]", "block.sw_series.on.tt_bare needs g_ms and c_ff"),
    ("-90.9091", "0", "has no transfer from B to D"),
    ("[block.dpdt.bd]", "[block.dpdt.bx]", "no block.dpdt.bd"),
])
def test_garbled_block_fails_with_its_path(tmp_path, old, new, message):
    path = _case(tmp_path, (old, new))
    with pytest.raises(measured.CellDataError, match=message) as caught:
        _rows(path)
    assert path in str(caught.value)


def test_block_of_the_wrong_size_fails(tmp_path):
    data = measured.load(BLOCKS)
    data["block"]["spdt"]["p0"]["tt_bare"] = data["block"]["sw_series"]["on"]["tt_bare"]
    with pytest.raises(measured.CellDataError, match="block.spdt.p0 is 2 by 2"):
        paths.rows(data, BLOCKS)
