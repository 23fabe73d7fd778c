import math

import klayout.db as db
import pytest

from telstep import greenhouse
from telstep.greenhouse import GreenhouseError, Segment
from telstep.layout import kit

MU0 = 4e-7 * math.pi
TM2 = (134, 0)
IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)

# square loop: centreline side, width and the gap in its bottom side, um
SIDE = 200.0
WIDTH = 5.0
GAP = 2.0


def _loop(x=0.0):
    half = SIDE / 2
    outer = db.DBox(x - half - WIDTH / 2, -WIDTH / 2, x + half + WIDTH / 2, SIDE + WIDTH / 2)
    inner = db.DBox(x - half + WIDTH / 2, WIDTH / 2, x + half - WIDTH / 2, SIDE - WIDTH / 2)
    gap = db.DBox(x - GAP / 2, -WIDTH, x + GAP / 2, WIDTH)
    pins = {"LA": db.DBox(x - GAP / 2 - 2, -WIDTH / 2, x - GAP / 2, WIDTH / 2),
            "LB": db.DBox(x + GAP / 2, -WIDTH / 2, x + GAP / 2 + 2, WIDTH / 2)}
    return outer, inner, gap, pins


def _write(path, loops=(0.0,), ind=True, labels=("LA", "LB"), cut=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("loop")
    for x in loops:
        outer, inner, gap, pins = _loop(x)
        metal = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
        metal -= db.Region(gap.to_itype(layout.dbu))
        if cut:
            metal -= db.Region(cut.to_itype(layout.dbu))
        cell.shapes(layout.layer(*TM2)).insert(metal)
        if ind:
            cell.shapes(layout.layer(*IND)).insert(outer.enlarged(5, 5))
        for name in labels:
            cell.shapes(layout.layer(*IND_PIN)).insert(pins[name])
            cell.shapes(layout.layer(*IND_TEXT)).insert(db.DText(name, db.DTrans(pins[name].center() - db.DPoint())))
    layout.write(str(path))
    return str(path)


def _grover_rectangle_ph(a, b, width, thickness):
    # Grover's rectangle of round wire, with the wire's geometric mean radius taken as the
    # 0.2235 (w + t) of a rectangular section
    radius = 0.2235 * (width + thickness)
    diagonal = math.hypot(a, b)
    bracket = (a * math.log(2 * a * b / (radius * (a + diagonal)))
               + b * math.log(2 * a * b / (radius * (b + diagonal))) - 2 * (a + b) + 2 * diagonal)
    return MU0 / math.pi * bracket * 1e-6 * 1e12


# PARTIAL INDUCTANCES
def test_straight_bar_against_the_closed_form():
    bar = Segment((0.0, 0.0), (100.0, 0.0), 3.0, 3.0, "TopMetal2", 0.0)
    # mu0 l / 2 pi = 2e-7 H/m * 100 um = 20 pH; ln(200 / 6) + 0.50049 + 6 / 300 = 4.027048; 80.541 pH
    assert greenhouse.self_ph(bar) == pytest.approx(80.541, rel=1e-5)
    # four strands come to 80.43 pH, near the bar's volume integral of 80.41 pH
    assert greenhouse.inductance_ph([bar]) == pytest.approx(80.541, rel=3e-3)


def test_parallel_filaments_against_grover_and_the_sign():
    length, spacing = 100.0, 10.0
    a = Segment((0.0, 0.0), (length, 0.0), 1e-4, 1e-4, "TopMetal2", 0.0)
    b = Segment((0.0, spacing), (length, spacing), 1e-4, 1e-4, "TopMetal2", 0.0)
    ratio = length / spacing
    grover = MU0 * length * 1e-6 / (2 * math.pi) * (
        math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio) * 1e12
    assert greenhouse.mutual_ph([a], [b]) == pytest.approx(grover, rel=1e-6)
    reversed_b = Segment(b.end, b.start, b.width_um, b.thickness_um, b.layer, b.z_um)
    assert greenhouse.mutual_ph([a], [reversed_b]) == pytest.approx(-grover, rel=1e-6)


# DRAWN LOOPS
def test_square_loop_against_grover(tmp_path):
    segments = greenhouse.path(_write(tmp_path / "loop.gds"), "loop")
    assert len(segments) == 5
    assert sum(s.length_um for s in segments) == pytest.approx(4 * SIDE - GAP, abs=0.01)
    computed = greenhouse.inductance_ph(segments)
    closed = _grover_rectangle_ph(SIDE, SIDE, WIDTH, 3.0)
    print(f"square loop: L = {computed:.1f} pH, Grover {closed:.1f} pH")
    assert computed == pytest.approx(closed, rel=0.03)


def test_loops_side_by_side_come_in_x_order_and_couple_negatively(tmp_path):
    left, right = greenhouse.paths(_write(tmp_path / "pair.gds", loops=(0.0, 260.0)), "loop")
    assert left[0].start == pytest.approx((-GAP / 2, 0.0)) and right[0].start == pytest.approx((260 - GAP / 2, 0.0))
    assert greenhouse.mutual_ph(left, right) < 0


def test_command_line_prints_one_line_per_inductor(tmp_path, capsys):
    assert greenhouse.main([_write(tmp_path / "loop.gds"), "loop"]) == 0
    assert capsys.readouterr().out.startswith("L = ")
    assert greenhouse.main([str(tmp_path / "none.gds"), "loop"]) == 1


# KIT PCELLS
def _pcell(tmp_path, name, params, stubs=()):
    layout = kit.new_layout()
    top = layout.create_cell("ind")
    inductor = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(inductor.cell_index(), db.DTrans()))
    for box in stubs:
        top.shapes(layout.layer(*TM2)).insert(box)
    path = str(tmp_path / f"{name}.gds")
    layout.write(path)
    return greenhouse.path(path, "ind")


def test_inductor2_at_40u(tmp_path):
    # leads of the cell below the pins, wider than the spiral's, stay out of the sum
    stubs = (db.DBox(-5.0, -6.0, -0.5, -1.0), db.DBox(0.5, -6.0, 5.0, -1.0))
    segments = _pcell(tmp_path, "inductor2", {"w": "3u", "s": "2.1u", "d": "40u", "nr_r": 1}, stubs)
    inductance = greenhouse.inductance_ph(segments)
    print(f"inductor2 w=3u s=2.1u d=40u: L = {inductance:.1f} pH, {len(segments)} segments")
    assert segments[0].start == pytest.approx((-2.55, -1.0)) and segments[-1].end == pytest.approx((2.55, -1.0))
    assert 80 < inductance < 160


def test_inductor3_at_its_defaults(tmp_path):
    segments = _pcell(tmp_path, "inductor3", {"w": "2u", "s": "2.1u", "d": "25.84u", "nr_r": 2})
    inductance = greenhouse.inductance_ph(segments)
    print(f"inductor3 w=2u s=2.1u d=25.84u: L = {inductance:.1f} pH, {len(segments)} segments")
    assert [s.layer for s in segments].count("TopVia2") == 4
    assert segments[0].start == pytest.approx((-4.1, -1.0)) and segments[-1].end == pytest.approx((4.1, -1.0))
    assert not any(s.start[0] == pytest.approx(0) and s.end[0] == pytest.approx(0) for s in segments)
    assert 170 < inductance < 300


def test_inductor2_at_its_defaults(tmp_path):
    segments = _pcell(tmp_path, "inductor2", {"w": "2u", "s": "2.1u", "d": "15.48u", "nr_r": 1})
    print(f"inductor2 w=2u s=2.1u d=15.48u: L = {greenhouse.inductance_ph(segments):.1f} pH")
    assert len(segments) == 11


# INPUTS THAT MUST FAIL
def test_missing_file(tmp_path):
    with pytest.raises(GreenhouseError, match="none.gds"):
        greenhouse.path(str(tmp_path / "none.gds"), "loop")


def test_missing_cell(tmp_path):
    with pytest.raises(GreenhouseError, match="no cell absent"):
        greenhouse.path(_write(tmp_path / "loop.gds"), "absent")


def test_no_ind_layer(tmp_path):
    with pytest.raises(GreenhouseError, match="no IND"):
        greenhouse.path(_write(tmp_path / "loop.gds", ind=False), "loop")


def test_one_pin(tmp_path):
    with pytest.raises(GreenhouseError, match="0 LB pins"):
        greenhouse.path(_write(tmp_path / "loop.gds", labels=("LA",)), "loop")


def test_path_cut_in_the_middle(tmp_path):
    cut = db.DBox(-SIDE, SIDE / 2 - 1, -SIDE / 2 + 10, SIDE / 2 + 1)
    with pytest.raises(GreenhouseError, match="does not reach LB"):
        greenhouse.path(_write(tmp_path / "cut.gds", cut=cut), "loop")
