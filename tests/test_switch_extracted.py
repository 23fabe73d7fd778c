import tomllib

import pytest

from telstep import corners
from telstep.equations import switch
from telstep.optimise import switch_extracted


def _points(widths, ron=(640.0, 2.0), coff=(0.45, 0.3), port=(0.008, 1.3)):
    return {width: {"ron": ron[0] / width + ron[1], "coff": coff[0] * width + coff[1],
                    "port_a": port[0] * width + port[1], "port_z": port[0] * width + port[1] - 0.3}
            for width in widths}


def test_fit_through_three_widths_by_hand():
    values = switch_extracted.fit({"tt": _points((32.0, 48.0, 96.0))})["tt"]
    assert values["ron_ohm_um"] == pytest.approx(640.0, rel=1e-12)
    assert values["ron_ohm"] == pytest.approx(2.0, rel=1e-12)
    assert values["coff_ff_per_um"] == pytest.approx(0.45, rel=1e-12)
    assert values["coff_ff"] == pytest.approx(0.3, rel=1e-12)
    assert values["port_a_ff"] == pytest.approx(1.3, rel=1e-12)
    assert values["port_z_ff"] == pytest.approx(1.0, rel=1e-12)


def test_width_on_the_law_has_no_error():
    points = _points((32.0, 48.0, 64.0, 96.0))
    rows = switch_extracted.errors(switch_extracted.fit({"tt": points}), {"tt": points}, 64.0)
    assert rows[0][0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("factor", [1 / (1 - 0.051), 1 / (1 + 0.051)])
def test_check_width_just_past_five_percent_is_the_worst(factor):
    points = _points((32.0, 48.0, 64.0, 96.0))
    coefficients = switch_extracted.fit({"tt": points})
    points[64.0]["coff"] *= factor
    rows = switch_extracted.errors(coefficients, {"tt": points}, 64.0, ("ron", "coff"))
    assert rows[0][2] == "coff"
    assert rows[0][0] == pytest.approx(0.051, rel=1e-9) and rows[0][0] > switch_extracted.TOLERANCE


@pytest.mark.parametrize("first, second", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_worst_of_unequal_errors_in_both_orders(first, second):
    measured, coefficients = {}, {}
    for corner, factor in ((first, 1.04), (second, 1.02)):
        points = _points((32.0, 48.0, 64.0, 96.0))
        coefficients[corner] = switch_extracted.fit({corner: points})[corner]
        points[64.0]["ron"] *= factor
        measured[corner] = points
    rows = switch_extracted.errors(coefficients, measured, 64.0)
    assert rows[0][1] == first and rows[0][2] == "ron"


def test_same_width_twice_and_a_missing_width_fail():
    with pytest.raises(switch.FitError, match="two different widths"):
        switch_extracted.fit({"tt": _points((32.0,))}, widths=(32.0, 32.0))
    with pytest.raises(switch.FitError, match="96 um"):
        switch_extracted.fit({"tt": _points((32.0, 48.0))})


def test_extracted_figure_that_is_not_positive_fails():
    points = _points((32.0, 48.0, 64.0, 96.0))
    coefficients = switch_extracted.fit({"tt": points})
    points[64.0]["port_z"] = float("nan")
    with pytest.raises(switch.FitError, match="port_z"):
        switch_extracted.errors(coefficients, {"tt": points}, 64.0)


def test_junction_share_is_the_difference():
    bare = {"tt": _points((32.0, 48.0))}
    joined = {"tt": _points((32.0, 48.0), coff=(0.40, 0.1), port=(0.009, 1.5))}
    share = switch_extracted.junction_share(bare, joined)["tt"][48.0]
    assert share["coff"] == pytest.approx((0.40 - 0.45) * 48 + (0.1 - 0.3), rel=1e-12)
    assert share["port_a"] == pytest.approx(0.001 * 48 + 0.2, rel=1e-12)


# THE COMMITTED FIT AGAINST THE SWITCH BENCH ON SIGNOFF'S EXTRACTION
def test_committed_fit_holds_at_the_bench_width(extracted, tmp_path):
    with open(switch.EXTRACTED, "rb") as stream:
        committed = tomllib.load(stream)
    coefficients = {corner: {name: value for name, value in values.items() if not name.startswith("junction_")}
                    for corner, values in committed.items()}
    reference = switch_extracted.bench_figures(str(extracted), list(corners.load().values()), str(tmp_path))
    worst = switch_extracted.errors(coefficients, reference, switch_extracted.CHECK_WIDTH_UM, ("ron", "coff"))[0]
    print(f"worst: {100 * worst[0]:.2f} % ({worst[2]} at {worst[1]}, fit {worst[3]:.4g}, bench {worst[4]:.4g})")
    assert worst[0] <= switch_extracted.TOLERANCE


# THE FIT AS THE EQUATION STAGE READS IT
def test_extracted_fit_at_64_um_by_hand():
    fit = switch.load_extracted()["tt"]
    found = switch.extracted(64.0, "tt", switch.load_extracted(), junctions=False)
    assert found["ron"] == pytest.approx(fit["ron_ohm_um"] / 64 + fit["ron_ohm"])
    assert found["coff"] == pytest.approx(fit["coff_ff_per_um"] * 64 + fit["coff_ff"])
    joined = switch.extracted(64.0, "tt", switch.load_extracted(), junctions=True)
    assert joined["port_a"] - found["port_a"] == pytest.approx(fit["junction_port_a_ff_per_um"] * 64
                                                               + fit["junction_port_a_ff"])


def test_extracted_fit_refuses_what_it_can_not_read(tmp_path):
    with pytest.raises(switch.FitError, match="can't read the extracted switch fit"):
        switch.load_extracted(str(tmp_path / "none.toml"))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(open(switch.EXTRACTED).read().replace("coff_ff_per_um", "coff_per_um", 1))
    with pytest.raises(switch.FitError, match=r"\[tt\] must hold exactly"):
        switch.load_extracted(str(garbled))
    with pytest.raises(switch.FitError, match="no corner nokit_corner"):
        switch.extracted(64.0, "nokit_corner", switch.load_extracted())
    with pytest.raises(switch.FitError, match="positive number"):
        switch.extracted(-64.0, "tt", switch.load_extracted())
