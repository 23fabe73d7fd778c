import argparse
import dataclasses
import json
import os
import sys

from telstep import spec as specfile
from telstep.layout import kit
from telstep.layout.composite import draw_dpdt, draw_spdt
from telstep.layout.switch import draw_switch
from telstep.netlist import write_atomic


def _series(layout, spec):
    sw = spec.switch
    return draw_switch(layout, "sw_series", sw.series_width_um, sw.series_fingers, sw.gate_length_um, shunt=False)


def _shunt(layout, spec):
    sw = spec.switch
    return draw_switch(layout, "sw_shunt", sw.shunt_width_um, sw.shunt_fingers, sw.gate_length_um, shunt=True)


DRAW = {
    "sw_series": _series,
    "sw_shunt": _shunt,
    "spdt": lambda layout, spec: draw_spdt(layout, _series(layout, spec), _shunt(layout, spec)),
    "dpdt": lambda layout, spec: draw_dpdt(layout, _series(layout, spec), _shunt(layout, spec)),
}


def build(spec, out):
    """One GDS per cell, each with its own copy of the switch cells it holds."""
    os.makedirs(out, exist_ok=True)
    drawn = {}
    for name, draw in DRAW.items():
        layout = kit.new_layout()
        cell = draw(layout, spec)
        path = os.path.join(out, f"{name}.gds")
        temporary = os.path.join(out, f".tmp_{name}.gds")
        layout.write(temporary)
        os.replace(temporary, path)
        records = [dataclasses.asdict(iso) for iso in cell.isolboxes]
        write_atomic(os.path.join(out, f"{name}.isolbox.json"), json.dumps(records, indent=1) + "\n")
        drawn[name] = cell
        print(f"wrote {path}  {cell.width:.2f} x {cell.height:.2f} um")
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(prog="telstep layout")
    parser.add_argument("spec", nargs="?", default="spec/ku_dsa.toml")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    try:
        spec = specfile.load(args.spec)
    except specfile.SpecError as error:
        print(error, file=sys.stderr)
        return 1
    build(spec, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
