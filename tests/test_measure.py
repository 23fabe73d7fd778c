import math
import os
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT, TT
from telstep import measure, ngspice
from telstep.metrics import MeasureError

FREQ = np.linspace(12e9, 16e9, 17)
CENTRE = 8                          # 14 GHz
DECK = os.path.join(ROOT, "benches", "switch.sp")
RUN_FILES = tuple(f"switch_{level}_{drive}.txt" for level in measure.SWITCH_LEVELS for drive in (1, 2))


def _loss(s):
    return -20 * math.log10(abs(s))


# HAND CALCULATION: ideal switch cells through the real bench deck

# cells as (node, other node or None for ground, on), gated as the bench gates them
SPDT_NODES = ("c", "p0", "p1")
SPDT_CELLS = (("c", "p0", True), ("c", "p1", False), ("p0", None, False), ("p1", None, True))
DPDT_NODES = ("a", "b", "cc", "d")
DPDT_CELLS = (("a", "cc", True), ("a", "d", False), ("b", "cc", False), ("b", "d", False),
              ("a", None, False), ("b", None, True), ("cc", None, False), ("d", None, True))


def _cell(f, on):
    """Admittance of one sw_series of tests/cases/switch/ideal_cells.spice."""
    w = 2 * math.pi * f
    resonant = 1 / (1 / (1j * w * 20e-15) + 1j * w * 2e-9)
    switched = 1 / (1 / (1 if on else 1e-15) + 1 / (1j * w * 10e-15))
    return (0.1 if on else 1e-15) + resonant + switched


def _nodal(f, nodes, cells, driven):
    """Node voltages of a cell network whose every node is a 50 ohm port, the driven one fed 2 V."""
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.eye(len(nodes), dtype=complex) / 50
    for a, b, on in cells:
        y = _cell(f, on)
        matrix[index[a], index[a]] += y
        if b is not None:
            matrix[index[b], index[b]] += y
            matrix[index[a], index[b]] -= y
            matrix[index[b], index[a]] -= y
    current = np.zeros(len(nodes), complex)
    current[index[driven]] = 2 / 50
    return dict(zip(nodes, np.linalg.solve(matrix, current)))


def _nodal_spdt(f, driven="c"):
    return _nodal(f, SPDT_NODES, SPDT_CELLS, driven)


def _nodal_dpdt(f, driven="a"):
    return _nodal(f, DPDT_NODES, DPDT_CELLS, driven)


@pytest.fixture(scope="module")
def ideal_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch_ideal")
    shutil.copy(os.path.join(CASES, "switch", "ideal_cells.spice"), folder / "cells.spice")
    deck = ngspice.header(TT) + ".include cells.spice\n" + ngspice.bench_body(DECK)
    ngspice.run(str(folder), deck)
    return str(folder)


@pytest.fixture(scope="module")
def ideal_run(ideal_folder):
    return measure.switch_figures(ideal_folder)


def _centre(folder, level, drive):
    """Raw node voltages of one run file at 14 GHz."""
    freq, nodes = measure.read_wrdata(os.path.join(folder, f"switch_{level}_{drive}.txt"), measure.SWITCH_NODES)
    assert freq[CENTRE] == pytest.approx(14e9, rel=1e-9)
    return {name: values[CENTRE] for name, values in nodes.items()}


def test_ron_and_coff_of_ideal_switch(ideal_run):
    w = 2 * math.pi * 14e9
    ron = (1 / _cell(14e9, True)).real
    coff_ff = _cell(14e9, False).imag / w * 1e15
    assert ideal_run["series_ron_ohm"] == pytest.approx(ron, rel=1e-3)
    assert ideal_run["series_coff_ff"] == pytest.approx(coff_ff, rel=1e-3)
    assert ideal_run["series_ron_coff_fs"] == pytest.approx(ron * coff_ff, rel=1e-3)


def test_series_loss_of_ideal_switch(ideal_run):
    worst = max(_loss(2 * 50 / (2 * 50 + 1 / _cell(f, True))) for f in FREQ)
    assert ideal_run["series_il_db"] == pytest.approx(worst, abs=2e-3)


def test_spdt_loss_of_ideal_switches(ideal_run):
    worst = max(_loss(_nodal_spdt(f)["p0"]) for f in FREQ)
    assert ideal_run["spdt_il_db"] == pytest.approx(worst, abs=2e-3)


def test_spdt_return_loss_and_isolation_of_ideal_switches(ideal_folder, ideal_run):
    from_c, from_p0 = _nodal_spdt(14e9, "c"), _nodal_spdt(14e9, "p0")
    for level in measure.SWITCH_LEVELS:
        drive1, drive2 = _centre(ideal_folder, level, 1), _centre(ideal_folder, level, 2)
        assert drive1["c"] - 1 == pytest.approx(from_c["c"] - 1, rel=1e-4)
        assert drive2["p0"] - 1 == pytest.approx(from_p0["p0"] - 1, rel=1e-4)
        assert drive1["p1"] == pytest.approx(from_c["p1"], rel=1e-4)

    return_loss = min(min(_loss(_nodal_spdt(f, "c")["c"] - 1), _loss(_nodal_spdt(f, "p0")["p0"] - 1)) for f in FREQ)
    isolation = min(_loss(_nodal_spdt(f, "c")["p1"]) for f in FREQ)
    assert ideal_run["spdt_rl_db"] == pytest.approx(return_loss, abs=1e-3)
    assert ideal_run["spdt_iso_db"] == pytest.approx(isolation, abs=1e-3)


def test_dpdt_figures_of_ideal_switches(ideal_folder, ideal_run):
    from_a, from_cc = _nodal_dpdt(14e9, "a"), _nodal_dpdt(14e9, "cc")
    for level in measure.SWITCH_LEVELS:
        drive1, drive2 = _centre(ideal_folder, level, 1), _centre(ideal_folder, level, 2)
        assert drive1["cc"] == pytest.approx(from_a["cc"], rel=1e-4)
        assert drive1["d"] == pytest.approx(from_a["d"], rel=1e-4)
        assert drive1["a"] - 1 == pytest.approx(from_a["a"] - 1, rel=1e-4)
        assert drive2["cc"] - 1 == pytest.approx(from_cc["cc"] - 1, rel=1e-4)

    insertion_loss = max(_loss(_nodal_dpdt(f)["cc"]) for f in FREQ)
    isolation = min(_loss(_nodal_dpdt(f)["d"]) for f in FREQ)
    return_loss = min(min(_loss(_nodal_dpdt(f, "a")["a"] - 1), _loss(_nodal_dpdt(f, "cc")["cc"] - 1)) for f in FREQ)
    assert ideal_run["dpdt_il_db"] == pytest.approx(insertion_loss, abs=1e-3)
    assert ideal_run["dpdt_iso_db"] == pytest.approx(isolation, abs=1e-3)
    assert ideal_run["dpdt_rl_db"] == pytest.approx(return_loss, abs=1e-3)


def test_wrdata_columns_of_the_bench():
    with open(DECK) as stream:
        lines = [line.split() for line in stream if line.split()[:1] and line.split()[0].lower() == "wrdata"]
    assert sorted(line[1] for line in lines) == sorted(RUN_FILES)
    for line in lines:
        assert line[2:] == [f"v({node})" for node in measure.SWITCH_NODES]


# WORST PICKS on synthetic raw data

DRIVEN = {1: ("c", "a", "on_a", "off_a"), 2: ("p0", "cc", "on_z", "off_z")}

# figure, the (drive, node) readings it picks from, the worst S and a lesser fault
PICKS = (
    ("spdt_il_db", ((1, "p0"),), 0.5, 0.7),
    ("spdt_iso_db", ((1, "p1"),), 0.3, 0.2),
    ("spdt_rl_db", ((1, "c"), (2, "p0")), 0.4, 0.3),
    ("dpdt_il_db", ((1, "cc"),), 0.5, 0.7),
    ("dpdt_iso_db", ((1, "d"),), 0.3, 0.2),
    ("dpdt_rl_db", ((1, "a"), (2, "cc")), 0.4, 0.3),
    ("series_il_db", ((1, "on_z"),), 0.5, 0.7),
)
WORST_CASES = [pytest.param(figure, ports[k], ports[-1 - k], level, index, worst, lesser,
                            id=f"{figure}-{ports[k][1]}-{level}-{index}")
               for figure, ports, worst, lesser in PICKS
               for k in range(len(ports))
               for level in measure.SWITCH_LEVELS
               for index in (0, len(FREQ) - 1)]


def _base():
    ones = np.ones(len(FREQ), complex)
    drive1 = {"c": 1.1, "p0": 0.9, "p1": 0.05, "a": 1.1, "cc": 0.9, "d": 0.05,
              "on_a": 1.05, "on_z": 0.9, "off_a": 1.9, "off_z": 0.1}
    drive2 = {"c": 0.9, "p0": 1.1, "p1": 0.05, "a": 0.9, "cc": 1.1, "d": 0.05,
              "on_a": 0.9, "on_z": 1.05, "off_a": 0.1, "off_z": 1.9}
    return {level: {1: {k: v * ones for k, v in drive1.items()}, 2: {k: v * ones for k, v in drive2.items()}}
            for level in measure.SWITCH_LEVELS}


def _save(folder, data):
    for level, sets in data.items():
        for number, nodes in sets.items():
            columns = []
            for name in measure.SWITCH_NODES:
                columns += [FREQ, nodes[name].real, nodes[name].imag]
            np.savetxt(os.path.join(folder, f"switch_{level}_{number}.txt"), np.column_stack(columns))


def _write(folder, data):
    _save(folder, data)
    return measure.switch_figures(str(folder))


def _other(level):
    return "deep" if level == "mid" else "mid"


def _series(sets, prefix, z):
    """Readings of both drives for an impedance z in series between two 50 ohm ports."""
    s11, s21 = z / (z + 100), 100 / (z + 100)
    sets[1][f"{prefix}_a"], sets[1][f"{prefix}_z"] = 1 + s11, s21
    sets[2][f"{prefix}_a"], sets[2][f"{prefix}_z"] = s21, 1 + s11


@pytest.mark.parametrize("figure, port, other_port, level, index, worst, lesser", WORST_CASES)
def test_worst_port_frequency_and_level(tmp_path, figure, port, other_port, level, index, worst, lesser):
    data = _base()
    for where, (drive, node), point, s in ((level, port, index, worst),
                                           (_other(level), other_port, len(FREQ) - 1 - index, lesser)):
        data[where][drive][node][point] = s + (1 if node in DRIVEN[drive] else 0)
    assert _write(tmp_path, data)[figure] == pytest.approx(_loss(worst))


@pytest.mark.parametrize("ron_worse", measure.SWITCH_LEVELS)
@pytest.mark.parametrize("coff_worse", measure.SWITCH_LEVELS)
def test_worse_ron_and_coff_either_level(tmp_path, ron_worse, coff_worse):
    data = _base()
    w = 2 * math.pi * FREQ
    for level in measure.SWITCH_LEVELS:
        ron = np.full(len(FREQ), 12.0 if level == ron_worse else 10.0)
        coff = np.full(len(FREQ), 30e-15 if level == coff_worse else 25e-15)

        # Both switches read worse away from 14 GHz, so a figure taken at another point shows up.
        off_centre = np.arange(len(FREQ)) != CENTRE
        ron[off_centre] += 5
        coff[off_centre] += 15e-15
        _series(data[level], "on", ron + 0j)
        _series(data[level], "off", 1 / (1j * w * coff))

    figures = _write(tmp_path, data)
    assert figures["series_ron_ohm"] == pytest.approx(12.0)
    assert figures["series_coff_ff"] == pytest.approx(30.0)
    assert figures["series_ron_coff_fs"] == pytest.approx(360.0)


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


# FREQUENCY GRID

def _set_grid(path, freq, nodes=measure.SWITCH_NODES):
    table = np.loadtxt(path)
    for name in nodes:
        table[:, 3 * measure.SWITCH_NODES.index(name)] = freq
    np.savetxt(path, table)


@pytest.mark.parametrize("freq", [np.linspace(1e9, 5e9, 17), np.zeros(17)], ids=["1_to_5_ghz", "zeroed"])
def test_run_off_the_band_fails(tmp_path, freq):
    _save(tmp_path, _base())
    for name in RUN_FILES:
        _set_grid(tmp_path / name, freq)
    with pytest.raises(MeasureError):
        measure.switch_figures(str(tmp_path))


def test_vector_on_another_grid_fails(tmp_path):
    _save(tmp_path, _base())
    _set_grid(tmp_path / "switch_deep_1.txt", FREQ + 0.25e9, nodes=("cc",))
    with pytest.raises(MeasureError):
        measure.switch_figures(str(tmp_path))


def test_files_on_different_grids_fail(tmp_path):
    _save(tmp_path, _base())
    _set_grid(tmp_path / "switch_deep_2.txt", FREQ + 0.25e9)
    with pytest.raises(MeasureError):
        measure.switch_figures(str(tmp_path))


def test_grid_within_print_rounding_passes(tmp_path):
    _save(tmp_path, _base())
    for name in RUN_FILES:
        _set_grid(tmp_path / name, FREQ * (1 + 5e-9))
    assert measure.switch_figures(str(tmp_path))["spdt_il_db"] == pytest.approx(_loss(0.9))


def test_grid_one_ppm_off_fails(tmp_path):
    _save(tmp_path, _base())
    for name in RUN_FILES:
        _set_grid(tmp_path / name, FREQ * (1 + 1e-6))
    with pytest.raises(MeasureError):
        measure.switch_figures(str(tmp_path))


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
