import os
import re
import tomllib

from telstep.layout import kit
from telstep.layout.inductor import draw_inductor

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join("build", "review_runs")
NAME = re.compile(r"ind([23])_w(\d+)_d(\d+)(?:p(\d+))?(_leads)?$")


def draw(name):
    """One inductor cell (s 2.1 um), or with _leads its leads, rail and tap alone, and its schematic."""
    kind, w_um, whole, fraction, leads = NAME.match(name).groups()
    device, turns = f"inductor{kind}", int(kind) - 1
    d_um = float(f"{whole}.{fraction or 0}")
    layout = kit.new_layout()
    draw_inductor(layout, name, device, float(w_um), 2.1, d_um, turns, spiral=not leads)
    sizes = f"w={w_um}u s=2.1u d={d_um:g}u nr_r={turns}"
    pins = "A Z VSS" if device == "inductor2" else "A lc Z VSS"
    body = "" if leads else f"XL1 {pins} {device} {sizes}\n"
    return layout, f".subckt {name} A Z VSS\n{body}.ends {name}\n"


def main():
    with open(os.path.join(HERE, "inductor_cells.toml"), "rb") as stream:
        cells = tomllib.load(stream)["library"]["cells"]
    for folder in ("gds", "cells"):
        os.makedirs(os.path.join(OUT, folder), exist_ok=True)
    for name in cells + [f"{cell}_leads" for cell in cells]:
        layout, schematic = draw(name)
        layout.write(os.path.join(OUT, "gds", f"{name}.gds"))
        with open(os.path.join(OUT, "cells", f"{name}.spice"), "w") as stream:
            stream.write(schematic)
        print(f"wrote {OUT}/gds/{name}.gds and its schematic")


if __name__ == "__main__":
    main()
