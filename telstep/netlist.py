import argparse
import os
import re
import sys

import jinja2

from telstep import bitcells, core, design as designfile, devices, inductors, spec as specfile
from telstep.files import write_atomic

_env = jinja2.Environment(loader=jinja2.PackageLoader("telstep", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _num(value):
    return f"{value:g}"


def switch_cell(cell, width_um, fingers, length_um, source, shunt=False):
    """One switch cell: the nmos with its gate, body and ring behind rhigh."""
    ports = devices.PORTS["sw_shunt" if shunt else "sw_series"]
    return _env.get_template("switch.spice.j2").render(
        cell=cell, ports=ports, shunt=shunt, width=_num(width_um), fingers=fingers, length=_num(length_um),
        source=source, bias_w=_num(devices.BIAS_RES_W_UM), bias_l=_num(devices.BIAS_RES_L_UM))


def bit_cell(cell, ports, parts, source):
    """One bit cell or end pad from its parts."""
    return _env.get_template("bit.spice.j2").render(cell=cell, ports=ports, parts=parts, source=source, num=_num)


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ValueError(f"no .subckt {cell} in its netlist")
    return match.group(1).split()


def core_cell(design, source, texts):
    """dsa_core from its leaf instances, each instance's nets in the port order of its rendered cell."""
    instances = []
    for instance in core.instances(design):
        if instance.cell not in texts:
            raise core.CoreError(f"{instance.name}: no netlist of {instance.cell}")
        ports = subckt_ports(texts[instance.cell], instance.cell)
        if sorted(ports) != sorted(instance.pins):
            raise core.CoreError(f"{instance.name}: pins {' '.join(instance.pins)}, {instance.cell} has "
                                 f"{' '.join(ports)}")
        instances.append({"name": instance.name, "cell": instance.cell,
                          "nodes": [instance.pins[port] for port in ports]})
    return _env.get_template("dsa_core.spice.j2").render(source=source, ports=core.ports(design),
                                                         instances=instances)


def render_cells(spec, source, design=None, design_source=None):
    """Netlist text of every switch cell and, given a sized design, every bit cell and the core, keyed by cell name."""
    sw = spec.switch
    texts = {}
    for cell, shunt, width, fingers in (("sw_series", False, sw.series_width_um, sw.series_fingers),
                                        ("sw_shunt", True, sw.shunt_width_um, sw.shunt_fingers)):
        texts[cell] = switch_cell(cell, width, fingers, sw.gate_length_um, source, shunt)
    for cell in ("spdt", "dpdt"):
        texts[cell] = _env.get_template(f"{cell}.spice.j2").render(source=source)
    if design is not None:
        inductors.drifts(spec, design, source=source)
    for cell, geometry in inductors.geometries(spec).items():
        texts[cell] = inductors.schematic(cell, geometry, source)
    if design is not None:
        for cell in bitcells.names(design):
            texts[cell] = bit_cell(cell, bitcells.ports(cell), bitcells.parts(design, cell), design_source)
        texts["dsa_core"] = core_cell(design, design_source, texts)
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="telstep netlist")
    parser.add_argument("spec", nargs="?", default="spec/ku_dsa.toml")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--out", default="cells")
    args = parser.parse_args(argv)
    try:
        spec = specfile.load(args.spec)
        design = designfile.load(args.design)
        texts = render_cells(spec, args.spec, design, args.design)
    except (specfile.SpecError, designfile.DesignError, bitcells.CellError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    for cell, text in texts.items():
        write_atomic(os.path.join(args.out, f"{cell}.spice"), text)
        print(f"wrote {args.out}/{cell}.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
