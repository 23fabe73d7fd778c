import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from telstep import corners, design as designfile, ngspice
from telstep.equations import resistor, switch
from telstep.metrics import STATES, STEP_DB, rms_amp_db

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "tpad_8db_r2_doubled.patch"
CELL = "tpad_8db"
SHUNT_ARM = re.compile(r"^XR2 mid VSS VSS rppd w=([0-9.]+)u l=([0-9.]+)u$", re.M)
FREQ_HZ = 14e9

# hand calculation of the fault note at 14 GHz, tt: the 8 dB bit reads 8.000 dB with R2 and 5.895 dB with 2 x R2
HAND_CHANGE_DB = 2.105
HAND_RMS_DB = 1.501


def _render(folder, patch=None):
    """Netlists of every cell, as python3 -m telstep.netlist writes them in a copy of the repository."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in files.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, folder / name)
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr

    # rendered from scratch, so that a cell that is no longer written can't pass as unchanged
    shutil.rmtree(folder / "cells")
    rendered = subprocess.run([sys.executable, "-m", "telstep.netlist"], cwd=folder,
                              env={**os.environ, "PYTHONPATH": str(folder)}, capture_output=True, text=True)
    assert rendered.returncode == 0, rendered.stderr
    return {path.name: path.read_text() for path in (folder / "cells").glob("*.spice")}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return (_render(tmp_path_factory.mktemp("clean")),
            _render(tmp_path_factory.mktemp("planted"), PATCH))


def _shunt_arm_ohm(text):
    found = SHUNT_ARM.findall(text)
    assert len(found) == 1, f"expected one rppd shunt arm XR2 in {CELL}, found {len(found)}"
    w, l = map(float, found[0])
    return resistor.resistance_ohm("rppd", w, l, corners.load()[designfile.SIZING_CORNER])


def _loss_db(cell_text, folder, name):
    """Loss of the bit's attenuating path at 14 GHz: the T between two 50 ohm ports, each behind the
    series switch's Ron at tt as an ideal resistor."""
    design = designfile.load(ROOT / "design" / "ku_dsa.sized.toml")
    ron = switch.ron_ohm(design.series_width_um, "tt")
    circuit = "\n".join([cell_text.rstrip(),
                         "Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50",
                         "Vp2 p2 0 dc 0 ac 1 portnum 2 z0 50",
                         f"RON1 p1 ta {ron:.9g}",
                         f"RON2 tb p2 {ron:.9g}",
                         f"XBIT ta tb 0 {CELL}"]) + "\n"
    job = ngspice.Job(name=name, corner=corners.load()["tt"], circuit=circuit, states=(ngspice.State("bias"),),
                      analysis=f"sp lin 1 {FREQ_HZ:g} {FREQ_HZ:g}", vectors=("s_2_1",), points=1)
    result = ngspice.run_job(job, str(folder))
    return -20 * math.log10(abs(result.data["bias"]["s_2_1"][0]))


# THE PATCH
def test_patch_says_it_is_a_test_bug():
    head = PATCH.read_text().split("--- a/")[0]
    assert "Deliberate test bug" in head and "only to a copy" in head


def test_only_the_8db_netlist_changes(netlists):
    clean, planted = netlists
    assert sorted(planted) == sorted(clean) and f"{CELL}.spice" in clean
    assert [name for name in sorted(clean) if clean[name] != planted[name]] == [f"{CELL}.spice"]
    changed = [(old, new) for old, new in zip(clean[f"{CELL}.spice"].splitlines(),
                                              planted[f"{CELL}.spice"].splitlines()) if old != new]
    assert len(changed) == 1 and changed[0][0].startswith("XR2 ") and changed[0][1].startswith("XR2 ")


def test_shunt_arm_doubles(netlists):
    clean, planted = netlists
    design = designfile.load(ROOT / "design" / "ku_dsa.sized.toml")
    r2 = designfile.resistors(design, CELL)["r2_ohm"]

    # the drawn length snaps to a 5 nm grid, which moves a 0.6 um arm by up to 0.5 %
    before = _shunt_arm_ohm(clean[f"{CELL}.spice"])
    after = _shunt_arm_ohm(planted[f"{CELL}.spice"])
    assert before == pytest.approx(r2, rel=0.01)
    assert after == pytest.approx(2 * r2, rel=0.01)
    assert after / before == pytest.approx(2, rel=0.01)


# SIMULATED AGAINST THE HAND FIGURE
def test_loss_change_matches_hand_figure(netlists, tmp_path):
    clean, planted = netlists
    change = _loss_db(clean[f"{CELL}.spice"], tmp_path, "clean") - \
        _loss_db(planted[f"{CELL}.spice"], tmp_path, "planted")
    assert change == pytest.approx(HAND_CHANGE_DB, rel=0.10)

    # every code that holds the 8 dB bit reads short by the change, every other code is exact
    codes = np.arange(STATES)[:, None]
    attenuation = STEP_DB * codes - change * ((codes & 16) > 0)
    rms = rms_amp_db(10 ** (-attenuation / 20))
    with open(ROOT / "signoff" / "dsa.limits.toml", "rb") as stream:
        limit = next(row["max"] for row in tomllib.load(stream)["spec"] if row["name"] == "rms_amplitude_error")
    assert rms == pytest.approx(HAND_RMS_DB, rel=0.10)
    assert rms > limit
