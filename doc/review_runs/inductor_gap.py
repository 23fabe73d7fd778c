import os
import re
import tomllib

from telstep.layout import kit
from telstep.layout.inductor import draw_inductor
from telstep.layout.switch import draw_switch

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join("build", "review_runs", "gds")
NAME = re.compile(r"gap_(left|below)_(m?)(\d+)p(\d)$")
BESIDE_LEADS = 2.0          # the VSS rail's end to the switch cell, under the keep-out


def draw(name):
    """sw_series and an inductor2 cell (w 3 um, d 40 um), the switch cell's box gap um from the
    keep-out's box: left of it at mid-height, or below it to the right of the leads."""
    side, minus, whole, tenth = NAME.match(name).groups()
    gap = (-1 if minus else 1) * (int(whole) + int(tenth) / 10)
    layout = kit.new_layout()
    top = layout.create_cell(name)
    ind = draw_inductor(layout, "ind", "inductor2", 3.0, 2.1, 40.0, 1)
    switch = draw_switch(layout, "sw_series", 64.0, 16, 0.13, shunt=False)
    k_x0, k_y0, _, k_y1 = ind.keepout
    d = kit.Drawer(layout, top)
    d.place(ind.cell, 0, 0)
    if side == "left":
        d.place(switch.cell, k_x0 - gap - switch.width, (k_y0 + k_y1) / 2 - switch.height / 2)
    else:
        d.place(switch.cell, ind.ports["VSS"][1][2] + BESIDE_LEADS, k_y0 - gap - switch.height)
    return layout


def main():
    with open(os.path.join(HERE, "inductor_gap.toml"), "rb") as stream:
        cells = tomllib.load(stream)["library"]["cells"]
    os.makedirs(OUT, exist_ok=True)
    for name in cells:
        draw(name).write(os.path.join(OUT, f"{name}.gds"))
        print(f"wrote {OUT}/{name}.gds")


if __name__ == "__main__":
    main()
