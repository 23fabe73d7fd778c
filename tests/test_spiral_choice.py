import os
from dataclasses import replace

import pytest

from conftest import ROOT
from telstep import design as designfile, spirals
from telstep.equations import inductor
from telstep.optimise import spiral_choice
from telstep.optimise.spiral_choice import Entry, SpiralChoiceError

AREA = 150000.0


# FIT IN THE FLOOR PLAN

def test_row_just_under_the_nofill_limit_fits():
    assert spiral_choice.misfits(399.99, (399.99, 300.0), AREA) == []


@pytest.mark.parametrize("span", [400.0, 400.01])
def test_row_at_or_past_the_nofill_limit_misses(span):
    found = spiral_choice.misfits(span, (399.0, 300.0), AREA)
    assert len(found) == 1 and "GFil.i" in found[0]


def test_core_just_under_the_area_limit_fits():
    assert spiral_choice.misfits(390.0, (375.0, 399.99), AREA) == []
    assert spiral_choice.misfits(390.0, (375.0, 400.0), AREA) == []


def test_core_just_over_the_area_limit_misses():
    found = spiral_choice.misfits(390.0, (375.0, 400.01), AREA)
    assert len(found) == 1 and "150,000 um2" in found[0]


@pytest.mark.parametrize("span, box", [(float("nan"), (300.0, 300.0)), (390.0, (300.0,)), (390.0, None),
                                       (390.0, (300.0, "wide")), (-1.0, (300.0, 300.0))])
def test_garbled_fit_input_is_refused(span, box):
    with pytest.raises(SpiralChoiceError):
        spiral_choice.misfits(span, box, AREA)


def test_row_spans_of_the_committed_cells():
    # the core's note gives 396.6 um for 145 pH and 405.6 um for 150 pH at 3 um
    assert spiral_choice.row_span_um(inductor.pick(145.0, 3.0)) == pytest.approx(396.62, abs=0.005)
    assert spiral_choice.row_span_um(inductor.pick(150.0, 3.0)) == pytest.approx(405.62, abs=0.005)


def test_largest_fitting_value_sits_at_the_limit():
    assert spiral_choice.largest_fitting_ph(3.0) == 146.0
    assert spiral_choice.row_span_um(inductor.pick(146.0, 3.0)) < 400.0
    assert spiral_choice.row_span_um(inductor.pick(147.0, 3.0)) >= 400.0
    assert spiral_choice.largest_fitting_ph(10.0) is None


def test_core_box_of_todays_floor_plan():
    # band and keep-out centres of the floor plan drawn for the committed design, 145 pH at 3 um
    band = (0.0, 328.44, -8.615, 69.13)
    centres = [31.525 + 67.72 * k for k in range(5)]
    width, height = spiral_choice.core_box_um(band, centres, 125.74)
    assert (width, height) == (pytest.approx(396.62), pytest.approx(329.225))


def test_short_rows_leave_the_band_as_the_width():
    width, _ = spiral_choice.core_box_um((0.0, 328.44, -8.615, 69.13), [60.0, 120.0, 180.0], 100.0)
    assert width == pytest.approx(328.44)


def test_rows_are_centred_on_the_spread_of_the_pads():
    centres = spiral_choice.row_centres([[0.0, 100.0], [10.0, 90.0]], 80.0)
    # offsets 0, 20, 10, 10: the origin sits halfway between 0 and 20
    assert centres == [pytest.approx(10.0), pytest.approx(90.0)]
    with pytest.raises(SpiralChoiceError):
        spiral_choice.row_centres([[], []], 80.0)


# PICKS

def _entries(first, second):
    return [Entry("a", (first,), True), Entry("b", (second,), True)]


@pytest.mark.parametrize("order", [0, 1])
def test_the_lower_loss_wins_in_either_order(order):
    entries = _entries(13.34, 13.36)
    best, runner = spiral_choice.choose(entries[::-1] if order else entries, "spiral")
    assert (best.name, runner.name) == ("a", "b")


@pytest.mark.parametrize("order", [0, 1])
def test_an_ineligible_lower_loss_is_passed_over(order):
    entries = [Entry("low", (12.0,), False), Entry("high", (13.0,), True)]
    best, runner = spiral_choice.choose(entries[::-1] if order else entries, "spiral")
    assert best.name == "high" and runner is None


def test_no_eligible_entry_fails():
    with pytest.raises(SpiralChoiceError, match="no spiral is eligible"):
        spiral_choice.choose([Entry("low", (12.0,), False)], "spiral")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_the_sense_of_each_figure(order):
    values = [{"il_ref_db": 13.4, "rl_in_db": 12.0}, {"il_ref_db": 12.9, "rl_in_db": 11.8}]
    if order:
        values.reverse()
    found = {(junctions, "ss_hot"): value for junctions, value in zip(spiral_choice.MODELS, values)}
    assert spiral_choice.worst(found, "il_ref_db", "ss_hot") == 13.4
    assert spiral_choice.worst(found, "rl_in_db", "ss_hot") == 11.8


# VARIANTS AND GARBLED INPUT

def test_pads_of_zero_are_left_out(root):
    design = designfile.load(f"{root}/design/ku_dsa.sized.toml")
    found = spiral_choice.with_pads(design, 0.0, 0.25)
    assert set(found.pads) == {"pad_out"} and found.pads["pad_out"].target_db == 0.25
    with pytest.raises(SpiralChoiceError):
        spiral_choice.with_pads(design, 1.5, 0.0)


def test_a_width_off_the_pcell_grid_fails_with_its_name():
    with pytest.raises(SpiralChoiceError, match="trace width 3.01 um"):
        spiral_choice.candidates([3.01], values=(145.0,), below=())


def test_a_cell_the_pcell_refuses_is_marked(tmp_path):
    each = spiral_choice.candidate(3.0, 145.0)
    refused = replace(each, geometry=inductor.Geometry("inductor4", 3.0, 2.1, 59.72, 1))
    _, _, _, passed, note = spiral_choice.greenhouse(refused, str(tmp_path))
    assert not passed and note.startswith("PCell refused")


def test_missing_cell_data_fails_with_a_message(root, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(root)
    status = spiral_choice.main(["--cell-data", str(tmp_path / "none.toml"), "--no-pads"])
    assert status == 1
    assert "no cell data" in capsys.readouterr().err


def test_garbled_cell_data_fails_with_a_message(root, tmp_path, capsys, monkeypatch):
    garbled = tmp_path / "cell_data.toml"
    garbled.write_text("[lead.ind_in\nlead_a_ohm = 0.7\n")
    monkeypatch.chdir(root)
    assert spiral_choice.main(["--cell-data", str(garbled), "--no-pads"]) == 1
    assert "can't read the cell data" in capsys.readouterr().err


def test_a_garbled_width_on_the_command_line_fails(root, capsys, monkeypatch):
    monkeypatch.chdir(root)
    assert spiral_choice.main(["--widths", "1.5", "--no-pads"]) == 1
    assert "trace width 1.5 um" in capsys.readouterr().err


# SPACING AGAINST THE COUPLING
@pytest.mark.parametrize("value", [100.0, 110.0, 130.0])
def test_widest_spacing_keeps_the_room_and_one_step_more_does_not(value):
    geometry = inductor.pick(value, 3.0)
    spacing = spiral_choice.widest_spacing_um(geometry)
    limit = spiral_choice.NOFILL_MAX_UM - spiral_choice.NOFILL_ROOM_UM

    def span(gap):
        return 4 * (spirals.closest_pitch_um(geometry) - 2.0 + gap) + inductor.keepout_um(geometry)

    assert span(spacing) <= limit + 1e-9
    assert span(spacing + 0.02) > limit
    assert round(spacing / 0.02, 6).is_integer()


def test_todays_row_at_the_closest_pitch_takes_the_closest_spacing():
    assert spiral_choice.widest_spacing_um(inductor.pick(145.0, 3.0)) == pytest.approx(2.0)


def test_a_value_whose_closest_row_is_too_long_is_refused():
    with pytest.raises(SpiralChoiceError, match="closest pitch"):
        spiral_choice.widest_spacing_um(inductor.pick(150.0, 3.0))


def test_coupling_variant_keeps_the_width_and_sets_every_place():
    from telstep import spec as specfile

    spec = specfile.load(os.path.join(ROOT, "spec", "ku_dsa.toml"))
    variant = spiral_choice.with_coupling(spec, 120.0, 13.56)
    assert variant.inductor.width_um == spec.inductor.width_um
    assert variant.inductor.spacing_um == 13.56
    assert set(spirals.places(variant).values()) == {120.0}
