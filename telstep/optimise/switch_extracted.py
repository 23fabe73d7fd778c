import argparse
import dataclasses
import math
import os
import sys
import tempfile

import numpy as np

from telstep import corners as cornerfile, netlist, ngspice, spec as specfile
from telstep.equations import switch
from telstep.files import write_atomic
from telstep.optimise import extraction
from telstep.optimise.extraction import ExtractionError
from telstep.optimise.switch_fit import OFF_V, VECTORS, on_and_off, y_matrix

GENERATOR = "python3 -m telstep.optimise.switch_extracted"
FIT_WIDTHS_UM = (32.0, 48.0, 96.0)
CHECK_WIDTH_UM = 64.0           # the design's series switch, which the switch bench measures
TOLERANCE = 0.05
FREQ_HZ = 14e9
FIGURES = ("ron", "coff", "port_a", "port_z")


def cell_name(width_um):
    return f"swfit_{width_um:g}".replace(".", "p")


# DRAW AND EXTRACT

def extract(spec, widths, work):
    """sw_series at each width, drawn as the spec draws it with the same finger width, extracted by signoff:
    width -> (netlist, isolbox records of the drawn cell)."""
    from telstep.layout import kit
    from telstep.layout.__main__ import draw_series

    finger_um = spec.switch.series_width_um / spec.switch.series_fingers
    gds, cells = os.path.join(work, "gds"), os.path.join(work, "cells")
    os.makedirs(gds, exist_ok=True)
    os.makedirs(cells, exist_ok=True)
    records = {}
    for width in widths:
        fingers = round(width / finger_um)
        if not math.isclose(fingers * finger_um, width, rel_tol=1e-9):
            raise ExtractionError(f"{width:g} um is not a whole number of {finger_um:g} um fingers")
        sized = dataclasses.replace(spec, switch=dataclasses.replace(spec.switch, series_width_um=width,
                                                                     series_fingers=fingers))
        layout = kit.new_layout()
        drawn = draw_series(layout, sized, cell_name(width))
        records[width] = [dict(dataclasses.asdict(iso), box=list(iso.box)) for iso in drawn.isolboxes]
        layout.write(os.path.join(gds, f"{cell_name(width)}.gds"))
        with open(os.path.join(cells, f"{cell_name(width)}.spice"), "w") as stream:
            stream.write(netlist.switch_cell(cell_name(width), width, fingers, spec.switch.gate_length_um, "fit"))
    texts = extraction.extract([cell_name(width) for width in widths], os.path.abspath(work), gds, cells)
    return {width: (texts[cell_name(width)], records[width]) for width in widths}


# SMALL SIGNAL AT 14 GHZ

def figures_of(y_on, y_off, omega):
    """Ron from the on switch, and from the off switch its Coff and the capacitance from each port to ground."""
    return {"ron": float((-1 / y_on[1, 0]).real),
            "coff": float((-y_off[1, 0]).imag / omega * 1e15),
            "port_a": float((y_off[0, 0] + y_off[1, 0]).imag / omega * 1e15),
            "port_z": float((y_off[1, 1] + y_off[0, 1]).imag / omega * 1e15)}


def measure(extracted, corners, root, workers=None, with_junctions=False):
    """Figures of every width at every corner; with the junctions, one kit isolbox per drawn isolbox."""
    from telstep import junctions

    texts = {}
    for width, (text, records) in extracted.items():
        texts[width] = junctions.add_isolboxes(text, records)[0] if with_junctions else text
    points = [(corner, width) for corner in corners for width in texts]
    jobs = [ngspice.Job(name=cell_name(width), corner=corner, circuit=on_and_off(texts[width], cell_name(width)),
                        states=(ngspice.State("bias"),), analysis=f"sp lin 1 {FREQ_HZ:g} {FREQ_HZ:g}",
                        vectors=VECTORS, points=1)
            for corner, width in points]
    found = {corner["name"]: {} for corner in corners}
    for (corner, width), result in zip(points, ngspice.run_jobs(jobs, root, workers)):
        data = result.data["bias"]
        found[corner["name"]][width] = figures_of(y_matrix(data, 1), y_matrix(data, 3), 2 * math.pi * result.freq[0])
    return found


# FIT

def fit(measured, widths=FIT_WIDTHS_UM):
    """Ron = ron_ohm_um / W + ron_ohm, and Coff and each port's capacitance = per_um W + a width-free part,
    the buses; least squares over the widths."""
    widths = tuple(widths)
    if len(set(widths)) < 2:
        raise switch.FitError("the fit needs two different widths at least")
    found = {}
    for corner, points in measured.items():
        missing = [width for width in widths if width not in points]
        if missing:
            raise switch.FitError(f"{corner}: no extraction at {', '.join(f'{w:g}' for w in missing)} um")
        w = np.array(widths)
        values = {}
        ron = np.array([points[width]["ron"] for width in widths])
        (values["ron_ohm_um"], values["ron_ohm"]), *_ = np.linalg.lstsq(np.stack([1 / w, np.ones_like(w)], 1), ron,
                                                                        rcond=None)
        for figure in ("coff", "port_a", "port_z"):
            c = np.array([points[width][figure] for width in widths])
            (values[f"{figure}_ff_per_um"], values[f"{figure}_ff"]), *_ = np.linalg.lstsq(
                np.stack([w, np.ones_like(w)], 1), c, rcond=None)
        found[corner] = {name: float(value) for name, value in values.items()}
    return found


def junction_share(bare, joined):
    """What the isolbox junctions add to each capacitance, per width, as its own measured figure."""
    return {corner: {width: {figure: joined[corner][width][figure] - points[width][figure]
                             for figure in ("coff", "port_a", "port_z")} | {"ron": points[width]["ron"]}
                     for width in points}
            for corner, points in bare.items()}


def estimate(values, figure, width):
    if figure == "ron":
        return values["ron_ohm_um"] / width + values["ron_ohm"]
    return values[f"{figure}_ff_per_um"] * width + values[f"{figure}_ff"]


def errors(coefficients, measured, width, figures=FIGURES):
    """Relative error of each fitted figure against a width that the fit did not use; the worst first."""
    rows = []
    for corner, points in measured.items():
        for figure in figures:
            simulated = points[width][figure]
            if not (math.isfinite(simulated) and simulated > 0):
                raise switch.FitError(f"{corner}, {width:g} um: {figure} {simulated!r} is not a positive number")
            fitted = estimate(coefficients[corner], figure, width)
            rows.append((abs(fitted - simulated) / simulated, corner, figure, fitted, simulated))
    return sorted(rows, key=lambda row: -row[0])


def bench_figures(netlists, corners, root):
    """Ron and Coff of the 64 um sw_series from the switch bench, as signoff runs it, on the extracted cells."""
    from telstep import junctions

    found = {}
    for corner in corners:
        figures = junctions.bench(netlists, corner, os.path.join(root, "bench", corner["name"]))
        found[corner["name"]] = {CHECK_WIDTH_UM: {"ron": figures["series_ron_ohm"], "coff": figures["series_coff_ff"]}}
    return found


def render(coefficients, junction, worst, source):
    widths = ", ".join(f"{w:g}" for w in FIT_WIDTHS_UM)
    lines = [f"# generated by {GENERATOR} from {source}; do not edit",
             f"# sw_series as drawn and extracted by signoff at {widths} um, Y of ngspice's sp at "
             f"{FREQ_HZ / 1e9:g} GHz, off gate at {OFF_V} V; the width-free _ff terms are the buses, and the",
             "# junction_ terms what one kit isolbox per drawn isolbox adds",
             f"# against the switch bench at {CHECK_WIDTH_UM:g} um: worst error {100 * worst[0]:.2f} % "
             f"({worst[2]} at {worst[1]})"]
    for corner, values in coefficients.items():
        lines.append(f"\n[{corner}]")
        lines += [f"{name} = {value:.6g}" for name, value in values.items()]
        lines += [f"junction_{name} = {value:.6g}" for name, value in junction[corner].items()
                  if not name.startswith("ron")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("spec", nargs="?", default="spec/ku_dsa.toml")
    parser.add_argument("--out", default=switch.EXTRACTED)
    parser.add_argument("--root", default="runs/switch_extracted")
    parser.add_argument("--netlists", default="build/extracted", help="the switch cells as signoff extracted them")
    args = parser.parse_args(argv)
    from telstep import junctions
    from telstep.metrics import MeasureError

    try:
        spec = specfile.load(args.spec)
        corners = list(cornerfile.load().values())
        with tempfile.TemporaryDirectory(prefix="telstep_swfit_") as work:
            extracted = extract(spec, FIT_WIDTHS_UM, work)
        bare = measure(extracted, corners, os.path.join(args.root, "bare"))
        joined = measure(extracted, corners, os.path.join(args.root, "junctions"), with_junctions=True)
        coefficients = fit(bare)
        junction = fit(junction_share(bare, joined))
        rows = errors(coefficients, bench_figures(args.netlists, corners, args.root), CHECK_WIDTH_UM, ("ron", "coff"))
    except (specfile.SpecError, cornerfile.CornerError, ngspice.RunError, switch.FitError, ExtractionError,
            junctions.JunctionError, MeasureError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    for corner, points in bare.items():
        for width, figures in sorted(points.items()):
            added = joined[corner][width]["coff"] - figures["coff"]
            print(f"{corner:8} {width:5g} um  Ron {figures['ron']:7.3f} ohm  Coff {figures['coff']:6.2f} fF "
                  f"(junctions {added:+.2f})  A {figures['port_a']:6.2f} fF  Z {figures['port_z']:6.2f} fF")
    worst = rows[0]
    print(f"worst error of the fit against the switch bench at {CHECK_WIDTH_UM:g} um: {100 * worst[0]:.2f} % "
          f"({worst[2]} at {worst[1]}, fit {worst[3]:.4g}, bench {worst[4]:.4g})")
    if worst[0] > TOLERANCE:
        print(f"the fit misses the switch bench by more than {100 * TOLERANCE:g} %", file=sys.stderr)
        return 1
    write_atomic(args.out, render(coefficients, junction, worst, args.spec))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
