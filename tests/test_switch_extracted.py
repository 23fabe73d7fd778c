import os
import tomllib

import pytest

from conftest import ROOT
from telstep import corners, spec
from telstep.equations import switch
from telstep.optimise import switch_extracted as extracted


def _points(widths, ron=(640.0, 2.0), coff=(0.45, 0.3), port=(0.008, 1.3)):
    return {width: {"ron": ron[0] / width + ron[1], "coff": coff[0] * width + coff[1],
                    "port_a": port[0] * width + port[1], "port_z": port[0] * width + port[1] - 0.3}
            for width in widths}


def test_fit_through_two_widths_by_hand():
    values = extracted.fit({"tt": _points((32.0, 64.0))})["tt"]
    assert values["ron_ohm_um"] == pytest.approx(640.0, rel=1e-12)
    assert values["ron_ohm"] == pytest.approx(2.0, rel=1e-12)
    assert values["coff_ff_per_um"] == pytest.approx(0.45, rel=1e-12)
    assert values["coff_ff"] == pytest.approx(0.3, rel=1e-12)
    assert values["port_a_ff"] == pytest.approx(1.3, rel=1e-12)
    assert values["port_z_ff"] == pytest.approx(1.0, rel=1e-12)


def test_third_width_on_the_law_has_no_error():
    points = _points((32.0, 48.0, 64.0))
    rows = extracted.errors(extracted.fit({"tt": points}), {"tt": points}, 48.0)
    assert rows[0][0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("factor", [1 / (1 - 0.101), 1 / (1 + 0.101)])
def test_third_width_just_past_ten_percent_is_the_worst(factor):
    points = _points((32.0, 48.0, 64.0))
    points[48.0]["coff"] *= factor
    rows = extracted.errors(extracted.fit({"tt": points}), {"tt": points}, 48.0)
    assert rows[0][2] == "coff"
    assert rows[0][0] == pytest.approx(0.101, rel=1e-9) and rows[0][0] > extracted.TOLERANCE


@pytest.mark.parametrize("first, second", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_worst_of_unequal_errors_in_both_orders(first, second):
    measured = {}
    for corner, factor in ((first, 1.05), (second, 1.02)):
        points = _points((32.0, 48.0, 64.0))
        points[48.0]["ron"] *= factor
        measured[corner] = points
    rows = extracted.errors(extracted.fit(measured), measured, 48.0)
    assert rows[0][1] == first and rows[0][2] == "ron"


def test_same_width_twice_and_a_missing_width_fail():
    with pytest.raises(switch.FitError, match="two different widths"):
        extracted.fit({"tt": _points((32.0,))}, widths=(32.0, 32.0))
    with pytest.raises(switch.FitError, match="64 um"):
        extracted.fit({"tt": _points((32.0,))})


def test_extracted_figure_that_is_not_positive_fails():
    points = _points((32.0, 48.0, 64.0))
    coefficients = extracted.fit({"tt": points})
    points[48.0]["port_z"] = float("nan")
    with pytest.raises(switch.FitError, match="port_z"):
        extracted.errors(coefficients, {"tt": points}, 48.0)


# THE COMMITTED FIT AGAINST A FRESH EXTRACTION OF THE THIRD WIDTH
def test_committed_fit_holds_at_the_third_width(tmp_path):
    with open(switch.EXTRACTED, "rb") as stream:
        coefficients = tomllib.load(stream)
    sized = spec.load(os.path.join(ROOT, "spec", "ku_dsa.toml"))
    netlists = extracted.extract(sized, (extracted.CHECK_WIDTH_UM,), str(tmp_path / "work"))
    measured = extracted.measure(netlists, list(corners.load().values()), str(tmp_path / "runs"))
    rows = extracted.errors(coefficients, measured, extracted.CHECK_WIDTH_UM)
    worst = rows[0]
    print(f"worst: {100 * worst[0]:.2f} % ({worst[2]} at {worst[1]}, fit {worst[3]:.4g}, extracted {worst[4]:.4g})")
    assert worst[0] <= extracted.TOLERANCE
