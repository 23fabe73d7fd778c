import argparse
import os
import sys
import tempfile

import numpy as np

from telstep import bitcells, corners as cornerfile, design as designfile, ngspice, nport, spirals, \
    spec as specfile, wiring
from telstep.equations.measured import DATA, LEAD_KEYS, CellDataError
from telstep.files import write_atomic

GENERATOR = "python3 -m telstep.optimise.cell_data"
SWITCH_CELLS = ("spdt", "dpdt", "sw_shunt", "sw_series")
FREQ_HZ = 14e9
UNITS = {"p": 1e-12, "f": 1e-15}
VARIANTS = {"bare": None, "junctions": "gds"}


# INDUCTOR LEADS

def _number(text, path, line):
    scale = UNITS.get(text[-1], 1.0)
    try:
        return float(text[:-1] if text[-1] in UNITS else text) * scale
    except ValueError:
        raise CellDataError(f"{path}: can't read a value in: {line}") from None


def inductor_leads(path):
    """Leads of an inductor cell's own extraction with its leads' inductance: the series L and R on
    each side and the capacitance from each port to VSS and across."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise CellDataError(f"can't read the inductor cell {path}: {error}") from error
    found = {}
    series = {"Llead0": "lead_a_ph", "Llead1": "lead_z_ph", "Rlead0": "lead_a_ohm", "Rlead1": "lead_z_ohm"}
    shunt = {frozenset(("A", "VSS")): "a_ff", frozenset(("Z", "VSS")): "z_ff", frozenset(("A", "Z")): "az_ff"}
    for line in lines:
        fields = line.split()
        if len(fields) != 4:
            continue
        if fields[0] in series:
            value = _number(fields[3], path, line)
            found[series[fields[0]]] = value * 1e12 if fields[0][0] == "L" else value
        elif fields[0].startswith("Clead"):
            key = shunt.get(frozenset(fields[1:3]))
            if key is None:
                raise CellDataError(f"{path}: a lead capacitor off the ports: {line}")
            found[key] = found.get(key, 0.0) + _number(fields[3], path, line) * 1e15
    missing = [key for key in LEAD_KEYS if key not in found]
    if missing:
        raise CellDataError(f"{path}: no {', '.join(missing)}")
    return found


# SWITCH CELLS AS MEASURED

def blocks(extracted="build/extracted", gds="build/gds", root="runs/cell_data", workers=None):
    """G and C between the RF ports of every switch cell in each state at each corner, from ngspice's sp of the
    extracted cell at 14 GHz, without and with its isolbox junctions: Y = G + j omega C."""
    found = {}
    with tempfile.TemporaryDirectory(prefix="telstep_cells_") as folder:
        for variant, junctions in VARIANTS.items():
            written = nport.extract(SWITCH_CELLS, extracted, os.path.join(folder, variant),
                                    os.path.join(root, variant), gds=gds if junctions else None, workers=workers)
            for (cell, corner, state), network in written.items():
                column = int(np.argmin(np.abs(network.f - FREQ_HZ)))
                y = network.y[column]
                omega = 2 * np.pi * network.f[column]
                found.setdefault(cell, {}).setdefault(state, {})[f"{corner}_{variant}"] = {
                    "g_ms": (y.real * 1e3).tolist(), "c_ff": (y.imag / omega * 1e15).tolist()}
    return found


def corrections(design, extracted="build/extracted", root="runs/cell_data"):
    """What each T's extraction adds to its parts as the equations give them, Y of ngspice's sp of the
    extracted cell less Y of the parts alone at 14 GHz, at each corner, as G and C."""
    from telstep.optimise import loaded

    tees = [cell for cell in bitcells.names(design) if bitcells.kind_of(cell) == "tee"]
    corners = cornerfile.load()
    found = {}
    with tempfile.TemporaryDirectory(prefix="telstep_tees_") as folder:
        written = nport.extract(tees, extracted, folder, os.path.join(root, "tees"))
        for (cell, corner, state), network in written.items():
            column = int(np.argmin(np.abs(network.f - FREQ_HZ)))
            omega = 2 * np.pi * network.f[column]
            added = network.y[column] - loaded.parts_y(design, cell, corners[corner], [network.f[column]])[0]
            found.setdefault(cell, {})[corner] = {"g_ms": (added.real * 1e3).tolist(),
                                                  "c_ff": (added.imag / omega * 1e15).tolist()}
    return found


def measure(spec, design, extracted="build/extracted", inductors="build/inductors", gds="build/gds",
            schematics="cells"):
    ports = {}
    for cell in bitcells.names(design):
        if bitcells.kind_of(cell) != "tee":
            ports[cell] = {f"{row.port}_ff": row.added_ff for row in wiring.rows(cell, extracted, schematics)}
    leads = {cell: inductor_leads(os.path.join(inductors, "with_leads", f"{cell}.spice")) for cell in spirals.names(spec)}
    return {"port": ports, "lead": leads, "block": blocks(extracted, gds), "correction": corrections(design, extracted)}


def _matrix(rows):
    return "[" + ", ".join("[" + ", ".join(f"{value:.6g}" for value in row) + "]" for row in rows) + "]"


def render(found, source):
    lines = [f"# generated by {GENERATOR} from {source}; do not edit",
             "# port: capacitance (fF) from each RF port of a shunt bit or pad to ground, from signoff's extraction",
             f"# correction: what each T's extraction adds to its parts, G (mS) and C (fF) from sp at {FREQ_HZ / 1e9:g} GHz,",
             "# drawn from the sized design at the time",
             "# lead: each inductor cell's leads, series pH and ohm on each side, fF from A and Z to VSS and across",
             f"# block: each switch cell in each state, G (mS) and C (fF) between its RF ports from sp at "
             f"{FREQ_HZ / 1e9:g} GHz, without and with its isolbox junctions"]
    for group in ("port", "lead"):
        for cell, values in found[group].items():
            lines.append(f"\n[{group}.{cell}]")
            lines += [f"{key} = {value:.6g}" for key, value in values.items()]
    for cell, states in found["block"].items():
        for state, variants in states.items():
            lines.append(f"\n[block.{cell}.{state}]")
            for variant, values in sorted(variants.items()):
                lines.append(f"{variant} = {{ g_ms = {_matrix(values['g_ms'])}, c_ff = {_matrix(values['c_ff'])} }}")
    for cell, corners in found["correction"].items():
        lines.append(f"\n[correction.{cell}]")
        for corner, values in corners.items():
            lines.append(f"{corner} = {{ g_ms = {_matrix(values['g_ms'])}, c_ff = {_matrix(values['c_ff'])} }}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("spec", nargs="?", default="spec/ku_dsa.toml")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--inductors", default="build/inductors")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default=DATA)
    args = parser.parse_args(argv)
    try:
        found = measure(specfile.load(args.spec), designfile.load(args.design), args.extracted, args.inductors,
                        args.gds)
    except (specfile.SpecError, designfile.DesignError, wiring.WiringError, CellDataError, spirals.PlanError,
            nport.NportError, ngspice.RunError, cornerfile.CornerError) as error:
        print(f"cell data: {error}", file=sys.stderr)
        return 1
    write_atomic(args.out, render(found, f"{args.extracted}, {args.inductors} and {args.gds}"))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
