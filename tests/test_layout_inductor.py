import klayout.db as db
import pytest

from telstep.layout import kit
from telstep.layout.inductor import IND, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, draw_inductor

SPIRALS = {
    "inductor2": ("inductor2", 3.0, 2.1, 40.0, 1),
    "inductor3": ("inductor3", 2.0, 2.1, 25.84, 2),
}
OWN = (kit.METAL1, kit.VIA1, kit.METAL2, kit.VIA2, kit.METAL3, kit.VIA3, kit.METAL4, (66, 0), (67, 0),
       TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2)
PWELL_BLOCK = (46, 21)


def _draw(kind, spiral=True, name="ind_test"):
    layout = kit.new_layout()
    return layout, draw_inductor(layout, name, *SPIRALS[kind], spiral=spiral)


def _region(layout, cell, spec, own=False):
    shapes = cell.shapes(layout.layer(*spec)) if own else cell.begin_shapes_rec(layout.layer(*spec))
    return db.Region(shapes).merged()


def _um(layout, box):
    return db.Box(*(round(v / layout.dbu) for v in box))


def _labels(layout, cell):
    found = {}
    for shape in cell.shapes(layout.layer(kit.METAL1[0], kit.LABEL_DATATYPE)).each():
        if shape.is_text():
            found[shape.text_string] = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
    return found


def _spirals(cell):
    return [instance for instance in cell.each_inst()
            if instance.cell.is_pcell_variant() and instance.cell.pcell_declaration().name().startswith("inductor")]


@pytest.mark.parametrize("kind", SPIRALS)
def test_ports_are_labelled_on_metal1(kind):
    layout, ind = _draw(kind)
    labels = _labels(layout, ind.cell)
    assert set(labels) == {"A", "Z", "VSS"}
    pins = _region(layout, ind.cell, (kit.METAL1[0], kit.PIN_DATATYPE), own=True)
    for name, point in labels.items():
        assert ind.ports[name][0] == kit.METAL1
        assert pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, name
    assert labels["A"].x < labels["Z"].x


@pytest.mark.parametrize("kind", SPIRALS)
def test_one_spiral_with_the_given_sizes(kind):
    layout, ind = _draw(kind)
    device, w, s, d, turns = SPIRALS[kind]
    spirals = _spirals(ind.cell)
    assert len(spirals) == 1
    params = spirals[0].cell.pcell_parameters_by_name()
    assert spirals[0].cell.pcell_declaration().name() == device
    assert (params["w"], params["s"], params["d"], params["nr_r"]) == (f"{w:g}u", f"{s:g}u", f"{d:g}u", turns)


@pytest.mark.parametrize("kind", SPIRALS)
def test_cell_starts_at_the_origin(kind):
    layout, ind = _draw(kind)
    box = ind.cell.dbbox()
    assert (box.left, box.bottom) == pytest.approx((0, 0), abs=0.03)
    assert box.left >= 0 and box.bottom >= 0
    assert (box.right, box.top) == pytest.approx((ind.width, ind.height))
    keepout = _region(layout, ind.cell, IND).bbox().to_dtype(layout.dbu)
    assert (keepout.left, keepout.bottom, keepout.right, keepout.top) == pytest.approx(ind.keepout)


@pytest.mark.parametrize("kind", SPIRALS)
def test_nothing_of_its_own_inside_the_keepout(kind):
    layout, ind = _draw(kind)
    keepout = db.Region(_um(layout, ind.keepout))
    for spec in OWN:
        assert (_region(layout, ind.cell, spec, own=True) & keepout).is_empty(), spec


@pytest.mark.parametrize("kind", SPIRALS)
def test_tap_keeps_clear_of_the_pwell_block(kind):
    layout, ind = _draw(kind)
    block = _region(layout, ind.cell, PWELL_BLOCK)
    taps = [instance for instance in ind.cell.each_inst() if instance.cell.name.startswith("ptap1")]
    assert len(taps) == 1
    activ = db.Region(taps[0].cell.begin_shapes_rec(layout.layer(*kit.ACTIV))).transformed(taps[0].trans)
    assert (activ & block.sized(round(0.24 / layout.dbu) - 1)).is_empty()
    assert not (activ & _region(layout, ind.cell, kit.METAL1, own=True)).is_empty()


def test_centre_tap_stays_open():
    layout, ind = _draw("inductor3")
    spiral = _spirals(ind.cell)[0]
    centre = db.Region(spiral.cell.begin_shapes_rec(layout.layer(*TOPMETAL2))).transformed(spiral.trans).merged()
    centre = centre.interacting(db.Region(_um(layout, ind.pins["LC"])))
    assert not centre.is_empty()
    for spec in (TOPMETAL2, TOPVIA2, TOPMETAL1, TOPVIA1):
        own = _region(layout, ind.cell, spec, own=True)
        assert own.interacting(centre).is_empty(), spec
    texts = [shape.text_string for shape in spiral.cell.shapes(layout.layer(27, 25)).each() if shape.is_text()]
    assert "LC" in texts


@pytest.mark.parametrize("device, turns", [("nokit", 1), ("inductor2", 2), ("inductor3", 1)])
def test_wrong_device_or_turns_is_refused(device, turns):
    layout = kit.new_layout()
    with pytest.raises(ValueError, match="ind_in"):
        draw_inductor(layout, "ind_in", device, 3.0, 2.1, 40.0, turns)


@pytest.mark.parametrize("kind", SPIRALS)
def test_leads_alone_keep_the_ports(kind):
    _, full = _draw(kind)
    layout, leads = _draw(kind, spiral=False, name="ind_test_leads")
    assert leads.ports == full.ports
    assert (leads.width, leads.height, leads.keepout) == (full.width, full.height, full.keepout)
    assert _spirals(leads.cell) == []
    assert not any(cell.name.startswith("inductor") for cell in layout.each_cell())


def test_leads_beside_a_full_cell_leave_its_spiral():
    layout = kit.new_layout()
    full = draw_inductor(layout, "ind_in", *SPIRALS["inductor2"])
    draw_inductor(layout, "ind_in_leads", *SPIRALS["inductor2"], spiral=False)
    assert len(_spirals(full.cell)) == 1
