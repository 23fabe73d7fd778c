import argparse
import dataclasses
import json
import os
import sys

import klayout.db as db

from telstep import bitcells, design as designfile, inductors, spec as specfile
from telstep.layout import dsa_core, kit
from telstep.layout.composite import draw_dpdt, draw_spdt
from telstep.layout.inductor import draw_inductor
from telstep.layout.shuntbit import draw_pad, draw_shunt_bit
from telstep.layout.switch import draw_switch
from telstep.layout.tee import draw_tee
from telstep.files import write_atomic


def draw_series(layout, spec, name="sw_series"):
    sw = spec.switch
    return draw_switch(layout, name, sw.series_width_um, sw.series_fingers, sw.gate_length_um, shunt=False,
                       bus_width=sw.bus_width_um, pwell_block=sw.pwell_block_um, compact=sw.compact_isolbox)


def _series(layout, spec):
    return draw_series(layout, spec)


def _shunt(layout, spec):
    sw = spec.switch
    return draw_switch(layout, "sw_shunt", sw.shunt_width_um, sw.shunt_fingers, sw.gate_length_um, shunt=True,
                       bus_width=sw.bus_width_um, pwell_block=sw.pwell_block_um, compact=sw.compact_isolbox)


DRAW = {
    "sw_series": _series,
    "sw_shunt": _shunt,
    "spdt": lambda layout, spec: draw_spdt(layout, _series(layout, spec), _shunt(layout, spec)),
    "dpdt": lambda layout, spec: draw_dpdt(layout, _series(layout, spec), _shunt(layout, spec)),
}


def _bit(name, design):
    parts = bitcells.parts(design, name)
    kind = bitcells.kind_of(name)
    if kind == "tee":
        return lambda layout, spec: draw_tee(layout, name, parts)
    if kind == "pad":
        return lambda layout, spec: draw_pad(layout, name, parts)
    return lambda layout, spec: draw_shunt_bit(layout, name, parts, _shunt(layout, spec))


def _inductor(name, geometry, plan=None):
    leads = plan.leads[name] if plan is not None else None
    return lambda layout, spec: draw_inductor(layout, name, geometry.device, geometry.w_um, geometry.s_um,
                                              geometry.d_um, geometry.turns, plan=leads)


@dataclasses.dataclass
class Core:
    cell: object
    width: float
    height: float
    isolboxes: list
    placements: str


def _core(design):
    def draw(layout, spec):
        leaves = dsa_core.draw_leaves(layout, spec, design)
        plan = dsa_core.floor_plan(spec, design, leaves)
        cell = dsa_core.draw_core(layout, spec, design, leaves, plan,
                                  dsa_core.draw_inductors(layout, spec, design, plan))
        records = []
        for name, placed in plan.placed.items():
            drawn = leaves.get(placed.cell)
            for iso in getattr(drawn, "isolboxes", []):
                outer = db.DBox(*iso.box).transformed(placed.trans)
                records.append(dataclasses.replace(
                    iso, name=f"{name}_{iso.name}", body=f"{name}_{iso.body}", ring=f"{name}_{iso.ring}",
                    box=tuple(kit.um(v) for v in (outer.left, outer.bottom, outer.right, outer.top))))
        box = cell.dbbox()
        return Core(cell, box.width(), box.height(), records, dsa_core.placements(plan))
    return draw


def build(spec, out, design=None, only=None):
    """One GDS per cell, each with its own copy of the switch cells it holds."""
    os.makedirs(out, exist_ok=True)
    drawn = {}
    draws = dict(DRAW)
    spiral_cells = set(inductors.geometries(spec))
    # the leads follow the core's floor plan, which only a drawing of an inductor cell needs
    wanted = spiral_cells & set(only) if only else spiral_cells
    plan = dsa_core.lead_plans(spec, design) if design is not None and wanted else None
    draws.update({name: _inductor(name, geometry, plan) for name, geometry in inductors.geometries(spec).items()})
    if design is not None:
        draws.update({name: _bit(name, design) for name in bitcells.names(design)})
        draws["dsa_core"] = _core(design)
    unknown = set(only or ()) - set(draws)
    if unknown:
        raise SystemExit(f"telstep layout: no generator for {', '.join(sorted(unknown))}")
    for name, draw in draws.items():
        if only and name not in only:
            continue
        layout = kit.new_layout()
        cell = draw(layout, spec)
        path = os.path.join(out, f"{name}.gds")
        temporary = os.path.join(out, f".tmp_{name}.gds")
        layout.write(temporary)
        os.replace(temporary, path)
        records = [dataclasses.asdict(iso) for iso in cell.isolboxes]
        write_atomic(os.path.join(out, f"{name}.isolbox.json"), json.dumps(records, indent=1) + "\n")
        if isinstance(cell, Core):
            write_atomic(os.path.join(out, f"{name}.instances.json"), cell.placements)
        drawn[name] = cell
        print(f"wrote {path}  {cell.width:.2f} x {cell.height:.2f} um")
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(prog="telstep layout")
    parser.add_argument("spec", nargs="?", default="spec/ku_dsa.toml")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--cells", nargs="+", help="draw these cells only")
    args = parser.parse_args(argv)
    try:
        spec = specfile.load(args.spec)
        design = designfile.load(args.design)
        inductors.drifts(spec, design, source=args.spec)
    except (specfile.SpecError, designfile.DesignError, inductors.PlanError) as error:
        print(error, file=sys.stderr)
        return 1
    build(spec, args.out, design, args.cells)
    return 0


if __name__ == "__main__":
    sys.exit(main())
