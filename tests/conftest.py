import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


# LISTED MISSES
# A case named in a telstep:miss:TEST row of signoff/pending is expected to fail. It is marked
# strict, so a case that starts to pass fails until its row is removed.
PENDING = os.path.join(ROOT, "signoff", "pending")
MISS = "telstep:miss:"


def listed_misses(path=PENDING):
    rows = {}
    with open(path) as stream:
        for line in stream:
            if line.startswith(MISS):
                key, _, reason = line.rstrip("\n").partition(" ")
                rows[key[len(MISS):]] = reason.strip()
    return rows


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    for item in items:
        if item.name in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss: {misses[item.name]}"))


# EXTRACTED CELLS
def _extract_config(gds, schematics=os.path.join(ROOT, "cells"), cells=None):
    """signoff/dsa.toml with absolute paths and the kind and kit of its locked limits."""
    import tomllib

    with open(os.path.join(ROOT, "signoff", "dsa.toml"), "rb") as stream:
        config = tomllib.load(stream)
    with open(os.path.join(ROOT, config["include"]), "rb") as stream:
        limits = tomllib.load(stream)
    library = dict(config["library"], layout=f"{gds}/{{cell}}.gds", schematic=f"{schematics}/{{cell}}.spice")
    if cells is not None:
        library["cells"] = list(cells)
    lines = [f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', "[library]"]
    lines += [f"{key} = {_toml(value)}" for key, value in library.items()]
    for cell in config.get("cell", []):
        lines += ["[[cell]]"] + [f"{key} = {_toml(value)}" for key, value in cell.items()]
    return "\n".join(lines) + "\n"


def _toml(value):
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    if isinstance(value, bool):
        return "true" if value else "false"
    return f'"{value}"' if isinstance(value, str) else repr(value)


# Every cell is drawn from the committed sources and extracted by signoff into a folder of the
# session, so the tests never read a stale build/.
@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    import subprocess
    import sys

    from telstep import bitcells, design

    folder = tmp_path_factory.mktemp("extracted")
    built = subprocess.run([sys.executable, "-m", "telstep.layout", "--out", str(folder / "gds")], cwd=ROOT,
                           env={**os.environ, "PYTHONPATH": ROOT}, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    cells = bitcells.cells(design.load(os.path.join(ROOT, "design", "ku_dsa.sized.toml")))
    config = folder / "extract.toml"
    config.write_text(_extract_config(folder / "gds"))
    run = subprocess.run(["signoff", "extract", str(config), *cells], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "build" / "extracted"


# The committed design leaves the end pads out, so the pad cells are drawn, netlisted and extracted
# from the case that holds them.
WITH_PADS = os.path.join(CASES, "design", "with_pads.toml")
PAD_CELLS = ("pad_in", "pad_out")


@pytest.fixture(scope="session")
def padded_extracted(tmp_path_factory):
    import subprocess
    import sys

    from telstep import bitcells, design, netlist

    folder = tmp_path_factory.mktemp("extracted_pads")
    built = subprocess.run([sys.executable, "-m", "telstep.layout", "--design", WITH_PADS, "--cells", *PAD_CELLS,
                            "--out", str(folder / "gds")], cwd=ROOT, env={**os.environ, "PYTHONPATH": ROOT},
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    padded = design.load(WITH_PADS)
    schematics = folder / "cells"
    schematics.mkdir()
    source = os.path.relpath(WITH_PADS, ROOT)
    for cell in PAD_CELLS:
        text = netlist.bit_cell(cell, bitcells.ports(cell), bitcells.parts(padded, cell), source)
        (schematics / f"{cell}.spice").write_text(text)
    config = folder / "extract.toml"
    config.write_text(_extract_config(folder / "gds", schematics, PAD_CELLS))
    run = subprocess.run(["signoff", "extract", "-j", "2", str(config), *PAD_CELLS], cwd=folder, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "build" / "extracted"
