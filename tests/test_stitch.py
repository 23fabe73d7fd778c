import os
import shutil

import numpy as np
import pytest

from telstep import core, design as designfile, junctions, stitch
from telstep.metrics import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZED = os.path.join(ROOT, "design", "ku_dsa.sized.toml")


def _leaves(tmp_path):
    """Stand-in extractions of every leaf: the schematic's own subcircuit, one capacitor added."""
    design = designfile.load(SIZED)
    extracted, own = tmp_path / "extracted", tmp_path / "own"
    extracted.mkdir()
    own.mkdir()
    for cell in core.leaf_cells(design):
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as stream:
            text = stream.read().replace(f".ends {cell}", f"Cwire_{cell} VSS VSS 1f\n.ends {cell}")
        folder = own if cell.startswith("ind_") else extracted
        (folder / f"{cell}.spice").write_text(text)
    return design, extracted, own


def test_every_leaf_once_and_the_core_last(tmp_path):
    design, extracted, own = _leaves(tmp_path)
    text = stitch.stitch(design, str(extracted), str(own), os.path.join(ROOT, "cells"))
    for cell in core.leaf_cells(design):
        assert text.count(f".subckt {cell} ") == 1, cell
        assert f"Cwire_{cell} " in text
    assert text.rstrip().splitlines()[-1] == f".ends {core.CELL}"
    assert text.count(f".subckt {core.CELL} ") == 1


def test_leaf_with_other_ports_is_refused(tmp_path):
    design, extracted, own = _leaves(tmp_path)
    path = extracted / "tpad_8db.spice"
    path.write_text(path.read_text().replace(".subckt tpad_8db TA TB VSS", ".subckt tpad_8db TB TA VSS"))
    with pytest.raises(stitch.StitchError, match="tpad_8db"):
        stitch.stitch(design, str(extracted), str(own), os.path.join(ROOT, "cells"))


def test_missing_leaf_is_refused(tmp_path):
    design, extracted, own = _leaves(tmp_path)
    os.remove(own / "ind_t4_att.spice")
    with pytest.raises(stitch.StitchError, match="ind_t4_att"):
        stitch.stitch(design, str(extracted), str(own), os.path.join(ROOT, "cells"))


def test_leaf_holding_two_subcircuits_is_refused(tmp_path):
    design, extracted, own = _leaves(tmp_path)
    path = extracted / "spdt.spice"
    path.write_text(path.read_text() + "\n.subckt extra A\n.ends extra\n")
    with pytest.raises(stitch.StitchError, match="one .subckt spdt"):
        stitch.stitch(design, str(extracted), str(own), os.path.join(ROOT, "cells"))


def test_core_schematic_without_its_subcircuit_is_refused(tmp_path):
    design, extracted, own = _leaves(tmp_path)
    cells = tmp_path / "cells"
    shutil.copytree(os.path.join(ROOT, "cells"), cells)
    (cells / "dsa_core.spice").write_text("* garbled\nXnothing a b c\n")
    with pytest.raises(stitch.StitchError, match="does not open"):
        stitch.stitch(design, str(extracted), str(own), str(cells))


# JUDGING THE OWN RUN
ROWS = [{"name": "reference_insertion_loss", "figure": "sp64.il_ref_db", "max": 10},
        {"name": "input_return_loss", "figure": "sp64.rl_in_db", "min": 8},
        {"name": "reference_insertion_loss_goal", "figure": "sp64.il_ref_db", "max": 7, "stretch": True}]


def _results(loss, return_loss):
    return {"tt": {"il_ref_db": 6.0, "rl_in_db": 12.0},
            "ss_hot": {"il_ref_db": loss, "rl_in_db": return_loss}}


def test_rows_just_inside_pass():
    _, failed = stitch.judge(ROWS, _results(9.999, 8.001), {})
    assert failed == []


def test_rows_just_past_fail_unless_pending():
    _, failed = stitch.judge(ROWS, _results(10.001, 7.999), {})
    assert failed == ["reference_insertion_loss at ss_hot", "input_return_loss at ss_hot"]
    _, failed = stitch.judge(ROWS, _results(10.001, 7.999), {"reference_insertion_loss": "13.4 dB at ss_hot"})
    assert failed == ["input_return_loss at ss_hot"]


def test_stretch_row_gates_nothing():
    lines, failed = stitch.judge(ROWS, _results(8.0, 9.0), {})
    assert failed == []
    assert any(line.startswith("missed stretch reference_insertion_loss_goal at ss_hot") for line in lines)


def test_not_a_number_fails():
    _, failed = stitch.judge(ROWS, _results(float("nan"), 9.0), {})
    assert failed == ["reference_insertion_loss at ss_hot"]


def test_pending_rows_read_only_this_configuration(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\ndsa:spec:rms_amplitude_error   1.28 dB at ss_hot\n"
                    "cpump:spec:pump_output   not built\ndsa:drc:dsa_core  x\n")
    assert stitch.pending_rows(str(path)) == {"rms_amplitude_error": "1.28 dB at ss_hot"}


# SP64_SHORT AGAINST SP64 AT 14 GHZ
def _runs(tmp_path, db=0.0, deg=0.0, level="deep"):
    from test_sp64 import _chain, _save

    long, short = tmp_path / "long", tmp_path / "short"
    long.mkdir()
    short.mkdir()
    _save(str(long), "sp64", {"mid": _chain("sp64"), "deep": _chain("sp64")})
    off = _chain("sp64_short")
    off["s_2_1"][:, 2] *= 10 ** (db / 20) * np.exp(1j * np.radians(deg))
    _save(str(short), "sp64_short", {level: off, ("mid" if level == "deep" else "deep"): _chain("sp64_short")})
    return str(long), str(short)


def test_same_circuit_agrees(tmp_path):
    assert stitch.short_agrees(*_runs(tmp_path)) == pytest.approx((0.0, 0.0), abs=1e-12)


@pytest.mark.parametrize("level", ["mid", "deep"])
def test_difference_just_past_the_limits_is_reported(tmp_path, level):
    worst_db, worst_deg = stitch.short_agrees(*_runs(tmp_path, 1.01 * stitch.AGREE_DB, -1.01 * stitch.AGREE_DEG,
                                                     level))
    assert worst_db == pytest.approx(1.01 * stitch.AGREE_DB, rel=1e-6)
    assert worst_deg == pytest.approx(1.01 * stitch.AGREE_DEG, rel=1e-6)


def test_difference_off_14_ghz_is_not_counted(tmp_path):
    long, short = _runs(tmp_path)
    from test_sp64 import _chain, _save

    off = _chain("sp64_short")
    off["s_2_1"][:, 0] *= 2
    _save(short, "sp64_short", {"mid": off, "deep": off})
    assert stitch.short_agrees(long, short) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_missing_short_run_fails(tmp_path):
    long, short = _runs(tmp_path)
    os.remove(os.path.join(short, "sp64_short_mid.txt"))
    with pytest.raises(stitch.MeasureError, match="sp64_short_mid"):
        stitch.short_agrees(long, short)


# PHASE DRIFT OF A STEERED BIT
def _corner_run(folder, bit_deg, level_deg=0.0):
    """A chain whose 8 dB bit alone (code 16) reads bit_deg at 14 GHz off -0.9 V, and level_deg more at -vdd."""
    from test_sp64 import _chain, _save

    os.makedirs(folder)
    levels = {}
    for level, extra in (("mid", 0.0), ("deep", level_deg)):
        chain = _chain("sp64")
        chain["s_2_1"][16, 8] *= np.exp(1j * np.radians(bit_deg + extra))
        levels[level] = chain
    _save(folder, "sp64", levels)
    return folder


@pytest.mark.parametrize("past", [False, True])
def test_drift_just_inside_and_just_past_the_share(tmp_path, past):
    limit = 0.444
    drift = limit + (0.001 if past else -0.001)
    folders = {"tt": _corner_run(str(tmp_path / "tt"), 1.0), "ss_hot": _corner_run(str(tmp_path / "ss"), 1.0 + drift)}
    (weight, corner, found, passed), = stitch.drifts(folders, (8.0,), limit)
    assert (weight, corner) == (8.0, "ss_hot")
    assert found == pytest.approx(drift, abs=1e-9)
    assert passed is not past


@pytest.mark.parametrize("deep", [0.3, -0.3])
def test_drift_takes_the_worse_level_in_both_orders(tmp_path, deep):
    folders = {"tt": _corner_run(str(tmp_path / "tt"), 0.0), "ff_cold": _corner_run(str(tmp_path / "ff"), 0.1, deep)}
    (_, _, found, _), = stitch.drifts(folders, (8.0,), 1.0)
    assert found == pytest.approx(0.1 + deep, abs=1e-9)


def test_drift_without_tt_fails(tmp_path):
    with pytest.raises(stitch.MeasureError, match="no run at tt"):
        stitch.drifts({"ss_hot": _corner_run(str(tmp_path / "ss"), 0.0)}, (8.0,), 1.0)


# COUPLING OF THE SPIRALS
SPIRAL_CELL = """.subckt ind_x A Z VSS
XL1 pin_a pin_z VSS inductor2 w=3u s=2.1u d=59.72u nr_r=1
Llead0 A pin_a 10p
Llead1 pin_z Z 10p
.ends ind_x
"""


def _inductor_texts(design):
    from telstep import spirals, spec as specfile

    names = [cell for row in spirals.rows(design.order).values() for cell in row]
    return specfile.load(os.path.join(ROOT, design.spec)), {cell: SPIRAL_CELL.replace("ind_x", cell) for cell in names}


def _model_pairs(spec, design):
    from telstep import spirals

    return spirals.mutuals(spec, design.order)


def test_coupling_names_each_spiral_by_its_path_in_the_deck():
    design = designfile.load(SIZED)
    spec, texts = _inductor_texts(design)
    lines = stitch.coupling(spec, design, texts, _model_pairs(spec, design)).splitlines()[1:]
    assert len(lines) == 20         # every two of five, in both rows
    assert "l.xdut.xind_in.xl1.l1 l.xdut.xind_t16_ref.xl1.l1" in lines[0]


def test_coupling_factor_is_the_mutual_over_the_model_inductance():
    from telstep import spirals
    from telstep.equations import inductor

    from dataclasses import replace

    design = designfile.load(SIZED)
    spec, texts = _inductor_texts(design)
    geometry = spirals.geometries(spec)["ind_in"]
    for spacing, low, high in ((spec.inductor.spacing_um, -0.03, -0.005), (2.0, -0.07, -0.05)):
        # two equal spirals side by side: k = M / L, negative; at the closest spacing the 8.7 pH of the
        # first floor plan over 145 pH gave -0.06, and the spec's spacing must keep it far smaller
        spaced = replace(spec, inductor=replace(spec.inductor, spacing_um=spacing))
        first = stitch.coupling(spaced, design, texts, _model_pairs(spaced, design)).splitlines()[1]
        expected = inductor.mutual_ph(geometry, geometry, spirals.pitch_um(spaced)) / inductor.inductance_ph(geometry)
        assert float(first.split()[-1]) == pytest.approx(expected, rel=1e-5)
        assert low < expected < high, spacing


def test_coupling_without_a_spiral_netlist_fails():
    design = designfile.load(SIZED)
    spec, texts = _inductor_texts(design)
    del texts["ind_t8_att"]
    with pytest.raises(stitch.StitchError, match="ind_t8_att"):
        stitch.coupling(spec, design, texts, _model_pairs(spec, design))


def test_coupling_factor_of_one_or_more_is_refused():
    design = designfile.load(SIZED)
    spec, texts = _inductor_texts(design)
    with pytest.raises(stitch.StitchError, match="coupling factor"):
        stitch.coupling(spec, design, texts, [("ind_in", "ind_t16_ref", -200.0)])


def _fake_paths(monkeypatch, count=10, shuffle=False):
    """Stand-in spiral paths of the drawn core: two rows of five on a 70 um pitch, each a single segment whose
    position tells its place, and a mutual that names both places."""
    from telstep import greenhouse

    found = [[greenhouse.Segment((70.0 * k, y), (70.0 * k + 1.0, y), 3.0, 3.0, "TopMetal2", 6.3, 0.0)]
             for y in (200.0, -50.0) for k in range(5)][:count]
    if shuffle:
        found = found[::-1]
    monkeypatch.setattr(greenhouse, "paths", lambda path, cell: found)
    monkeypatch.setattr(greenhouse, "mutual_ph",
                        lambda a, b: -(a[0].start[0] + b[0].start[0]) / 1000 - (a[0].start[1] > 0) * 10)


@pytest.mark.parametrize("shuffle", [False, True])
def test_drawn_mutuals_name_each_spiral_by_row_and_place(monkeypatch, shuffle):
    _fake_paths(monkeypatch, shuffle=shuffle)
    pairs = {(a, b): ph for a, b, ph in stitch.drawn_mutuals("core.gds", (16.0, 2.0, 8.0, 4.0))}
    assert len(pairs) == 20
    # top row, first and second place: x 0 and 70
    assert pairs[("ind_in", "ind_t16_ref")] == pytest.approx(-0.07 - 10)
    assert pairs[("ind_t4_att", "ind_out")] == pytest.approx(-(210.0 + 280.0) / 1000)


def test_drawn_core_with_a_spiral_missing_fails(monkeypatch):
    _fake_paths(monkeypatch, count=9)
    with pytest.raises(stitch.StitchError, match="9 spirals"):
        stitch.drawn_mutuals("core.gds", (16.0, 2.0, 8.0, 4.0))


def test_unreadable_core_fails(tmp_path):
    with pytest.raises(stitch.StitchError, match="none.gds"):
        stitch.drawn_mutuals(str(tmp_path / "none.gds"), (16.0, 2.0, 8.0, 4.0))


@pytest.mark.parametrize("text", ["* no spiral\n", SPIRAL_CELL + "XL2 a b VSS inductor2 w=3u s=2.1u d=40u nr_r=1\n"])
def test_a_cell_without_exactly_one_spiral_is_refused(text):
    with pytest.raises(stitch.StitchError, match="spiral instances"):
        stitch.spiral_instance("ind_in", text)


# MISMATCH SAMPLES
SAMPLED = [{"name": "rms_amplitude_error_mc", "figure": "sp64_short.rms_amp_db", "max": 0.5},
           {"name": "monotonic_attenuation_mc", "figure": "sp64_short.nonmonotonic_steps", "max": 0},
           {"name": "half_db_bit_mc", "figure": "sp64_short.bit0p5_db", "min": 0.4, "max": 0.6, "stretch": True}]


def _samples(*amplitudes, steps=0):
    return {seed: {"rms_amp_db": value, "nonmonotonic_steps": steps, "bit0p5_db": 0.45}
            for seed, value in enumerate(amplitudes, 1)}


def test_every_sample_just_inside_passes():
    lines, failed = stitch.judge_samples(SAMPLED, _samples(0.3, 0.4999, 0.45), {})
    assert failed == []
    assert "worst 0.4999 in sample 2" in lines[0]


@pytest.mark.parametrize("amplitudes, worst", [((0.3, 0.5001, 0.52), 3), ((0.52, 0.5001, 0.3), 1)])
def test_samples_just_past_fail_and_name_the_worst_in_both_orders(amplitudes, worst):
    lines, failed = stitch.judge_samples(SAMPLED, _samples(*amplitudes), {})
    assert failed == ["rms_amplitude_error_mc in 2 of 3 samples"]
    assert f"worst 0.52 in sample {worst}" in lines[0]


def test_sampled_row_on_the_pending_list_does_not_fail():
    _, failed = stitch.judge_samples(SAMPLED, _samples(0.6, 0.3, steps=1), {"rms_amplitude_error_mc"})
    assert failed == ["monotonic_attenuation_mc in 2 of 2 samples"]


def test_sample_without_a_figure_or_no_sample_fails():
    samples = _samples(0.3, 0.4)
    del samples[2]["nonmonotonic_steps"]
    with pytest.raises(junctions.JunctionError, match="sample 2 gave no nonmonotonic_steps"):
        stitch.judge_samples(SAMPLED, samples, {})
    with pytest.raises(MeasureError, match="no mismatch sample"):
        stitch.judge_samples(SAMPLED, {}, {})


def test_sample_not_a_number_fails():
    _, failed = stitch.judge_samples(SAMPLED, _samples(0.3, float("nan")), {})
    assert failed == ["rms_amplitude_error_mc in 1 of 2 samples"]


def test_own_rows_read_only_their_key(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"{stitch.OWN_KEY}:monotonic_attenuation  26 points at ff_cold\n"
                    f"{stitch.OWN_KEY}   tool: the parent row\ndsa:spec:rms_amplitude_error  x\n")
    assert stitch.own_rows(str(path)) == {"monotonic_attenuation": "26 points at ff_cold"}
