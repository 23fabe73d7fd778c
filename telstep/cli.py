import argparse
import math
import os
import sys
import time
from dataclasses import dataclass

from telstep import bitcells, corners as cornerfile, design as designfile, inductors, ngspice, spec as specfile
from telstep.equations import inductor, network, resistor, switch
from telstep.files import write_atomic
from telstep.optimise import compensation, equations

GENERATOR = "telstep size"
TOLERANCE_DB = 0.25         # half a step, on each bit's attenuation
UNBUILT = ("scipy", "optuna")
PASSED = {"netlist": "telstep.netlist", "layout": "telstep.layout.__main__"}
ERRORS = (specfile.SpecError, designfile.DesignError, compensation.CompensationError, ngspice.RunError,
          inductors.PlanError, inductor.InductorError, switch.FitError, bitcells.CellError, cornerfile.CornerError)


@dataclass(frozen=True)
class Row:
    figure: str
    values: dict            # corner -> estimate
    limit: str
    error: float = None     # worst over the corners, None where there is no limit
    within: bool = None


# ESTIMATES OF THE EQUATIONS

def attenuation_db(design, name, corner_name):
    """A bit's loss with its resistors as drawn at the sizing corner, moved to corner_name by the kit's
    resistor model, and the fitted switch Ron there."""
    # design.attenuation_estimate_db solves the resistors again at the corner it is given, which
    # returns the weight exactly, so only the tt column could use it
    corner = cornerfile.load()[corner_name]
    drawn = {part.name: resistor.resistance_ohm(part.kind, part.w_um, part.l_um, corner)
             for part in bitcells.parts(design, name) if part.kind in resistor.KINDS}
    z0 = design.z0_ohm
    if design.cells[name].topology == "steered_tee":
        ron = switch.ron_ohm(design.series_width_um, corner_name)
        attenuating = network.tee_s21(drawn["R1A"] + ron, drawn["R2"], z0)
        return 20 * math.log10(z0 / (z0 + ron) / attenuating)
    branch = drawn["R1"] + switch.ron_ohm(design.shunt_width_um, corner_name)
    return 20 * math.log10(1 + z0 / (2 * branch))


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def attenuation_row(name, weight_db, estimates, tolerance=TOLERANCE_DB):
    error = worst([value - weight_db for value in estimates.values()])
    return Row(f"{name} attenuation (dB)", estimates, f"{weight_db:g} +- {tolerance:g}", error,
               abs(error) <= tolerance)


def drift_rows(table):
    """One row per steered bit from inductors.drifts, against its share of the phase row."""
    rows = []
    for weight in sorted({entry[0] for entry in table}):
        found = {corner: drift for bit, corner, _, drift, _ in table if bit == weight}
        limit = next(entry[4] for entry in table if entry[0] == weight)
        error = worst(list(found.values()))
        rows.append(Row(f"{designfile.cell_name(weight, 'steered_tee')} phase drift (deg)", found,
                        f"+- {limit:.3f}", error, abs(error) <= limit))
    return rows


def rows(spec, design, tolerance=TOLERANCE_DB):
    found = []
    for bit in spec.bits:
        name = designfile.cell_name(bit.weight_db, bit.topology)
        estimates = {corner: attenuation_db(design, name, corner) for corner in cornerfile.NAMES}
        found.append(attenuation_row(name, bit.weight_db, estimates, tolerance))
    width = design.series_width_um
    found.append(Row(f"sw_series {width:g} um Ron (ohm)",
                     {corner: switch.ron_ohm(width, corner) for corner in cornerfile.NAMES}, "none"))
    found.append(Row(f"sw_series {width:g} um Coff (fF)",
                     {corner: switch.coff_ff(width, corner) for corner in cornerfile.NAMES}, "none"))
    return found + drift_rows(inductors.drifts(spec, design, source=design.spec))


def table(found):
    lines = ["| estimate of the equations | " + " | ".join(cornerfile.NAMES) + " | limit | worst error | verdict |",
             "|---|" + "---|" * (len(cornerfile.NAMES) + 3)]
    for row in found:
        values = " | ".join(f"{row.values[corner]:.3f}" if corner in row.values else "" for corner in cornerfile.NAMES)
        error = "" if row.error is None else f"{row.error:+.3f}"
        verdict = "" if row.within is None else ("within" if row.within else "over")
        lines.append(f"| {row.figure} | {values} | {row.limit} | {error} | {verdict} |")
    return "\n".join(lines)


# STAGES

def _stage(name, runs, seconds):
    print(f"stage {name}: done, {runs} ngspice runs, {seconds:.1f} s wall", flush=True)


def size(args):
    spec = specfile.load(args.spec)

    print("stage equations: started", flush=True)
    start = time.monotonic()
    text, _ = equations.size(spec, args.spec, os.path.join(args.root, "equations"), args.workers, GENERATOR)
    tees = sum(bit.topology == "steered_tee" for bit in spec.bits)
    # the compensation solve runs the bare T, then every trial cmim
    _stage("equations", tees * (1 + len(compensation.TRIAL_FF)), time.monotonic() - start)
    for name in UNBUILT:
        print(f"stage {name}: not built, no run", flush=True)

    write_atomic(args.out, text)
    print(f"wrote {args.out}")
    found = rows(spec, designfile.load(args.out))
    print()
    print(table(found))
    print()
    print(f"Every figure is an estimate of the equations, not a simulation: resistive bits between {spec.band.z0_ohm:g} "
          f"ohm ports, resistors as drawn at tt, Ron and Coff from the schematic switch fit.")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in PASSED:
        import importlib

        return importlib.import_module(PASSED[argv[0]]).main(argv[1:])

    parser = argparse.ArgumentParser(prog="telstep")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="run the optimiser's stages and write the sized design")
    sizing.add_argument("spec")
    sizing.add_argument("--out", default="design/ku_dsa.sized.toml")
    sizing.add_argument("--root", default="runs/size")
    sizing.add_argument("--workers", type=int, default=None)
    for name, module in PASSED.items():
        commands.add_parser(name, help=f"python3 -m {module.removesuffix('.__main__')}; its options follow")
    args = parser.parse_args(argv)
    try:
        return size(args)
    except ERRORS as error:
        print(error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
