import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from telstep import welltie
from telstep.devices import SWITCH_CELLS
from telstep.layout.kit import ACTIV, CONT, GATPOLY, LABEL_DATATYPE, METAL1, NBULAY, NSD, NWELL, PSD
from telstep.layout.switch import RING_WIDTH
from telstep.welltie import METALS, POLYRES, SALBLOCK, VIAS, WellTieError, check_cell

ROOT = Path(__file__).resolve().parents[1]
CELLS = SWITCH_CELLS + ("shunt_0p5db", "shunt_1db")      # every cell of the design with an isolbox
PATCH = ROOT / "tests" / "faults" / "floating_ring.patch"
RING_TO_VSS = ROOT / "tests" / "faults" / "ring_to_vss.patch"


def _build(repo, out):
    result = subprocess.run([sys.executable, "-m", "telstep.layout", "spec/ku_dsa.toml", "--out", str(out)],
                            cwd=repo, env={**os.environ, "PYTHONPATH": str(repo)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out


def _run(folder, *cells):
    return subprocess.run([sys.executable, "-m", "telstep.welltie", *cells, "--gds", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def _failures(items):
    return [line for passed, line in items if not passed]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return _build(ROOT, tmp_path_factory.mktemp("clean") / "gds")


def _planted(tmp_path_factory, patch):
    copy = tmp_path_factory.mktemp(patch.stem) / "repo"
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in files.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return _build(copy, copy / "build" / "gds")


@pytest.fixture(scope="module")
def floating(tmp_path_factory):
    return _planted(tmp_path_factory, PATCH)


@pytest.fixture(scope="module")
def ring_on_vss(tmp_path_factory):
    return _planted(tmp_path_factory, RING_TO_VSS)


def _copy(built, cell, folder):
    for suffix in (".gds", ".isolbox.json"):
        shutil.copy(built / f"{cell}{suffix}", folder / f"{cell}{suffix}")
    return folder


def _edit(folder, cell, change):
    """Flatten a copied cell, keeping only the top cell's labels, apply change(layout, top) and write it back."""
    layout = db.Layout()
    layout.read(str(folder / f"{cell}.gds"))
    top = layout.cell(cell)
    for other in layout.each_cell():
        if other.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                if layout.get_info(index).datatype == LABEL_DATATYPE:
                    other.shapes(index).clear()
    top.flatten(True)
    change(layout, top)
    layout.write(str(folder / f"{cell}.gds"))


def _region(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec)))


def _records(folder, cell, change):
    path = folder / f"{cell}.isolbox.json"
    path.write_text(json.dumps(change(json.loads(path.read_text()))))


# CLEAN CELLS
def test_clean_cells_pass(built):
    result = _run(built)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines and all(line.startswith("ok ") for line in lines)
    for cell in CELLS:
        for record in json.loads((built / f"{cell}.isolbox.json").read_text()):
            assert f"ok   {cell} ring {record['name']}: reaches VDD through rhigh" in lines
            assert f"ok   {cell} body {record['name']}: reaches VSS through rhigh" in lines
        assert any(line.startswith(f"ok   {cell} substrate tap at") for line in lines)


def test_record_order_does_not_matter(built, tmp_path):
    _copy(built, "spdt", tmp_path)
    _records(tmp_path, "spdt", lambda records: records[::-1])
    assert _failures(check_cell(tmp_path, "spdt")) == []


# PLANTED FLOATING RING
def test_patch_says_it_is_a_test_bug():
    head = PATCH.read_text().split("--- a/")[0]
    assert "Deliberate test bug" in head


def test_floating_ring_fails_in_every_cell(floating):
    result = _run(floating)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    for cell in CELLS:
        records = json.loads((floating / f"{cell}.isolbox.json").read_text())
        assert records
        for record in records:
            assert f"FAIL {cell} ring {record['name']}: does not reach VDD" in lines
            assert f"ok   {cell} body {record['name']}: reaches VSS through rhigh" in lines


# PLANTED RING ON VSS
def test_ring_strapped_to_vss_fails(ring_on_vss):
    head = RING_TO_VSS.read_text().split("--- a/")[0]
    assert "Deliberate test bug" in head and "only to a copy" in head
    result = _run(ring_on_vss)
    assert result.returncode == 1
    expected = [f"FAIL {cell} ring iso: shares its net with port VSS" for cell in ("sw_series", "sw_shunt")]
    for cell in ("spdt", "dpdt"):
        records = json.loads((ring_on_vss / f"{cell}.isolbox.json").read_text())
        expected += [f"FAIL {cell} ring {record['name']}: reaches VDD directly, {NOT_ONE}" for record in records]
    expected += [f"FAIL {cell} ring xs1_iso: shares its net with port VSS" for cell in ("shunt_0p5db", "shunt_1db")]
    assert [line for line in result.stdout.splitlines() if not line.startswith("ok ")] == expected


# EDITED LAYOUTS
def _short_body_rhigh(layout, top):
    # the body rhigh is the lowest resistor row of sw_series
    polyres = _region(layout, top, POLYRES)
    body = min(polyres.each(), key=lambda polygon: polygon.bbox().bottom)
    ends = _region(layout, top, GATPOLY).interacting(db.Region(body).sized(1))
    top.shapes(layout.layer(*METAL1)).insert((ends + db.Region(body)).bbox())


def test_shorted_body_rhigh_fails(built, tmp_path):
    _copy(built, "sw_series", tmp_path)
    _edit(tmp_path, "sw_series", _short_body_rhigh)
    assert _failures(check_cell(tmp_path, "sw_series")) == [
        "body iso: reaches VSS directly, not through exactly one rhigh"]


def _cut_tap(x, y):
    def change(layout, top):
        taps = (_region(layout, top, ACTIV) & _region(layout, top, PSD)) - _region(layout, top, NBULAY)
        tap = next(p for p in taps.merged().each() if (p.bbox().left, p.bbox().bottom) == (x, y))
        frame = db.Region(tap.bbox().enlarged(400, 400)) - db.Region(tap.bbox().enlarged(100, 100))
        metal1 = layout.layer(*METAL1)
        kept = db.Region(top.shapes(metal1)) - frame
        top.shapes(metal1).clear()
        top.shapes(metal1).insert(kept)
    return change


@pytest.mark.parametrize("cell", ["sw_series", "spdt"])
def test_substrate_tap_cut_from_rail_fails(built, tmp_path, cell):
    # spdt has three more taps on VSS, which must not carry the cut one through the substrate
    _copy(built, cell, tmp_path)
    _edit(tmp_path, cell, _cut_tap(4680, 0))
    assert _failures(check_cell(tmp_path, cell)) == ["substrate tap at (4.680, 0.000): not on the VSS net through metal"]


def test_missing_vdd_label_fails(built, tmp_path):
    _copy(built, "sw_series", tmp_path)

    def drop_vdd(layout, top):
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each()):
                if shape.is_text() and shape.text.string == "VDD":
                    top.shapes(index).erase(shape)
    _edit(tmp_path, "sw_series", drop_vdd)
    with pytest.raises(WellTieError, match="no VDD label"):
        check_cell(tmp_path, "sw_series")


def test_label_off_metal_fails(built, tmp_path):
    _copy(built, "sw_series", tmp_path)

    def move_vss(layout, top):
        labels = top.shapes(layout.layer(METAL1[0], LABEL_DATATYPE))
        for shape in list(labels.each()):
            if shape.is_text() and shape.text.string == "VSS":
                labels.erase(shape)
        labels.insert(db.Text("VSS", db.Trans(db.Vector(-5000, -5000))))
    _edit(tmp_path, "sw_series", move_vss)
    with pytest.raises(WellTieError, match="no net found under the VSS label"):
        check_cell(tmp_path, "sw_series")


# STRAPS ON METAL4
def _point(layout, top, records, kind, name):
    """(x, y, metal) in um on a ring, body tap, gate pad or port of a flattened cell."""
    if kind == "port":
        metal, point = welltie._labels(layout, top)[name][0]
        return point.x * layout.dbu, point.y * layout.dbu, metal
    box = db.DBox(*records[name]["box"])
    if kind == "ring":
        # the ring's unwired contact patch at its lower left corner
        return box.left + RING_WIDTH / 2, box.bottom + RING_WIDTH / 2, "Metal1"
    well = db.Region(box.enlarged(-RING_WIDTH, -RING_WIDTH).to_itype(layout.dbu))
    marks = {"body": (ACTIV, PSD), "gate": (CONT, GATPOLY)}[kind]
    centre = (_region(layout, top, marks[0]) & _region(layout, top, marks[1]) & well).bbox().center()
    return centre.x * layout.dbu, centre.y * layout.dbu, "Metal1"


def _strap(folder, cell, *ends):
    """Join the ends, given as (kind, name) for _point, by via stacks and a Metal4 line."""
    records = {record["name"]: record for record in json.loads((folder / f"{cell}.isolbox.json").read_text())}
    metals = list(METALS)

    def change(layout, top):
        def box(spec, x, y, half):
            top.shapes(layout.layer(*spec)).insert(db.DBox(x - half, y - half, x + half, y + half))

        points = [_point(layout, top, records, *end) for end in ends]
        for x, y, metal in points:
            for k in range(metals.index(metal), len(VIAS)):
                box(VIAS[k], x, y, 0.095)
                box(METALS[metals[k + 1]], x, y, 0.15)
        metal4 = top.shapes(layout.layer(*METALS["Metal4"]))
        for (x0, y0, _), (x1, y1, _) in zip(points, points[1:]):
            metal4.insert(db.DBox(min(x0, x1) - 0.15, y0 - 0.15, max(x0, x1) + 0.15, y0 + 0.15))
            metal4.insert(db.DBox(x1 - 0.15, min(y0, y1) - 0.15, x1 + 0.15, max(y0, y1) + 0.15))
    _edit(folder, cell, change)


@pytest.mark.parametrize("cell, ends, failures", [
    pytest.param("sw_series", [("ring", "iso"), ("body", "iso")],
                 ["ring iso: shares its net with body iso", "body iso: shares its net with ring iso"],
                 id="ring_to_own_body"),
    pytest.param("sw_series", [("ring", "iso"), ("port", "VDD")],
                 ["ring iso: reaches VDD directly, not through exactly one rhigh"], id="ring_to_vdd"),
    pytest.param("sw_series", [("ring", "iso"), ("port", "G")], ["ring iso: shares its net with port G"],
                 id="ring_to_gate_port"),
    pytest.param("sw_series", [("ring", "iso"), ("port", "A")], ["ring iso: shares its net with port A"],
                 id="ring_to_rf_port"),
    pytest.param("sw_series", [("ring", "iso"), ("gate", "iso")], ["ring iso: holds gate poly at (3.730, 8.440)"],
                 id="ring_to_gate"),
    pytest.param("sw_series", [("body", "iso"), ("port", "VDD")], ["body iso: shares its net with port VDD"],
                 id="body_to_vdd"),
    pytest.param("sw_series", [("body", "iso"), ("port", "Z")], ["body iso: shares its net with port Z"],
                 id="body_to_sources"),
    # the lower switch's ring, since a Metal2 plate of C covers the rings where the two rows face
    pytest.param("spdt", [("ring", "x1_iso"), ("body", "x0_iso")],
                 ["body x0_iso: shares its net with ring x1_iso", "ring x1_iso: shares its net with body x0_iso"],
                 id="ring_to_other_body"),
    pytest.param("spdt", [("body", "x0_iso"), ("ring", "xs1_iso")],
                 ["body x0_iso: shares its net with ring xs1_iso", "ring xs1_iso: shares its net with body x0_iso"],
                 id="body_to_other_ring"),
])
def test_strap_fails(built, tmp_path, cell, ends, failures):
    _copy(built, cell, tmp_path)
    _strap(tmp_path, cell, *ends)
    assert _failures(check_cell(tmp_path, cell)) == failures


def test_ring_strapped_to_unrecorded_body_fails(built, tmp_path):
    _copy(built, "spdt", tmp_path)
    _strap(tmp_path, "spdt", ("ring", "x1_iso"), ("body", "x0_iso"))
    _records(tmp_path, "spdt", lambda records: records[1:])
    assert _failures(check_cell(tmp_path, "spdt")) == ["drawn isolbox at (1.200, 18.400) matches no record",
                                                       "4 isolboxes drawn, 3 records",
                                                       "ring x1_iso: holds another well at (2.250, 19.450)"]


# INPUTS
def test_missing_gds_fails(built, tmp_path):
    shutil.copy(built / "sw_series.isolbox.json", tmp_path)
    result = _run(tmp_path, "sw_series")
    assert result.returncode == 1
    assert "FAIL sw_series no layout" in result.stdout


def test_missing_records_fail(built, tmp_path):
    shutil.copy(built / "sw_series.gds", tmp_path)
    with pytest.raises(WellTieError, match="can't read isolbox records"):
        check_cell(tmp_path, "sw_series")


@pytest.mark.parametrize("text", [
    pytest.param('[{"name": "iso", "box": [1.2, 1.', id="cut_short"),
    pytest.param('{"name": "iso"}', id="not_a_list"),
    pytest.param('[["iso"]]', id="record_not_a_table"),
    pytest.param('[{"name": "iso", "body": "body", "ring": "ring", "box": [1.2, 5.7, 14.48]}]', id="box_of_three"),
    pytest.param('[{"name": "iso", "body": "body", "box": [1.2, 5.7, 14.48, 14.4]}]', id="no_ring_net"),
    pytest.param('[{"name": "iso", "body": "body", "ring": "ring", "box": [1.2, 5.7, true, 14.4]}]', id="box_bool"),
])
def test_garbled_records_fail(built, tmp_path, text):
    shutil.copy(built / "sw_series.gds", tmp_path)
    (tmp_path / "sw_series.isolbox.json").write_text(text)
    with pytest.raises(WellTieError):
        check_cell(tmp_path, "sw_series")
    assert welltie.main(["sw_series", "--gds", str(tmp_path)]) == 1


def test_garbled_gds_fails(built, tmp_path):
    shutil.copy(built / "sw_series.isolbox.json", tmp_path)
    (tmp_path / "sw_series.gds").write_bytes(b"not a layout")
    with pytest.raises(WellTieError, match="can't read"):
        check_cell(tmp_path, "sw_series")


def test_record_one_grid_step_off_fails(built, tmp_path):
    _copy(built, "spdt", tmp_path)

    def shift(records):
        records[0]["box"] = [round(v + 0.005, 3) if k % 2 == 0 else v for k, v in enumerate(records[0]["box"])]
        return records
    _records(tmp_path, "spdt", shift)
    assert _failures(check_cell(tmp_path, "spdt")) == [
        "isolbox x0_iso: box [1.205, 18.4, 14.485, 28.7] matches no drawn isolbox",
        "drawn isolbox at (1.200, 18.400) matches no record"]


def test_extra_record_fails(built, tmp_path):
    _copy(built, "spdt", tmp_path)
    _records(tmp_path, "spdt", lambda records: records + [dict(records[0], name="x9_iso")])
    failures = _failures(check_cell(tmp_path, "spdt"))
    assert failures == ["isolbox x9_iso: box [1.2, 18.4, 14.48, 28.7] matches no drawn isolbox",
                        "4 isolboxes drawn, 5 records"]


def test_missing_record_fails(built, tmp_path):
    _copy(built, "spdt", tmp_path)
    _records(tmp_path, "spdt", lambda records: records[1:])
    assert _failures(check_cell(tmp_path, "spdt")) == ["drawn isolbox at (1.200, 18.400) matches no record",
                                                       "4 isolboxes drawn, 3 records"]


@pytest.mark.parametrize("side", ["l_um", "w_um"])
def test_record_side_off_its_box_fails(built, tmp_path, side):
    _copy(built, "spdt", tmp_path)

    def stretch(records):
        records[2][side] = round(records[2][side] + 0.005, 3)
        return records
    _records(tmp_path, "spdt", stretch)
    with pytest.raises(WellTieError, match="isolbox x1_iso is recorded as"):
        check_cell(tmp_path, "spdt")


# SMALL DRAWN CASES
def _mini(folder, ring=("rhigh",), body=("rhigh",), ring_parallel=False, body_parallel=False, body_tap=True,
          tap_cut=False, body_source=False, ring_spare=False):
    """One isolbox with its ring and body chains of poly resistors, an nmos and a substrate tap, in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mini")

    def box(spec, x0, y0, x1, y1):
        top.shapes(layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))

    def ring_shape(spec, outer, inner):
        polygon = db.DPolygon(db.DBox(*outer))
        polygon.insert_hole(db.DBox(*inner))
        top.shapes(layout.layer(*spec)).insert(polygon)

    def chain(x, top_y, bottom_y, kinds):
        if not kinds:
            box(METAL1, x - 0.2, bottom_y, x + 0.2, top_y)
            return
        y = top_y - 0.4
        box(GATPOLY, x - 0.25, y, x + 0.25, top_y)
        box(CONT, x - 0.08, y + 0.12, x + 0.08, y + 0.28)
        box(METAL1, x - 0.2, y, x + 0.2, top_y)
        for kind in kinds:
            for spec in (POLYRES, PSD, SALBLOCK) + ((NSD,) if kind == "rhigh" else ()):
                box(spec, x - 0.25, y - 2.0, x + 0.25, y)
            y -= 2.0
            box(GATPOLY, x - 0.25, y - 0.4, x + 0.25, y)
            y -= 0.4
        box(CONT, x - 0.08, y + 0.12, x + 0.08, y + 0.28)
        box(METAL1, x - 0.2, bottom_y, x + 0.2, y + 0.4)

    # isolbox
    ring_shape(NWELL, (0, 10, 10, 20), (1, 11, 9, 19))
    box(NBULAY, 0.4, 10.4, 9.6, 19.6)
    ring_shape(ACTIV, (0.2, 10.2, 9.8, 19.8), (0.8, 10.8, 9.2, 19.2))

    # ring to VDD
    box(CONT, 8.42, 10.42, 8.58, 10.58)
    box(METAL1, 8.3, 9.0, 8.7, 10.7)
    for x in (8.5, 9.5) if ring_parallel else (8.5,):
        chain(x, 9.0, 0.8, ring)
    if ring_spare:
        chain(9.5, 9.0, 5.0, ("rhigh",))   # its lower end is left open
    box(METAL1, 8.3, 8.6, 9.7 if ring_parallel or ring_spare else 8.7, 9.0)
    box(METAL1, 8.0, 0.8, 10.5, 1.2)
    top.shapes(layout.layer(METAL1[0], LABEL_DATATYPE)).insert(db.DText("VDD", db.DTrans(db.DVector(10.0, 1.0))))

    # body tap to VSS
    if body_tap:
        box(ACTIV, 2.5, 13.0, 3.5, 14.0)
        box(PSD, 2.4, 12.9, 3.6, 14.1)
        box(CONT, 2.92, 13.42, 3.08, 13.58)
    box(METAL1, 2.8, 9.0, 3.2, 16.7)
    for x in (3.0, 4.0) if body_parallel else (3.0,):
        chain(x, 9.0, 0.0, body)
    box(METAL1, 2.8, 8.6, 4.2 if body_parallel else 3.2, 9.0)

    # nmos, drain on VSS, source on the body drop only for body_source
    box(ACTIV, 4.5, 16.0, 7.5, 17.0)
    box(GATPOLY, 5.9, 15.6, 6.1, 17.4)
    box(CONT, 4.72, 16.42, 4.88, 16.58)
    box(CONT, 7.12, 16.42, 7.28, 16.58)
    box(METAL1, 4.6, 16.3, 5.0, 16.7)
    if body_source:
        box(METAL1, 2.8, 16.3, 5.0, 16.7)
    box(METAL1, 7.0, 0.0, 7.4, 16.7)

    # substrate tap and VSS rail
    box(ACTIV, 0.4, 0.1, 1.2, 0.5)
    box(PSD, 0.3, 0.0, 1.3, 0.6)
    box(CONT, 0.72, 0.22, 0.88, 0.38)
    if tap_cut:
        box(METAL1, 0.0, 0.0, 1.6, 0.6)
        box(METAL1, 1.8, 0.0, 7.6, 0.6)
    else:
        box(METAL1, 0.0, 0.0, 7.6, 0.6)
    top.shapes(layout.layer(METAL1[0], LABEL_DATATYPE)).insert(db.DText("VSS", db.DTrans(db.DVector(2.5, 0.3))))

    layout.write(str(folder / "mini.gds"))
    record = {"name": "iso", "body": "body", "ring": "ring", "substrate": "VSS", "l_um": 10.0, "w_um": 10.0,
              "box": [0.0, 10.0, 10.0, 20.0]}
    (folder / "mini.isolbox.json").write_text(json.dumps([record]))
    return _failures(check_cell(folder, "mini"))


def test_mini_passes(tmp_path):
    assert _mini(tmp_path) == []


NOT_ONE = "not through exactly one rhigh"


@pytest.mark.parametrize("options, failure", [
    pytest.param({"ring": ()}, f"ring iso: reaches VDD directly, {NOT_ONE}", id="ring_no_rhigh"),
    pytest.param({"ring": ("rhigh", "rhigh")}, f"ring iso: reaches VDD through 2 resistors in series, {NOT_ONE}",
                 id="ring_two_in_series"),
    pytest.param({"ring_parallel": True}, f"ring iso: reaches VDD through 2 resistors in parallel, {NOT_ONE}",
                 id="ring_two_in_parallel"),
    pytest.param({"ring": ("rppd",)}, "ring iso: reaches VDD through a PolyRes resistor that is not rhigh",
                 id="ring_not_rhigh"),
    pytest.param({"ring_spare": True}, "ring iso: holds 2 resistor ends, not 1", id="ring_with_spare_rhigh"),
    pytest.param({"body": ()}, f"body iso: reaches VSS directly, {NOT_ONE}", id="body_no_rhigh"),
    pytest.param({"body": ("rhigh", "rhigh")}, f"body iso: reaches VSS through 2 resistors in series, {NOT_ONE}",
                 id="body_two_in_series"),
    pytest.param({"body_parallel": True}, f"body iso: reaches VSS through 2 resistors in parallel, {NOT_ONE}",
                 id="body_two_in_parallel"),
    pytest.param({"body_tap": False}, "body iso: no p+ tap in the isolated p-well", id="body_without_tap"),
    pytest.param({"tap_cut": True}, "substrate tap at (0.400, 0.100): not on the VSS net through metal",
                 id="substrate_tap_cut"),
    # A gate that joined source and drain would put the body on VSS and give "reaches VSS directly" instead.
    pytest.param({"body_source": True}, "body iso: holds n+ diffusion at (4.500, 16.000), not a tap of its own well",
                 id="body_to_source"),
])
def test_mini_fails(tmp_path, options, failure):
    assert _mini(tmp_path, **options) == [failure]
