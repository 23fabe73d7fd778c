import math
import os
import shutil

import numpy as np
import pytest

from conftest import CASES, TT
from telstep import measure, ngspice
from telstep.metrics import MeasureError

FREQ = np.linspace(12e9, 16e9, 17)


# HAND CALCULATION: ideal 10 ohm / 20 fF switches through the real bench deck

def _nodal_spdt(f):
    """S(P0,C) of the ideal spdt with P0 selected, from its three node equations."""
    w = 2 * math.pi * f
    y_on, y_off = 0.1 + 1j * w * 20e-15, 1e-15 + 1j * w * 20e-15
    g = 1 / 50
    matrix = np.array([[g + y_on + y_off, -y_on, -y_off],
                       [-y_on, g + y_on + y_off, 0],
                       [-y_off, 0, g + y_off + y_on]])
    volts = np.linalg.solve(matrix, np.array([2 * g, 0, 0]))
    return volts[1]


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch_ideal")
    shutil.copy(os.path.join(CASES, "switch", "ideal_cells.spice"), folder / "cells.spice")
    deck = ngspice.header(TT) + ".include cells.spice\n" + ngspice.bench_body("benches/switch.sp")
    ngspice.run(str(folder), deck)
    return measure.switch_figures(str(folder))


def test_ron_and_coff_of_ideal_switch(ideal_run):
    w = 2 * math.pi * 14e9
    ron = 0.1 / (0.01 + (w * 20e-15) ** 2)
    assert ideal_run["series_ron_ohm"] == pytest.approx(ron, rel=1e-3)
    assert ideal_run["series_coff_ff"] == pytest.approx(20.0, rel=1e-3)


def test_series_loss_of_ideal_switch(ideal_run):
    worst = max(-20 * math.log10(abs(2 * 50 / (2 * 50 + 1 / (0.1 + 2j * math.pi * f * 20e-15)))) for f in FREQ)
    assert ideal_run["series_il_db"] == pytest.approx(worst, abs=2e-3)


def test_spdt_loss_of_ideal_switches(ideal_run):
    worst = max(-20 * math.log10(abs(_nodal_spdt(f))) for f in FREQ)
    assert ideal_run["spdt_il_db"] == pytest.approx(worst, abs=2e-3)


# WORST PICKS on synthetic raw data

def _base():
    ones = np.ones(len(FREQ), complex)
    drive1 = {"c": 1.1, "p0": 0.9, "p1": 0.05, "a": 1.1, "cc": 0.9, "d": 0.05,
              "on_a": 1.05, "on_z": 0.9, "off_a": 1.9, "off_z": 0.1}
    drive2 = {"c": 0.9, "p0": 1.1, "p1": 0.05, "a": 0.9, "cc": 1.1, "d": 0.05,
              "on_a": 0.9, "on_z": 1.05, "off_a": 0.1, "off_z": 1.9}
    return {level: {1: {k: v * ones for k, v in drive1.items()}, 2: {k: v * ones for k, v in drive2.items()}}
            for level in measure.SWITCH_LEVELS}


def _write(folder, data):
    for level, sets in data.items():
        for number, nodes in sets.items():
            columns = []
            for name in measure.SWITCH_NODES:
                columns += [FREQ, nodes[name].real, nodes[name].imag]
            np.savetxt(os.path.join(folder, f"switch_{level}_{number}.txt"), np.column_stack(columns))
    return measure.switch_figures(str(folder))


@pytest.mark.parametrize("index", [0, len(FREQ) - 1])
def test_worst_frequency_first_or_last(tmp_path, index):
    data = _base()
    data["mid"][1]["p0"][index] = 0.5
    data["deep"][1]["p1"][index] = 0.3
    figures = _write(tmp_path, data)
    assert figures["spdt_il_db"] == pytest.approx(-20 * math.log10(0.5))
    assert figures["spdt_iso_db"] == pytest.approx(-20 * math.log10(0.3))


@pytest.mark.parametrize("worse", ["mid", "deep"])
def test_worse_gate_level_either_order(tmp_path, worse):
    data = _base()
    better = "deep" if worse == "mid" else "mid"
    data[worse][1]["cc"][:] = 0.7
    data[better][1]["cc"][:] = 0.8
    data[worse][1]["d"][:] = 0.2
    data[better][1]["d"][:] = 0.1
    figures = _write(tmp_path, data)
    assert figures["dpdt_il_db"] == pytest.approx(-20 * math.log10(0.7))
    assert figures["dpdt_iso_db"] == pytest.approx(-20 * math.log10(0.2))


def test_missing_file_fails(tmp_path):
    _write(tmp_path, _base())
    os.remove(tmp_path / "switch_deep_2.txt")
    with pytest.raises(MeasureError):
        measure.switch_figures(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    _write(tmp_path, _base())
    with open(tmp_path / "switch_mid_1.txt", "w") as stream:
        stream.write("1.2e10 0.5\nnot a number\n")
    with pytest.raises(MeasureError):
        measure.switch_figures(str(tmp_path))


def test_short_sweep_fails(tmp_path):
    _write(tmp_path, _base())
    lines = open(tmp_path / "switch_mid_2.txt").read().splitlines()
    with open(tmp_path / "switch_mid_2.txt", "w") as stream:
        stream.write("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        measure.switch_figures(str(tmp_path))


def test_post_script_fails_without_log(tmp_path):
    _write(tmp_path, _base())
    assert measure.main(["switch", "--dir", str(tmp_path)]) == 1
