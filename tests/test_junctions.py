import os

import pytest

from conftest import CASES, ROOT
from telstep import junctions
from telstep.junctions import JunctionError, add_isolboxes, configuration, judge

NETLIST = """* cell, extracted by Magic
.subckt cell A Z G VDD VSS
X0 A gate Z x0_body sg13_lv_nmos w=4u l=0.13u
X1 VDD well_1_20_16_80_dw VSS rhigh l=5u w=0.5u
X2 VDD x1_ring VSS rhigh l=5u w=0.5u
X3 A gate Z x1_body sg13_lv_nmos w=4u l=0.13u
Cw0 A VSS 1e-16
.ends cell
"""
JUNCTION_CASES = os.path.join(CASES, "junctions")


def _record(name, box, ring):
    return {"name": f"{name}_iso", "body": f"{name}_body", "ring": ring, "substrate": "VSS",
            "l_um": round(box[2] - box[0], 3), "w_um": round(box[3] - box[1], 3), "box": box}


# ADDED JUNCTIONS
def test_rings_by_name_and_by_well_corner():
    records = [_record("x0", [1.0, 16.0, 14.28, 24.7], "x0_ring"), _record("x1", [1.0, 0.0, 14.28, 8.7], "x1_ring")]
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


# RECORD SIDES AGAINST THE BOX
@pytest.mark.parametrize("sides", [(0.5, 0.5), (13.285, 8.7), (13.28, 8.695), (8.7, 13.28)],
                         ids=["review_case", "l_one_step_long", "w_one_step_short", "sides_swapped"])
def test_sides_off_the_box_fail(sides):
    record = _record("x1", [1.0, 0.0, 14.28, 8.7], "x1_ring")
    record["l_um"], record["w_um"] = sides
    with pytest.raises(JunctionError, match="x1_iso is recorded as"):
        add_isolboxes(NETLIST, [record])


def test_pwell_block_becomes_the_model_width():
    record = _record("x1", [1.0, 0.0, 14.28, 8.7], "x1_ring")
    record["pwell_block_um"] = 1.2
    _, added = add_isolboxes(NETLIST, [record])
    assert added == ["Xx1_iso x1_body x1_ring VSS isolbox l=13.28u w=8.7u xd=1.2u"]


@pytest.mark.parametrize("key, value", [("l_um", None), ("w_um", "8.7"), ("l_um", float("nan")), ("w_um", -8.7),
                                        ("box", [1.0, 0.0, 14.28]), ("box", [14.28, 0.0, 1.0, 8.7]),
                                        ("pwell_block_um", -0.005), ("pwell_block_um", "1.2"),
                                        ("pwell_block_um", True)])
def test_garbled_record_fails(key, value):
    record = _record("x1", [1.0, 0.0, 14.28, 8.7], "x1_ring")
    record[key] = value
    with pytest.raises(JunctionError, match="garbled"):
        add_isolboxes(NETLIST, [record])


# ROWS OF THE CONFIGURATION
@pytest.fixture
def rows(monkeypatch):
    monkeypatch.chdir(ROOT)
    return configuration(os.path.join(JUNCTION_CASES, "rows.toml"))


PASSING = {"soa_violations": 0, "dpdt_rl_db": 15.5, "spdt_il_db": 1.0, "series_ron_ohm": 10.0}


def _results(**changes):
    results = {"tt": dict(PASSING), "ss_hot": dict(PASSING)}
    for key, value in changes.items():
        corner, figure = key.split("__")
        results[corner][figure] = value
    return results


def test_project_configuration_holds_the_switch_rows(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners, rows = configuration("signoff/dsa.toml")
    assert list(corners) == ["tt", "ss_hot", "ff_cold"]
    binding = [row["name"] for row in rows if not row.get("stretch")]
    assert binding == ["switch_device_voltages"]
    assert all(row["figure"].startswith("switch.") for row in rows)


def test_case_rows_and_corners(rows):
    corners, found = rows
    assert list(corners) == ["tt", "ss_hot"]
    assert [row["name"] for row in found] == ["voltages", "dpdt_match", "spdt_loss_goal", "ron_typical"]


def test_all_inside_passes(rows):
    lines, missed = judge(rows[1], _results())
    assert not missed
    assert len(lines) == 7 and all(line.startswith("pass") for line in lines)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_count_just_past_zero_fails(rows, corner):
    lines, missed = judge(rows[1], _results(**{f"{corner}__soa_violations": 1}))
    assert missed
    assert [line for line in lines if not line.startswith("pass")] == [
        f"FAIL   binding voltages at {corner}: soa_violations = 1 (at most 0)"]


@pytest.mark.parametrize("value, fails", [(14.99, True), (15.0, False), (15.01, False)])
def test_min_row_either_side(rows, value, fails):
    lines, missed = judge(rows[1], _results(ss_hot__dpdt_rl_db=value))
    assert missed is fails
    assert (f"FAIL   binding dpdt_match at ss_hot: dpdt_rl_db = {value:.4g} (at least 15)" in lines) is fails


def test_stretch_miss_prints_and_does_not_gate(rows):
    lines, missed = judge(rows[1], _results(tt__spdt_il_db=1.21))
    assert not missed
    assert "missed stretch spdt_loss_goal at tt: spdt_il_db = 1.21 (at most 1.2)" in lines


def test_row_on_one_corner_skips_the_others(rows):
    lines, missed = judge(rows[1], _results(ss_hot__series_ron_ohm=50.0))
    assert not missed
    assert not any("ron_typical at ss_hot" in line for line in lines)
    lines, missed = judge(rows[1], _results(tt__series_ron_ohm=11.01))
    assert missed


def test_not_a_number_fails(rows):
    lines, missed = judge(rows[1], _results(tt__dpdt_rl_db=float("nan")))
    assert missed


def test_missing_figure_fails(rows):
    results = _results()
    del results["ss_hot"]["dpdt_rl_db"]
    with pytest.raises(JunctionError, match="gave no dpdt_rl_db"):
        judge(rows[1], results)


@pytest.mark.parametrize("name, message", [("garbled.toml", "can't read"), ("samples.toml", "samples not judged"),
                                           ("no_bound.toml", "no numeric min or max"),
                                           ("missing.toml", "can't read"), ("corners.toml", "no row"),
                                           ("unnamed_corner.toml", "a corner without a name")])
def test_unusable_configuration_fails(monkeypatch, name, message):
    monkeypatch.chdir(ROOT)
    with pytest.raises(JunctionError, match=message):
        configuration(os.path.join(JUNCTION_CASES, name))


# THE COMMAND
def _fake_run(monkeypatch, joined):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(junctions, "build", lambda *args: None)

    def bench(netlists, corner, folder, deck=None):
        figures = dict(PASSING)
        if "junctions" in folder:
            figures.update(joined.get(corner["name"], {}))
        return figures
    monkeypatch.setattr(junctions, "bench", bench)


def test_command_fails_on_the_review_case(monkeypatch, capsys):
    # the figures that a patched joined run returned with exit 0 before
    _fake_run(monkeypatch, {"ss_hot": {"soa_violations": 7, "dpdt_rl_db": 3.0}})
    assert junctions.main(["--config", os.path.join(JUNCTION_CASES, "rows.toml")]) == 1
    out = capsys.readouterr().out
    assert "FAIL   binding voltages at ss_hot: soa_violations = 7 (at most 0)" in out
    assert "FAIL   binding dpdt_match at ss_hot: dpdt_rl_db = 3 (at least 15)" in out


def test_command_passes_inside_the_rows(monkeypatch, capsys):
    _fake_run(monkeypatch, {"tt": {"spdt_il_db": 1.5}})
    assert junctions.main(["--config", os.path.join(JUNCTION_CASES, "rows.toml")]) == 0
    assert "missed stretch spdt_loss_goal at tt" in capsys.readouterr().out


def test_well_named_at_a_whole_number_corner():
    """Magic drops the fraction of a whole-number corner, so a well at (1.6, 18) is well_1_6_18_dw."""
    records = [_record("x0", [1.0, 17.5, 14.28, 26.2], "x0_ring")]
    text, added = add_isolboxes(NETLIST.replace("well_1_20_16_80_dw", "well_1_6_18_dw"), records)
    assert added == ["Xx0_iso x0_body well_1_6_18_dw VSS isolbox l=13.28u w=8.7u"]


def test_well_names_read_every_way():
    assert junctions._well_points("well_1_20_16_80_dw") == [(1.2, 16.8)]
    assert sorted(junctions._well_points("well_1_6_18_dw")) == [(1.0, 6.18), (1.6, 18.0)]
    assert junctions._well_points("well_12_18_dw") == [(12.0, 18.0)]
    assert junctions._well_points("well_1_2_3_4_5_dw") == []
    assert junctions._well_points("x1_ring") == []


# ROWS OVER MISMATCH SAMPLES
def test_sampled_rows_and_their_count(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners, rows, count = configuration(os.path.join(JUNCTION_CASES, "sampled.toml"), "short", sampled=True)
    assert count == 40
    assert [row["name"] for row in rows] == ["rms_mc", "steps_mc"]
    assert all("samples" not in row for row in rows)


@pytest.mark.parametrize("name, message", [("sampled_unequal.toml", "ask for"), ("sampled_mixed.toml", "take no samples"),
                                           ("sampled.toml", "samples not judged")])
def test_unusable_sampled_configuration_fails(monkeypatch, name, message):
    monkeypatch.chdir(ROOT)
    with pytest.raises(JunctionError, match=message):
        configuration(os.path.join(JUNCTION_CASES, name), "short", sampled=name != "sampled.toml")


def test_project_configuration_samples_sp64_short_forty_times(monkeypatch):
    monkeypatch.chdir(ROOT)
    _, rows, count = configuration("signoff/dsa.toml", "sp64_short", sampled=True)
    assert count == 40
    assert {"rms_amplitude_error_mc", "rms_phase_error_mc", "monotonic_attenuation_mc"} <= {row["name"] for row in rows}
