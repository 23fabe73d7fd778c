import argparse
import os
import sys
import time
from dataclasses import dataclass

import numpy as np

from telstep import bitcells, corners as cornerfile, design as designfile, inductors, metrics, ngspice, \
    spec as specfile
from telstep.equations import inductor, measured, nodal, switch
from telstep.files import write_atomic
from telstep.optimise import compensation, equations, loaded, loss

GENERATOR = "telstep size"
UNBUILT = ("scipy", "optuna")
PASSED = {"netlist": "telstep.netlist", "layout": "telstep.layout.__main__", "loss": "telstep.optimise.loss"}
ERRORS = (specfile.SpecError, designfile.DesignError, compensation.CompensationError, ngspice.RunError,
          inductors.PlanError, inductor.InductorError, switch.FitError, bitcells.CellError, cornerfile.CornerError,
          measured.CellDataError, loaded.LoadedError, nodal.NodalError, equations.ExtractionError,
          metrics.MeasureError, loss.LossError)


@dataclass(frozen=True)
class Row:
    figure: str
    values: dict            # corner -> estimate
    limit: str
    error: float = None     # worst over the corners, None where there is no limit
    within: bool = None


# ESTIMATES OF THE EQUATIONS

# the chain rows of the specification by their figure
CHAIN_ROWS = {"rms_amp_db": "rms_amplitude_error", "rms_phase_deg": "rms_phase_error",
              "il_ref_db": "reference_insertion_loss", "rl_in_db": "input_return_loss",
              "rl_out_db": "output_return_loss", "nonmonotonic_steps": "monotonic_attenuation"}


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def limits(path=cornerfile.LIMITS):
    """(min, max) of each chain row of the locked limits, by figure."""
    rows = cornerfile.spec_rows(path)
    found = {}
    for figure, name in CHAIN_ROWS.items():
        named = [row for row in rows if row.get("name") == name]
        if len(named) > 1:
            raise cornerfile.CornerError(f"{path}: {len(named)} {name} rows")
        if not named or not ({"min", "max"} & set(named[0])):
            raise cornerfile.CornerError(f"{path}: no {name} row with a min or max")
        found[figure] = (named[0].get("min"), named[0].get("max"))
    found["min_step_db"] = (loaded.MIN_STEP_GUARD_DB, None)
    return found


def chain_row(figure, values, bounds):
    """The worse corner against the row's bound; values are per corner."""
    low, high = bounds
    if high is not None:
        error = max(values.values()) - high
        return Row(f"chain {figure}", values, f"<= {high:g}", error, error <= 0)
    error = min(values.values()) - low
    return Row(f"chain {figure}", values, f">= {low:g}", error, error >= 0)


def step_row(name, steps, errors):
    """A bit's own step at 14 GHz per corner, and its worst departure from its weight over the band, the
    corners and both netlists. The trims fit every code, not each bit alone, so no limit applies."""
    return Row(f"{name} own step in the chain (dB)", steps, "none", worst(errors))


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


def rows(spec, design, report=None):
    corners = cornerfile.load()
    data = report.data if report is not None else measured.load()
    models = [loaded.Model(spec, data, junctions=True), loaded.Model(spec, data, junctions=False)]
    found = []

    # each bit in the loaded chain
    errors = loaded.bit_errors(design, models, {name: corners[name] for name in cornerfile.NAMES})
    column = int(np.argmin(np.abs(loaded.BAND_HZ - loaded.CENTRE_HZ)))
    for index, weight in enumerate(loaded.WEIGHTS):
        name = loaded.bit_cell(design, weight)
        steps = {corner: weight + errors[(True, corner)][index, column] for corner in cornerfile.NAMES}
        found.append(step_row(name, steps, [float(value[index].flat[np.argmax(np.abs(value[index]))])
                                            for value in errors.values()]))

    # the chain, worse of the two netlists at each corner
    bounds = limits()
    figures = {}
    for corner in cornerfile.NAMES:
        per_model = [metrics.chain_figures(loaded.BAND_HZ, *loaded.sweep(design, chain_model, corners[corner]))
                     for chain_model in models]
        for figure, (low, high) in bounds.items():
            pick = max if high is not None else min
            figures.setdefault(figure, {})[corner] = pick(values[figure] for values in per_model)
    found += [chain_row(figure, figures[figure], bounds[figure]) for figure in bounds]

    # switch cells and compensation
    fitted = switch.load_extracted()
    width = design.series_width_um
    values = {corner: switch.extracted(width, corner, fitted) for corner in cornerfile.NAMES}
    found.append(Row(f"sw_series {width:g} um Ron (ohm)", {c: v["ron"] for c, v in values.items()}, "none"))
    found.append(Row(f"sw_series {width:g} um Coff (fF)", {c: v["coff"] for c, v in values.items()}, "none"))
    if report is not None:
        for name, (position, c_ff, _, _, checked) in report.compensation.items():
            found.append(Row(f"{name} extracted bit phase, {c_ff:g} fF {position} (deg)", checked, "none"))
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

def size(args):
    spec = specfile.load(args.spec)

    print("stage equations: started", flush=True)
    start = time.monotonic()
    text, report = equations.size(spec, args.spec, os.path.join(args.root, "equations"), args.workers, GENERATOR,
                                  progress=lambda line: print(line, flush=True))
    print(f"stage equations: done, {report.ngspice_runs} ngspice runs, {time.monotonic() - start:.1f} s wall",
          flush=True)
    for name in UNBUILT:
        print(f"stage {name}: not built, no run", flush=True)

    write_atomic(args.out, text)
    print(f"wrote {args.out}")
    written = designfile.load(args.out)
    found = rows(spec, written, report)
    print()
    print(table(found))
    print()
    print("Every chain figure is an estimate of the equations' model, not a simulation of the core: the switch "
          "cells as extracted and measured at 14 GHz, the bit cells and pads from the kit's resistor and cmim "
          "equations, with what each T's extraction added to them and the other cells' port wiring as measured "
          "on the cells last drawn, the inductors from the own model with their leads. "
          "Each corner takes the worse of the netlist with the isolbox junctions, the leads' inductance and the "
          "spirals' coupling and the one without them.")
    print()
    print(loss.report(written, loaded.Model(spec, report.data, junctions=True), cornerfile.load()))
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
