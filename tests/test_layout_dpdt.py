import json
import os

import pytest

from telstep import spec as specfile
from telstep.layout import kit
from telstep.layout.__main__ import DRAW
from telstep.layout.composite import CROSS_W, TRUNK_W
from telstep.layout.kit import METAL1

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                     "rule_decks", "sg13g2_tech_default.json")


@pytest.fixture(scope="module")
def rules():
    with open(RULES) as handle:
        return json.load(handle)["drc_rules"]


@pytest.fixture(scope="module")
def metal1_boxes():
    layout = kit.new_layout()
    composite = DRAW["dpdt"](layout, specfile.load(os.path.join(ROOT, "spec", "ku_dsa.toml")))
    return [shape.dbbox() for shape in composite.cell.shapes(layout.layer(*METAL1)).each()]


def test_crossing_keeps_the_wide_line_space_from_the_trunk(metal1_boxes, rules):
    crossing = [box for box in metal1_boxes if abs(box.height() - CROSS_W) < 1e-6]
    assert len(crossing) == 1
    line = crossing[0]
    trunk = [box for box in metal1_boxes if abs(box.width() - TRUNK_W) < 1e-6 and line.left < box.left < line.right]
    below = [box for box in trunk if box.top <= line.bottom]
    above = [box for box in trunk if box.bottom >= line.top]
    assert len(below) == 1 and len(above) == 1

    # both sides are wide and run along each other, so M1.e holds and not the plain M1.b
    assert min(line.height(), TRUNK_W) > rules["M1_e_w"]
    assert TRUNK_W > rules["M1_e_cr"]
    assert line.bottom - below[0].top >= rules["M1_e"] - 1e-6
    assert above[0].bottom - line.top >= rules["M1_e"] - 1e-6
