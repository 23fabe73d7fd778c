import math
import os
import shutil
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT, TT
from telstep import core, design, measure, ngspice, sp64
from telstep.decode import line_levels, lines
from telstep.metrics import SOA_MARKER, STATES, STEP_DB, MeasureError

SIZED = os.path.join(ROOT, "design", "ku_dsa.sized.toml")
BENCHES = tuple(sp64.POINTS)
CODES = np.arange(STATES)[:, None]
ALTERNATE = np.where(CODES == 0, 0.0, (-1.0) ** CODES)     # +1, -1 from code 1 on, 0 at code 0
EIGHT_DB_CODES = (CODES & 16) > 0
MATCHED = 0.01                                              # 40 dB return loss


def _band(bench):
    return np.linspace(12e9, 16e9, sp64.POINTS[bench])


def _ideal(bench):
    return STEP_DB * CODES + np.zeros((1, sp64.POINTS[bench]))


def _chain(bench, attenuation=None, phase=30.0):
    """S11, S21 and S22 of every code, one row per code: an ideal matched chain unless told otherwise."""
    if attenuation is None:
        attenuation = _ideal(bench)
    s21 = 10 ** (-attenuation / 20) * np.exp(1j * np.radians(phase))
    return {"s_1_1": np.full(s21.shape, MATCHED, complex), "s_2_1": s21, "s_2_2": np.full(s21.shape, MATCHED, complex)}


def _save(folder, bench, levels):
    """Each level as the deck writes it: codes 0 to 63 appended, frequency, real and imaginary per vector."""
    freq = np.tile(_band(bench), STATES)
    for level, s in levels.items():
        columns = []
        for vector in sp64.VECTORS:
            columns += [freq, s[vector].real.ravel(), s[vector].imag.ravel()]
        np.savetxt(os.path.join(folder, sp64.data_file(bench, level)), np.column_stack(columns))
    with open(os.path.join(folder, "run.log"), "w") as stream:
        stream.write(f"{SOA_MARKER}\n")


def _figures(folder, bench, mid, deep=None):
    _save(folder, bench, {"mid": mid, "deep": mid if deep is None else deep})
    return measure.figures(bench, str(folder), os.path.join(folder, "run.log"))


def _other(level):
    return "deep" if level == "mid" else "mid"


# IDEAL CHAIN AND HAND CALCULATION

@pytest.mark.parametrize("bench", BENCHES)
def test_ideal_chain(tmp_path, bench):
    figures = _figures(tmp_path, bench, _chain(bench))
    assert figures["rms_amp_db"] == pytest.approx(0, abs=1e-9)
    assert figures["rms_phase_deg"] == pytest.approx(0, abs=1e-9)
    assert figures["il_ref_db"] == pytest.approx(0, abs=1e-9)
    assert figures["rl_in_db"] == pytest.approx(40, rel=1e-9)
    assert figures["rl_out_db"] == pytest.approx(40, rel=1e-9)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["min_step_db"] == pytest.approx(0.5, rel=1e-9)
    assert figures["soa_violations"] == 0


@pytest.mark.parametrize("bench", BENCHES)
def test_eight_db_bit_off_by_0p3_db(tmp_path, bench):
    figures = _figures(tmp_path, bench, _chain(bench, _ideal(bench) + 0.3 * EIGHT_DB_CODES))
    assert figures["rms_amp_db"] == pytest.approx(math.sqrt(32 * 0.09 / 63), rel=1e-9)
    assert figures["rms_amp_db"] == pytest.approx(0.2138, abs=1e-4)
    assert figures["min_step_db"] == pytest.approx(0.2, rel=1e-9)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["il_ref_db"] == pytest.approx(0, abs=1e-9)


# WORSE OF THE TWO LEVELS

def _spoilt(bench, figure, worse):
    """A chain that reads worse in one figure, by more when worse is true."""
    attenuation, phase = _ideal(bench), 30.0
    if figure == "rms_amp_db":
        attenuation = attenuation + (0.3 if worse else 0.2) * EIGHT_DB_CODES
    elif figure == "rms_phase_deg":
        phase = 30.0 + (4.0 if worse else 2.0) * ALTERNATE
    elif figure == "il_ref_db":
        attenuation = attenuation + (3.0 if worse else 2.0)
    elif figure == "nonmonotonic_steps":
        columns = 2 if worse else 1
        attenuation[10, :columns] = attenuation[9, :columns]
    elif figure == "min_step_db":
        attenuation[21:, 1] += (0.1 if worse else 0.2) - STEP_DB
    s = _chain(bench, attenuation, phase)
    if figure in ("rl_in_db", "rl_out_db"):
        s["s_1_1" if figure == "rl_in_db" else "s_2_2"][40, 1] = 0.3 if worse else 0.2
    return s


WORSE_VALUES = {"rms_amp_db": math.sqrt(32 * 0.09 / 63), "rms_phase_deg": 4.0, "il_ref_db": 3.0,
                "rl_in_db": -20 * math.log10(0.3), "rl_out_db": -20 * math.log10(0.3),
                "nonmonotonic_steps": 2, "min_step_db": 0.1}


@pytest.mark.parametrize("level", sp64.LEVELS)
@pytest.mark.parametrize("figure", sorted(WORSE_VALUES))
def test_worse_level_either_order(tmp_path, figure, level):
    spoilt = {level: _spoilt("sp64", figure, True), _other(level): _spoilt("sp64", figure, False)}
    figures = _figures(tmp_path, "sp64", spoilt["mid"], spoilt["deep"])
    assert figures[figure] == pytest.approx(WORSE_VALUES[figure], rel=1e-9)
    assert figures[f"{figure}_{level}"] == pytest.approx(WORSE_VALUES[figure], rel=1e-9)
    assert figures[f"{figure}_{_other(level)}"] != pytest.approx(WORSE_VALUES[figure], rel=1e-6)


# SPECIFICATION LIMITS

def _rows():
    with open(os.path.join(ROOT, "signoff", "dsa.limits.toml"), "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    return {row["figure"].split(".")[1]: row for row in rows
            if row["figure"].startswith("sp64.") and not row.get("stretch") and row["figure"] != "sp64.soa_violations"}


ROWS = _rows()


def _at(bench, figure, value):
    """A chain whose figure reads exactly value."""
    attenuation, phase = _ideal(bench), 30.0
    if figure == "rms_amp_db":
        attenuation = attenuation + value * ALTERNATE
    elif figure == "rms_phase_deg":
        phase = 30.0 + value * ALTERNATE
    elif figure == "il_ref_db":
        attenuation = attenuation + value
    elif figure == "nonmonotonic_steps":
        attenuation[10, :value] = attenuation[9, :value]
    s = _chain(bench, attenuation, phase)
    if figure in ("rl_in_db", "rl_out_db"):
        s["s_1_1" if figure == "rl_in_db" else "s_2_2"][63, -1] = 10 ** (-value / 20)
    return s


def test_every_chain_row_has_a_case():
    assert sorted(ROWS) == ["il_ref_db", "nonmonotonic_steps", "rl_in_db", "rl_out_db", "rms_amp_db", "rms_phase_deg"]


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("past", [True, False], ids=["past", "within"])
@pytest.mark.parametrize("figure", sorted(ROWS))
def test_limits_of_the_specification_rows(tmp_path, bench, figure, past):
    row = ROWS[figure]
    if figure == "nonmonotonic_steps":
        value = row["max"] + 1 if past else row["max"]
    elif "max" in row:
        value = row["max"] + (0.01 if past else -0.01)
    else:
        value = row["min"] + (-0.01 if past else 0.01)
    figures = _figures(tmp_path, bench, _chain(bench), _at(bench, figure, value))
    assert figures[figure] == pytest.approx(value, rel=1e-9)
    failed = figures[figure] > row["max"] if "max" in row else figures[figure] < row["min"]
    assert failed == past


# NO SIGNAL AT RFOUT

@pytest.mark.parametrize("code", [0, 40])
def test_zero_s21_is_printed_and_fails(tmp_path, capsys, code):
    deep = _chain("sp64")
    deep["s_2_1"][code, 3] = 0
    _save(tmp_path, "sp64", {"mid": _chain("sp64"), "deep": deep})
    assert measure.main(["sp64", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    per_level = [f"{name}_{level}" for level in ("mid", "deep") for name in measure.WORSE]
    assert sorted(printed) == sorted([*measure.WORSE, *per_level, "bit0p5_db", "soa_violations"])
    figures = {name: float(value) for name, value in printed.items()}
    assert figures["rms_phase_deg"] == 180 == figures["rms_phase_deg_deep"]
    assert figures["rms_phase_deg_mid"] == pytest.approx(0, abs=1e-9)
    assert figures["rms_amp_db"] > ROWS["rms_amp_db"]["max"]
    assert figures["nonmonotonic_steps"] >= 1
    assert figures["il_ref_db"] == (pytest.approx(300) if code == 0 else pytest.approx(0, abs=1e-5))


# BROKEN RAW DATA

def _written(folder, bench="sp64"):
    _save(folder, bench, {level: _chain(bench) for level in sp64.LEVELS})
    return os.path.join(folder, sp64.data_file(bench, "deep"))


def _fails(folder, bench="sp64"):
    with pytest.raises(MeasureError):
        measure.sp64_figures(str(folder), bench)
    assert measure.main([bench, "--dir", str(folder)]) == 1


@pytest.mark.parametrize("level", sp64.LEVELS)
def test_missing_raw_file_fails(tmp_path, level):
    _written(tmp_path)
    os.remove(tmp_path / sp64.data_file("sp64", level))
    _fails(tmp_path)


@pytest.mark.parametrize("cut", ["last_code", "last_row", "half_row"])
def test_truncated_raw_file_fails(tmp_path, cut):
    path = _written(tmp_path)
    text = open(path).read()
    rows = text.splitlines(keepends=True)
    kept = {"last_code": "".join(rows[:-17]), "last_row": "".join(rows[:-1]), "half_row": text[:len(text) - 100]}[cut]
    open(path, "w").write(kept)
    _fails(tmp_path)


@pytest.mark.parametrize("line", ["1.2e10 0.5 garbled", "", "1.2e10 nan 0 1.2e10 0.5 0 1.2e10 0.01 0"])
def test_garbled_line_fails(tmp_path, line):
    path = _written(tmp_path)
    rows = open(path).read().splitlines()
    rows[500] = line
    open(path, "w").write("\n".join(rows) + "\n")
    _fails(tmp_path)


def test_long_band_read_as_short_fails(tmp_path):
    _save(tmp_path, "sp64", {level: _chain("sp64") for level in sp64.LEVELS})
    for level in sp64.LEVELS:
        shutil.copy(tmp_path / sp64.data_file("sp64", level), tmp_path / sp64.data_file("sp64_short", level))
    _fails(tmp_path, "sp64_short")


def test_one_code_off_the_grid_fails(tmp_path):
    path = _written(tmp_path)
    table = np.loadtxt(path)
    table[17 * 30:17 * 31, ::3] += 0.25e9
    np.savetxt(path, table)
    _fails(tmp_path)


def test_zero_reflection_fails(tmp_path):
    deep = _chain("sp64")
    deep["s_2_2"][5, 2] = 0
    _save(tmp_path, "sp64", {"mid": _chain("sp64"), "deep": deep})
    _fails(tmp_path)


def test_missing_log_fails(tmp_path):
    _written(tmp_path)
    os.remove(tmp_path / "run.log")
    assert measure.main(["sp64", "--dir", str(tmp_path)]) == 1


# THE DECK

@pytest.mark.parametrize("bench", BENCHES)
def test_committed_deck_is_generated(bench):
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as stream:
        committed = stream.read()
    assert sp64.deck(design.load(SIZED), "design/ku_dsa.sized.toml", bench) == committed


@pytest.mark.parametrize("bench", BENCHES)
def test_deck_alters_every_code_at_both_levels(bench):
    """Replays the control section: every wrdata sees exactly the levels of its code."""
    sized = design.load(SIZED)
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as stream:
        text = stream.read().lower()
    netlist, control = text.split("\n.control\n")
    assert f"xdut {' '.join(core.ports(sized)).lower()} dsa_core" in netlist.splitlines()
    assert ".param swsoa=1" in netlist.splitlines()
    assert "reset" not in control

    gates = {f"v{gate.lower()}": gate for gate in lines(sized)}
    sources = [line.split() for line in netlist.splitlines() if line.split()[:1] and line.split()[0] in gates]
    state = {words[0]: {"{vdd}": "on", "-0.9": "mid"}[words[3]] for words in sources}
    assert sorted(state) == sorted(gates)
    off, written = None, {level: [] for level in sp64.LEVELS}
    steps = control.splitlines()
    assert steps[:5] == ["set num_threads=1", "optran 1 10 10 0 0 0", "op", f"echo {SOA_MARKER}", "let on = @vdd[dc]"]
    for step in steps:
        words = step.split()
        if step == "set off = -0.9":
            off = "mid"
        elif step == "let off = -@vdd[dc]":
            off = "deep"
        elif words[:1] == ["alter"]:
            state[words[1]] = {"$on": "on", "$off": off}[words[4]]
        elif words[:1] == ["wrdata"]:
            assert words[2:] == list(sp64.VECTORS)
            written[words[1][len(bench) + 1:-len(".txt")]].append(dict(state))
    assert sum(step == f"sp lin {sp64.POINTS[bench]} 12g 16g" for step in steps) == 2 * STATES
    for level in sp64.LEVELS:
        assert len(written[level]) == STATES
        for code, seen in enumerate(written[level]):
            expected = line_levels(sized, code)
            assert seen == {source: "on" if expected[gate] else level for source, gate in gates.items()}


# THE DECK ON A STAND-IN CORE

@pytest.fixture(scope="module")
def stand_in_run(tmp_path_factory):
    assert design.load(SIZED).order == (16, 2, 8, 4), "the stand-in core is drawn for the order 16-2-8-4"
    folder = tmp_path_factory.mktemp("sp64_stand_in")
    shutil.copy(os.path.join(CASES, "sp64", "ideal_core.spice"), folder / "cells.spice")
    deck = ngspice.header(TT) + ".include cells.spice\n" + ngspice.bench_body(os.path.join(ROOT, "benches", "sp64.sp"))
    return measure.figures("sp64", str(folder), ngspice.run(str(folder), deck))


def test_stand_in_core_through_ngspice(stand_in_run):
    assert stand_in_run["rms_amp_db"] == pytest.approx(math.sqrt(32 * 0.09 / 63), abs=1e-3)
    assert stand_in_run["min_step_db"] == pytest.approx(0.2, abs=1e-3)
    assert stand_in_run["il_ref_db"] < 0.01
    assert stand_in_run["rms_phase_deg"] < 1e-3
    assert stand_in_run["rl_in_db"] > 60
    assert stand_in_run["rl_out_db"] > 60
    assert stand_in_run["nonmonotonic_steps"] == 0
    assert stand_in_run["soa_violations"] == 0


# THE 0.5 DB BIT'S OWN STEP
@pytest.mark.parametrize("bench", ["sp64", "sp64_short"])
def test_half_db_step_of_an_ideal_chain(tmp_path, bench):
    figures = _figures(tmp_path, bench, _chain(bench), _chain(bench))
    assert figures["bit0p5_db"] == pytest.approx(0.5, abs=1e-9)


def test_half_db_step_by_hand():
    freq = np.linspace(12e9, 16e9, 5)
    s21 = np.ones((64, 5), complex)
    s21[1, 2] = 10 ** (-0.43 / 20)
    s21[1, 0] = 10 ** (-0.9 / 20)
    assert measure.half_db_step(freq, s21) == pytest.approx(0.43, abs=1e-12)


def test_half_db_step_without_14_ghz_fails():
    with pytest.raises(MeasureError, match="14 GHz"):
        measure.half_db_step(np.linspace(12.1e9, 16.1e9, 5), np.ones((64, 5), complex))
