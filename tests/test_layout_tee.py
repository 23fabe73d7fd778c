import dataclasses

import klayout.db as db
import pytest

from telstep.bitcells import CellError, Part
from telstep.layout import kit
from telstep.layout import tee as tee_module
from telstep.layout.tee import draw_tee

BRIDGE = (
    Part("R1A", "rppd", ("TA", "mid", "VSS"), 5.0, 0.57),
    Part("R1B", "rppd", ("mid", "TB", "VSS"), 5.0, 0.57),
    Part("R2", "rppd", ("mid", "VSS", "VSS"), 10.5, 0.515),
    Part("C1", "cap_cmim", ("TA", "TB"), 1.455, 1.455),
)
CENTRE = tuple(dataclasses.replace(part, nodes=("mid", "VSS")) if part.name == "C1" else part for part in BRIDGE)
PCELLS = {"rppd": "rppd", "cap_cmim": "cmim"}


def _draw(parts, name="tpad_test"):
    layout = kit.new_layout()
    return layout, draw_tee(layout, name, parts)


def _labels(layout, cell):
    found = {}
    for shape in cell.shapes(layout.layer(kit.METAL1[0], kit.LABEL_DATATYPE)).each():
        if shape.is_text():
            found[shape.text_string] = db.DPoint(shape.dtext.x, shape.dtext.y)
    return found


@pytest.mark.parametrize("parts", [BRIDGE, CENTRE], ids=["bridge", "centre"])
def test_devices_carry_the_sizes_of_the_parts(parts):
    layout, tee = _draw(parts)
    drawn = []
    for instance in tee.cell.each_inst():
        child = instance.cell
        if child.is_pcell_variant() and child.pcell_declaration().name() in ("rppd", "cmim"):
            params = child.pcell_parameters_by_name()
            drawn.append((child.pcell_declaration().name(), params["w"], params["l"]))
    wanted = [(PCELLS[p.kind], f"{p.w_um:g}u", f"{p.l_um:g}u") for p in parts]
    assert sorted(drawn) == sorted(wanted)


@pytest.mark.parametrize("parts", [BRIDGE, CENTRE], ids=["bridge", "centre"])
def test_ports_sit_on_the_edges(parts):
    layout, tee = _draw(parts)
    labels = _labels(layout, tee.cell)
    assert set(labels) == {"TA", "TB", "VSS"}
    pins = db.Region(tee.cell.shapes(layout.layer(kit.METAL1[0], kit.PIN_DATATYPE)))
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in pins.each()]
    ta = next(box for box in boxes if box.contains(labels["TA"]))
    tb = next(box for box in boxes if box.contains(labels["TB"]))
    assert ta.left == pytest.approx(0)
    assert tb.right == pytest.approx(tee.width)
    assert ta.center().y == pytest.approx(tb.center().y)
    assert tee.rf_y["TA"] == tee.rf_y["TB"] == pytest.approx(ta.center().y)
    assert tee.cell.dbbox().left >= -1e-6 and tee.cell.dbbox().right <= tee.width + 1e-6


def test_missing_resistor_is_refused():
    with pytest.raises(CellError, match="tpad_9db.*R2"):
        _draw(BRIDGE[:2] + BRIDGE[3:], "tpad_9db")


def test_unknown_kind_is_refused():
    garbled = (dataclasses.replace(BRIDGE[0], kind="rnokit"),) + BRIDGE[1:]
    with pytest.raises(CellError, match="tpad_9db.*rnokit"):
        _draw(garbled, "tpad_9db")


def test_other_cap_nodes_are_refused():
    garbled = BRIDGE[:3] + (dataclasses.replace(BRIDGE[3], nodes=("TA", "VSS")),)
    with pytest.raises(CellError, match="tpad_9db"):
        _draw(garbled, "tpad_9db")


def _r1a_x(layout, cell, parts):
    """Left end of R1A's body, from the leftmost rppd of R1's size."""
    r1 = parts[0]
    xs = [instance.dcplx_trans.disp.x for instance in cell.each_inst()
          if instance.cell.is_pcell_variant() and instance.cell.pcell_declaration().name() == "rppd"
          and instance.cell.pcell_parameters_by_name()["w"] == f"{r1.w_um:g}u"]
    return min(xs)


def _metal2_along(layout, cell, x, y0, y1):
    probe = db.Region(db.DBox(x - 0.01, y0, x + 0.01, y1).to_itype(layout.dbu))
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*kit.METAL2))) & probe
    return sum(box.bbox().height() for box in metal2.merged().each()) * layout.dbu


def test_bridge_cap_sits_over_the_t():
    layout, tee = _draw(BRIDGE)
    mim = db.Region(tee.cell.begin_shapes_rec(layout.layer(36, 0))).bbox().to_dtype(layout.dbu)
    xa = _r1a_x(layout, tee.cell, BRIDGE)
    assert xa < mim.center().x < tee.width - xa
    assert mim.bottom < tee.rf_y["TA"] < mim.top


@pytest.mark.parametrize("width", [5.0, 25.0])
def test_only_long_heads_carry_metal2(width):
    parts = tuple(dataclasses.replace(part, w_um=width) if part.name.startswith("R1") else part for part in BRIDGE)
    layout, tee = _draw(parts)
    head_x = _r1a_x(layout, tee.cell, parts) - 0.28
    bottom = tee.rf_y["TA"] - width / 2
    covered = _metal2_along(layout, tee.cell, head_x, bottom, bottom + width)
    if width >= tee_module.STRAP_FROM:
        assert covered == pytest.approx(width, abs=0.01)
    else:
        assert covered < width / 2
