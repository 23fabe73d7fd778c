import argparse
import os

from telstep.layout import kit
from telstep.layout.inductor import draw_inductor
from telstep.layout.kit import METAL1
from telstep.layout.switch import BUS_W, RAIL_H, draw_switch

OUT = os.path.join("build", "review_runs", "gds")
OWN = os.path.join("build", "review_runs", "inductor_mixed_own_rc.spice")
BESIDE_LEADS = 2.0          # the inductor's VSS rail end to the switch cell
STRAP_W = 0.5


def draw():
    """An inductor2 cell (w 3 um, d 40 um) and sw_series under its keep-out's edge, right of the
    leads. A Metal1 line joins the inductor's Z to the switch's A, and another the two VSS rails."""
    layout = kit.new_layout()
    top = layout.create_cell("mixed_probe")
    ind = draw_inductor(layout, "ind", "inductor2", 3.0, 2.1, 40.0, 1)
    switch = draw_switch(layout, "sw_series", 64.0, 16, 0.13, shunt=False)
    d = kit.Drawer(layout, top)
    d.place(ind.cell, 0, 0)
    rail = ind.ports["VSS"][1]
    sx, sy = rail[2] + BESIDE_LEADS, ind.keepout[1] - switch.height
    d.place(switch.cell, sx, sy)

    # RF LINE: the switch's A bus lies within the height of the inductor's Z pad
    z_pad = ind.ports["Z"][1]
    a_y = sy + switch.rf_y["A"]
    if not z_pad[1] + BUS_W / 2 <= a_y <= z_pad[3] - BUS_W / 2:
        raise RuntimeError(f"the switch's A bus at {a_y:.2f} um misses the inductor's Z pad")
    d.box(METAL1, z_pad[0], a_y - BUS_W / 2, sx + 0.5, a_y + BUS_W / 2)

    # VSS: along the inductor's rail, down the gap, along the switch's rail
    strap_x = rail[2] + (BESIDE_LEADS - STRAP_W) / 2
    d.box(METAL1, rail[0], 0, strap_x + STRAP_W, RAIL_H)
    d.box(METAL1, strap_x, sy, strap_x + STRAP_W, RAIL_H)
    d.box(METAL1, strap_x, sy, sx + 0.5, sy + RAIL_H)

    # PORTS
    d.port("A", METAL1, *ind.ports["A"][1])
    d.port("VSS", METAL1, *rail)
    for name in ("Z", "G", "VDD"):
        metal, (x0, y0, x1, y1) = switch.ports[name]
        d.port(name, metal, x0 + sx, y0 + sy, x1 + sx, y1 + sy)
    return layout


def own_netlist(switch_netlist):
    """The inductor's device line and sw_series as Magic extracted it."""
    with open(switch_netlist) as stream:
        switch = stream.read()
    with open(OWN, "w") as stream:
        stream.write("* mixed_probe: the inductor's device line and Magic's sw_series\n" + switch + "\n"
                     ".subckt mixed_probe A Z G VDD VSS\n"
                     "XL1 A mid VSS inductor2 w=3u s=2.1u d=40u nr_r=1\n"
                     "XSW mid Z G VDD VSS sw_series\n"
                     ".ends mixed_probe\n")
    print(f"wrote {OWN}")


def main():
    parser = argparse.ArgumentParser(prog="inductor_mixed.py")
    parser.add_argument("--own", metavar="SW_SERIES_SPICE", help="write the own netlist around this extraction")
    args = parser.parse_args()
    if args.own:
        own_netlist(args.own)
        return
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, "mixed_probe.gds")
    draw().write(path)
    print(f"wrote {path}")
    layout = kit.new_layout()
    draw_switch(layout, "sw_series", 64.0, 16, 0.13, shunt=False)
    path = os.path.join(OUT, "sw_series.gds")
    layout.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
