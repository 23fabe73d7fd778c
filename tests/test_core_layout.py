import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from telstep.core import CELL
from telstep.layout.dsa_core import area_um2
from telstep.layout.kit import LABEL_DATATYPE, METAL1

ROOT = Path(__file__).resolve().parents[1]
SWAPPED = ROOT / "tests" / "faults" / "core_swapped_gate_lines.patch"
WITH_PADS = ROOT / "tests" / "cases" / "design" / "with_pads.toml"
OPENED = ROOT / "tests" / "faults" / "core_open_rf_joint.patch"
KINDS = ("joint", "open", "swap", "mixed", "rf", "internal", "label")


def _core(tmp_path_factory, patch=None):
    """The core drawn from a copy of the committed sources, with the patch applied if one is given."""
    copy = tmp_path_factory.mktemp(patch.stem if patch else "clean") / "repo"
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in files.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    if patch:
        applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr

    out = copy / "build" / "gds"
    built = subprocess.run([sys.executable, "-m", "telstep.layout", "spec/ku_dsa.toml", "--out", str(out),
                            "--cells", CELL], cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)},
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return out


def _check(folder, design=None):
    """Exit code and finding lines of the own check run from the checkout on the core in folder."""
    given = ["--design", str(design)] if design else []
    result = subprocess.run([sys.executable, "-m", "telstep.connectivity", "--gds", str(folder / f"{CELL}.gds"),
                             "--instances", str(folder / f"{CELL}.instances.json"), *given],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode in (0, 1), result.stdout + result.stderr
    found = [line for line in result.stdout.splitlines() if line.partition(":")[0] in KINDS]
    print("\n".join(found) or "no findings")
    return result.returncode, found


def _kinds(found):
    return sorted({line.partition(":")[0] for line in found})


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return _core(tmp_path_factory)


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    return _core(tmp_path_factory, SWAPPED)


@pytest.fixture(scope="module")
def opened(tmp_path_factory):
    return _core(tmp_path_factory, OPENED)


# CLEAN CORE
def test_clean_core_passes(clean):
    assert _check(clean) == (0, [])


def test_core_area_within_limit(clean):
    with open(ROOT / "signoff" / "dsa.limits.toml", "rb") as stream:
        rows = [row for row in tomllib.load(stream)["spec"] if row["name"] == "core_area"]
    assert len(rows) == 1
    layout = db.Layout()
    layout.read(str(clean / f"{CELL}.gds"))
    area = area_um2(layout.cell(CELL))
    print(f"{CELL} bounding box {area:.0f} um2, limit {rows[0]['max']} {rows[0]['unit']}")
    assert 0 < area <= rows[0]["max"]


def test_own_metal_on_rfin_fails(clean, tmp_path):
    layout = db.Layout()
    layout.read(str(clean / f"{CELL}.gds"))
    top = layout.cell(CELL)
    labels = [shape.dtext for shape in top.shapes(layout.layer(METAL1[0], LABEL_DATATYPE)).each()
              if shape.is_text() and shape.text_string == "RFIN"]
    assert len(labels) == 1
    x, y = labels[0].x, labels[0].y
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    layout.write(str(tmp_path / f"{CELL}.gds"))
    shutil.copy(clean / f"{CELL}.instances.json", tmp_path)

    code, found = _check(tmp_path)
    assert code == 1
    assert _kinds(found) == ["rf"]
    assert len(found) == 1 and found[0].startswith("rf: the core's own metal touches RFIN (")


# CORE WITH END PADS
def test_core_with_end_pads_passes(tmp_path):
    built = subprocess.run([sys.executable, "-m", "telstep.layout", "spec/ku_dsa.toml", "--design", str(WITH_PADS),
                            "--out", str(tmp_path), "--cells", CELL], cwd=ROOT,
                           env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    with open(tmp_path / f"{CELL}.instances.json") as stream:
        placed = {instance["name"]: instance["cell"] for instance in json.load(stream)}
    assert (placed["xpad_in"], placed["xpad_out"]) == ("pad_in", "pad_out")
    assert _check(tmp_path, WITH_PADS) == (0, [])


# PLANTED FAULTS
@pytest.mark.parametrize("patch", [SWAPPED, OPENED], ids=lambda patch: patch.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert "Deliberate test bug" in patch.read_text().split("--- a/")[0]


def test_swapped_gate_lines_fail(swapped):
    code, found = _check(swapped)
    assert code == 1
    assert _kinds(found) == ["swap"]
    assert len(found) == 1
    parts = [part.split(", ") for part in found[0].partition(" cross over: ")[2].split(" | ")]
    holding = [[k for k, part in enumerate(parts) if pin in part] for pin in ("xspdt_out.G0", "xspdt_out.G1")]
    assert len(parts) == 2 and sorted(holding) == [[0], [1]]


def test_open_rf_joint_fails(opened):
    code, found = _check(opened)
    assert code == 1
    assert _kinds(found) == ["open"]
    assert len(found) == 1
    assert "_att_out is drawn as 2 parts: " in found[0]
    assert "xdpdt_a.B" in found[0]


# INDUCTOR TAPS
class _Cell:
    """A placed cell that spans the tap's row, so that it takes its whole width."""

    def __init__(self, name, left, right):
        self.name, self.cell, self.drawn = name, "shunt_1db", None
        self._box = db.DBox(left, -10.0, right, 10.0)

    def bbox(self):
        return self._box


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_tap_takes_the_widest_gap_under_its_keep_out(order):
    from types import SimpleNamespace

    from telstep.layout.dsa_core import plan_tap

    # gaps under the keep-out (-63 to 63 um about 0): -8 to 8 and 32 to 58; far wider ones lie outside it
    cells = [_Cell("a", -80, -10), _Cell("b", 10, 30), _Cell("c", 60, 100), _Cell("d", 300, 400)]
    plan = SimpleNamespace(placed={cells[index].name: cells[index] for index in order})
    x, _ = plan_tap("xind", 0.0, "bottom", (-8.8, 60.0), plan)
    assert x == pytest.approx(45.0)


def test_tap_with_no_room_under_its_keep_out_fails():
    from types import SimpleNamespace

    from telstep.layout.dsa_core import plan_tap

    plan = SimpleNamespace(placed={"a": _Cell("a", -80, 80), "b": _Cell("b", 200, 300)})
    with pytest.raises(RuntimeError, match="no free stretch"):
        plan_tap("xind", 0.0, "bottom", (-8.8, 60.0), plan)
