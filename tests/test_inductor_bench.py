import math
import os
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import ROOT
from telstep import devices, inductors, measure, spec as specfile
from telstep.equations import inductor
from telstep.metrics import MeasureError

LEAD_F = {"A VSS": 3.0e-15, "A Z": 1.0e-15, "Z VSS": 3.0e-15}
NODES = tuple(measure.inductor_node(cell) for cell in devices.INDUCTOR_CELLS)


def _netlists():
    spec = specfile.load(os.path.join(ROOT, "spec", "ku_dsa.toml"))
    lines = [f".include {ROOT}/models/inductors.lib"]
    picked = inductors.geometries(spec)
    for cell, geometry in picked.items():
        lines += [f".subckt {cell} A Z VSS", inductors.device_line(geometry)]
        lines += [f"C{k} {nodes} {value!r}" for k, (nodes, value) in enumerate(LEAD_F.items())]
        lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", picked


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inductor_bench")
    cells, picked = _netlists()
    deck = open(os.path.join(ROOT, "benches", "inductor.sp")).read()
    title, rest = deck.split("\n", 1)
    (folder / "bench.sp").write_text(f"{title}\n{cells}{rest}")
    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return folder, picked


def _hand(geometry):
    """Z into A with Z at VSS from the model's closed forms, the leads' capacitance at A."""
    load = LEAD_F["A VSS"] + LEAD_F["A Z"]

    def z(freq):
        return inductor.one_port_z(geometry, freq, load_f=load)

    centre = z(14e9)
    resonance = brentq(lambda freq: (1 / z(freq)).imag, 2e9, 2e12, xtol=1e3)
    return centre.imag / (2 * math.pi * 14e9) * 1e12, centre.imag / centre.real, resonance / 1e9


def test_bench_against_the_hand_calculation(bench_run):
    folder, picked = bench_run
    figures = measure.inductor_figures(str(folder))
    l_ph, q, srf_ghz = _hand(picked["ind_in"])
    print(f"ind_in: bench L {figures['ind_in_l_ph']:.3f} pH, Q {figures['ind_in_q']:.3f}, "
          f"self-resonance {figures['ind_in_srf_ghz']:.2f} GHz; hand {l_ph:.3f} pH, {q:.3f}, {srf_ghz:.2f} GHz")
    assert figures["ind_in_l_ph"] == pytest.approx(l_ph, rel=1e-3)
    assert figures["ind_in_q"] == pytest.approx(q, rel=1e-3)
    # linear between points 2 GHz apart
    assert figures["ind_in_srf_ghz"] == pytest.approx(srf_ghz, rel=1e-3)


def test_every_cell_has_three_figures(bench_run):
    figures = measure.inductor_figures(str(bench_run[0]))
    assert len(figures) == 3 * len(devices.INDUCTOR_CELLS)
    assert all(value > 0 for value in figures.values())


def test_deck_writes_the_nodes_in_the_post_scripts_order():
    deck = open(os.path.join(ROOT, "benches", "inductor.sp")).read()
    written = [line.split()[2:] for line in deck.splitlines() if line.startswith("wrdata ")]
    assert written == [[f"v({node})" for node in NODES]] * 2
    for cell, node in zip(devices.INDUCTOR_CELLS, NODES):
        assert f" {node} 0 0 {cell}\n" in deck


# POST SCRIPT INPUTS
def _write(folder, name, freq, values):
    rows = []
    for k, f in enumerate(freq):
        row = []
        for node in NODES:
            z = values[node][k]
            row += [f, z.real, z.imag]
        rows.append(" ".join(f"{x:.9e}" for x in row))
    (folder / name).write_text("\n".join(rows) + "\n")


def _case(folder, centre=14e9, sweep=measure.SWEEP_HZ, points=measure.SWEEP_POINTS, z14=1 + 13j):
    freq = np.linspace(*sweep, points)
    inductive = {node: 1 + 1j * 1e-9 * freq * (1 - (freq / 500e9) ** 2) for node in NODES}
    _write(folder, "inductor_14g.txt", [centre], {node: [z14] for node in NODES})
    _write(folder, "inductor_sweep.txt", freq, inductive)


def test_post_script_reads_a_synthetic_run(tmp_path):
    _case(tmp_path)
    figures = measure.inductor_figures(str(tmp_path))
    assert figures["ind_in_l_ph"] == pytest.approx(13 / (2 * math.pi * 14e9) * 1e12)
    assert figures["ind_in_q"] == pytest.approx(13.0)
    assert figures["ind_out_srf_ghz"] == pytest.approx(500.0, rel=1e-3)


@pytest.mark.parametrize("change, reason", [
    ({"centre": 15e9}, "not 1.4e\\+10 Hz"),
    ({"sweep": (1e9, 2e12)}, "expected 2e\\+09"),
    ({"points": 999}, "rows, expected 1000"),
    ({"z14": -1 + 13j}, "not an inductor's"),
    ({"z14": 1 - 13j}, "not an inductor's"),
])
def test_post_script_refuses_a_wrong_run(tmp_path, change, reason):
    _case(tmp_path, **change)
    with pytest.raises(MeasureError, match=reason):
        measure.inductor_figures(str(tmp_path))


@pytest.mark.parametrize("missing", ["inductor_14g.txt", "inductor_sweep.txt"])
def test_post_script_refuses_a_missing_file(tmp_path, missing):
    _case(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure.inductor_figures(str(tmp_path))


def test_post_script_refuses_a_garbled_line(tmp_path):
    _case(tmp_path)
    path = tmp_path / "inductor_sweep.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unparsed line 11"):
        measure.inductor_figures(str(tmp_path))


# SELF-RESONANCE
def _reactive(susceptance):
    return 1 / (-1j * np.asarray(susceptance, float))


def test_first_crossing_is_taken_in_either_order():
    freq = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    # two crossings: the first, between 2 and 3, counts whichever is deeper
    assert measure.self_resonance_hz(freq, _reactive([2.0, 1.0, -1.0, 3.0, -3.0])) == pytest.approx(2.5)
    assert measure.self_resonance_hz(freq, _reactive([2.0, 3.0, -3.0, 1.0, -1.0])) == pytest.approx(2.5)


def test_no_crossing_prints_a_failing_zero():
    assert measure.self_resonance_hz(np.array([1.0, 2.0]), _reactive([1.0, 2.0])) == 0.0


def test_capacitive_at_the_start_is_refused():
    with pytest.raises(MeasureError, match="already capacitive"):
        measure.self_resonance_hz(np.array([1.0, 2.0]), _reactive([-1.0, 2.0]))
