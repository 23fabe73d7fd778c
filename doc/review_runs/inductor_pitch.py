import os
import re
import tomllib

from telstep.layout import kit
from telstep.layout.inductor import draw_inductor

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join("build", "review_runs", "gds")
NAME = re.compile(r"pitch_d(\d+)_p(\d+)$")


def draw(name):
    """Two inductor2 cells (w 3 um) side by side, their spirals' centres pitch um apart."""
    d_um, pitch = (float(value) for value in NAME.match(name).groups())
    layout = kit.new_layout()
    top = layout.create_cell(name)
    ind = draw_inductor(layout, "ind", "inductor2", 3.0, 2.1, d_um, 1)
    d = kit.Drawer(layout, top)
    d.place(ind.cell, 0, 0)
    d.place(ind.cell, pitch, 0)
    return layout


def main():
    with open(os.path.join(HERE, "inductor_pitch.toml"), "rb") as stream:
        cells = tomllib.load(stream)["library"]["cells"]
    os.makedirs(OUT, exist_ok=True)
    for name in cells:
        draw(name).write(os.path.join(OUT, f"{name}.gds"))
        print(f"wrote {OUT}/{name}.gds")


if __name__ == "__main__":
    main()
