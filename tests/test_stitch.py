import os
import shutil

import pytest

from telstep import core, design as designfile, stitch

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
