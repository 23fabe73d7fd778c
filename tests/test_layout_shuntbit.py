import dataclasses
import os

import klayout.db as db
import pytest

from telstep import bitcells, design as designfile, spec as specfile
from telstep.bitcells import CellError
from telstep.layout import kit
from telstep.layout.kit import LABEL_DATATYPE, METAL1, METAL2, NBULAY, NWELL
from telstep.layout.shuntbit import draw_pad, draw_shunt_bit
from telstep.layout.switch import RAIL_H, draw_switch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SHUNTS = ("shunt_0p5db", "shunt_1db")
PADS = ("pad_in", "pad_out")
PORTS = {
    "shunt": {"A": METAL1, "G": METAL2, "VDD": METAL2, "VSS": METAL1},
    "pad": {"A": METAL1, "Z": METAL1, "VSS": METAL1},
}


@pytest.fixture(scope="module")
def design():
    return designfile.load(os.path.join(ROOT, "design", "ku_dsa.sized.toml"))


# the committed design leaves the end pads out
@pytest.fixture(scope="module")
def padded():
    return designfile.load(os.path.join(ROOT, "tests", "cases", "design", "with_pads.toml"))


def _parts(design, padded, name):
    return bitcells.parts(padded if name in PADS else design, name)


@pytest.fixture(scope="module")
def switch_spec():
    return specfile.load(os.path.join(ROOT, "spec", "ku_dsa.toml")).switch


def _draw(name, parts, switch_spec):
    layout = kit.new_layout()
    if bitcells.kind_of(name) == "pad":
        return layout, draw_pad(layout, name, parts)
    shunt = draw_switch(layout, "sw_shunt", switch_spec.shunt_width_um, switch_spec.shunt_fingers,
                        switch_spec.gate_length_um, shunt=True)
    return layout, draw_shunt_bit(layout, name, parts, shunt)


@pytest.fixture(scope="module")
def drawn(design, padded, switch_spec):
    cells = {}
    for name in SHUNTS + PADS:
        parts = _parts(design, padded, name)
        layout, composite = _draw(name, parts, switch_spec)
        cells[name] = (parts, layout, composite)
    return cells


def _um(text):
    assert text.endswith("u"), text
    return float(text[:-1])


@pytest.mark.parametrize("name", SHUNTS + PADS)
def test_resistors_carry_the_parts_sizes(drawn, name):
    parts, layout, composite = drawn[name]
    wanted = sorted((p.kind, round(p.w_um, 4), round(p.l_um, 4)) for p in parts if p.kind in ("rppd", "rsil"))
    found = []
    for inst in composite.cell.each_inst():
        child = inst.cell
        if child.is_pcell_variant() and child.pcell_declaration().name() in ("rppd", "rsil"):
            params = child.pcell_parameters_by_name()
            found.append((child.pcell_declaration().name(), round(_um(params["w"]), 4), round(_um(params["l"]), 4)))
    assert sorted(found) == wanted


@pytest.mark.parametrize("name", SHUNTS + PADS)
def test_ports_are_labelled_on_the_top_cell(drawn, name):
    _, layout, composite = drawn[name]
    labels = {}
    for port, metal in PORTS[bitcells.kind_of(name)].items():
        index = layout.find_layer(metal[0], LABEL_DATATYPE)
        assert index is not None, f"no label layer for {port}"
        for shape in composite.cell.shapes(index).each():
            if shape.is_text() and shape.text.string == port:
                labels.setdefault(port, []).append(shape.text.trans.disp.to_p().to_dtype(layout.dbu))
    assert sorted(labels) == sorted(PORTS[bitcells.kind_of(name)])
    assert all(len(points) == 1 for points in labels.values()), labels

    a = labels["A"][0]
    assert a.x < 0.5 and a.y == pytest.approx(composite.rf_y["A"], abs=0.005)
    assert labels["VSS"][0].y < RAIL_H
    if "Z" in labels:
        z = labels["Z"][0]
        assert z.x > composite.width - 0.5 and z.y == pytest.approx(a.y, abs=0.005)
    for port in ("G", "VDD"):
        if port in labels:
            assert labels[port][0].y < 1.0


@pytest.mark.parametrize("name", SHUNTS)
def test_isolbox_record_lies_on_the_drawn_isolbox(drawn, name):
    _, layout, composite = drawn[name]
    nwell = db.Region(composite.cell.begin_shapes_rec(layout.layer(*NWELL))).merged()
    nbulay = db.Region(composite.cell.begin_shapes_rec(layout.layer(*NBULAY)))
    boxes = [tuple(round(v, 3) for v in (b.left, b.bottom, b.right, b.top))
             for b in (p.bbox().to_dtype(layout.dbu) for p in nwell.interacting(nbulay).each())]
    assert len(composite.isolboxes) == 1
    record = composite.isolboxes[0]
    assert (record.name, record.body, record.ring, record.substrate) == ("xs1_iso", "xs1_body", "xs1_ring", "VSS")
    assert boxes == [tuple(round(v, 3) for v in record.box)]


@pytest.mark.parametrize("name", SHUNTS + PADS)
def test_a_missing_resistor_is_refused(design, padded, switch_spec, name):
    parts = _parts(design, padded, name)
    short = tuple(p for p in parts if p.kind not in ("rppd",))
    with pytest.raises(CellError, match=name):
        _draw(name, short, switch_spec)


@pytest.mark.parametrize("name", SHUNTS + PADS)
def test_an_unknown_kind_is_refused(design, padded, switch_spec, name):
    parts = _parts(design, padded, name)
    odd = (dataclasses.replace(parts[0], kind="rwire"),) + parts[1:]
    with pytest.raises(CellError, match=name):
        _draw(name, odd, switch_spec)
