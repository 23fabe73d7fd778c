import argparse
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from telstep import (cascade, core, decode, design as designfile, inductors, isolbox, junctions, measure, ngspice, nport,
                     spec as specfile, spirals)
from telstep.equations import inductor
from telstep.devices import INDUCTOR_CELLS
from telstep.files import write_atomic
from telstep.metrics import MeasureError

BENCH = "sp64"
SHORT = "sp64_short"
PENDING = "signoff/pending"
MODELS = "models/inductors.lib"     # the own inductor model, which signoff takes through [spice] include
INSTANCE = "XDUT"                   # the core in the sp64 decks
COUPLING = "dsa_core_coupling.spice"
OWN_KEY = "telstep:signoff:isolbox_junctions"   # a row that only the own run misses is listed under it


class StitchError(RuntimeError):
    pass


def _leaf(cell, extracted, own):
    folder = own if cell in INDUCTOR_CELLS else extracted
    path = os.path.join(folder, f"{cell}.spice")
    try:
        with open(path) as stream:
            return path, stream.read()
    except OSError as error:
        raise StitchError(f"{cell}: no extraction at {path}") from error


def _check_leaf(cell, path, text, schematic):
    found = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    if found != [cell]:
        raise StitchError(f"{path}: expected one .subckt {cell}, found {found}")
    if nport.subckt_ports(text, cell) != nport.subckt_ports(schematic, cell):
        raise StitchError(f"{path}: ports {nport.subckt_ports(text, cell)} differ from the schematic's")


def stitch(design, extracted="build/extracted", own="build/inductors", cells="cells", gds=None, leads=None):
    """The core's netlist from its leaves' extractions, joined as the schematic joins them.

    With `gds`, each leaf with isolboxes also takes one kit isolbox per drawn isolbox; with `leads`, each
    inductor cell comes from that folder, which holds its leads' inductance as well."""
    with open(os.path.join(cells, f"{core.CELL}.spice")) as stream:
        schematic = stream.read()
    parts = [f"* {core.CELL}: stitched by telstep.stitch from the leaves' extractions"
             + (", with isolbox junctions" if gds else "") + (" and lead inductance" if leads else "")]
    for cell in core.leaf_cells(design):
        path, text = _leaf(cell, extracted, leads or own)
        with open(os.path.join(cells, f"{cell}.spice")) as stream:
            _check_leaf(cell, path, text, stream.read())
        if gds and cell not in INDUCTOR_CELLS:
            records_path = os.path.join(gds, f"{cell}.isolbox.json")
            try:
                records = isolbox.read(records_path)
            except isolbox.RecordError as error:
                raise StitchError(str(error)) from error
            if records:
                text, _ = junctions.add_isolboxes(text, records)
        parts.append(text.strip())
    body = [line for line in schematic.splitlines() if line and not line.startswith("*")]
    if not body or not body[0].lower().startswith(f".subckt {core.CELL}"):
        raise StitchError(f"{cells}/{core.CELL}.spice does not open with .subckt {core.CELL}")
    parts.append("\n".join(body))
    return "\n\n".join(parts) + "\n"


# COUPLING OF THE SPIRALS

_SPIRAL = re.compile(r"^(x\S+)\s.*\binductor[23]\b", re.I | re.M)


def spiral_instance(cell, text):
    """The name of the kit spiral's instance in an inductor cell's netlist."""
    found = _SPIRAL.findall(text)
    if len(found) != 1:
        raise StitchError(f"{cell}: {len(found)} spiral instances in its netlist, expected one")
    return found[0].lower()


def drawn_mutuals(gds_path, order, cell=core.CELL):
    """Mutual inductance in pH of every two spirals of one row, by Greenhouse's sum of the drawn core's
    spirals where they sit, as (cell, cell, pH). The rows are told apart by height and each is read from
    the RFIN end."""
    from telstep import greenhouse

    try:
        found = greenhouse.paths(gds_path, cell)
    except (greenhouse.GreenhouseError, OSError, RuntimeError, ValueError) as error:
        raise StitchError(f"{gds_path}: {error}") from error
    names = spirals.rows(order)
    if len(found) != sum(len(row) for row in names.values()):
        raise StitchError(f"{gds_path}: {len(found)} spirals in {cell}, expected "
                          f"{sum(len(row) for row in names.values())}")
    centres = [(sum((piece.start[0] + piece.end[0]) / 2 for piece in path) / len(path),
                sum((piece.start[1] + piece.end[1]) / 2 for piece in path) / len(path)) for path in found]
    middle = (min(y for _, y in centres) + max(y for _, y in centres)) / 2
    placed = {"top": sorted((index for index, (_, y) in enumerate(centres) if y > middle), key=lambda i: centres[i][0]),
              "bottom": sorted((index for index, (_, y) in enumerate(centres) if y <= middle),
                               key=lambda i: centres[i][0])}
    pairs = []
    for row, indices in placed.items():
        if len(indices) != len(names[row]):
            raise StitchError(f"{gds_path}: {len(indices)} spirals in the {row} row, expected {len(names[row])}")
        for first in range(len(indices)):
            for second in range(first + 1, len(indices)):
                pairs.append((names[row][first], names[row][second],
                              greenhouse.mutual_ph(found[indices[first]], found[indices[second]])))
    return pairs


def coupling(spec, design, texts, pairs, instance=INSTANCE):
    """K lines for the mutual inductance of every two spirals in `pairs` (cell, cell, pH), on the series
    inductor of each spiral's model, for a deck that places the core as `instance`; texts holds each
    inductor cell's netlist."""
    geometries = spirals.geometries(spec)
    lines = [f"* mutual inductance of the spirals of {core.CELL} in each row, written by telstep.stitch for a deck "
             f"that places the core as {instance}"]
    for index, (first, second, ph) in enumerate(pairs):
        names = []
        for cell in (first, second):
            if cell not in texts:
                raise StitchError(f"{cell}: no netlist to couple")
            names.append(f"l.{instance}.x{cell}.{spiral_instance(cell, texts[cell])}.l1".lower())
        henry = [inductor.evaluate(geometries[cell])["ls"] for cell in (first, second)]
        factor = ph * 1e-12 / math.sqrt(henry[0] * henry[1])
        if not abs(factor) < 1:
            raise StitchError(f"{first} and {second}: coupling factor {factor:g}")
        lines.append(f"Kspiral{index} {names[0]} {names[1]} {factor:.6g}")
    return "\n".join(lines) + "\n"


# OWN RUN OF THE SP64 DECK

def _header(corner, seed=None):
    return ngspice.header(corner, seed) + f".include {os.path.abspath(MODELS)}\n"


def _run(arguments):
    netlist_path, corner, folder, deck, seed, coupling_path = arguments
    bench = os.path.splitext(os.path.basename(deck))[0]
    os.makedirs(folder, exist_ok=True)
    includes = ".include cells.spice\n"
    with open(netlist_path) as stream:
        netlist = stream.read()
    with open(os.path.join(folder, "cells.spice"), "w") as stream:
        stream.write(netlist)
    if coupling_path:
        with open(coupling_path) as stream:
            text = stream.read()
        with open(os.path.join(folder, COUPLING), "w") as stream:
            stream.write(text)
        includes += f".include {COUPLING}\n"
    log = ngspice.run(folder, _header(corner, seed) + includes + ngspice.bench_body(deck))
    return measure.figures(bench, folder, log)


def _cascade(arguments):
    """The cascade bench on the netlist with junctions and leads, against its own sp64 run."""
    netlist_path, corner, folder, chain_folder, design_path = arguments
    design = designfile.load(design_path)
    with open(netlist_path) as stream:
        netlist = stream.read()
    cascade.cell_touchstones(netlist, _header(corner), corner, design, folder, workers=1)
    networks = cascade.load_core(folder, corner["name"], design)
    freq, raw = measure.read_sp64_run(chain_folder, BENCH)
    worst_db, worst_deg = cascade.compare(networks, design, decode.read(cascade.DECODE), freq, raw)
    return {"max_err_db": worst_db, "max_err_deg": worst_deg}


AGREE_DB = 1e-3
AGREE_DEG = 1e-2


def short_agrees(long_folder, short_folder):
    """Largest difference at 14 GHz, over codes and both levels, between sp64 and sp64_short on one
    netlist and corner without mismatch; the same circuit must give the same S21."""
    freq, long = measure.read_sp64_run(long_folder, "sp64")
    short_freq, short = measure.read_sp64_run(short_folder, "sp64_short")
    columns = [measure.centre_column(grid) for grid in (freq, short_freq)]
    worst_db = worst_deg = 0.0
    for level in long:
        a, b = long[level]["s_2_1"][:, columns[0]], short[level]["s_2_1"][:, columns[1]]
        worst_db = max(worst_db, float(np.max(np.abs(20 * np.log10(np.abs(a / b))))))
        worst_deg = max(worst_deg, float(np.max(np.abs(np.degrees(np.angle(a / b))))))
    return worst_db, worst_deg


def pending_keys(path=PENDING):
    """Every key of the pending list, with its reason."""
    with open(path) as stream:
        return dict(line.rstrip("\n").partition(" ")[::2] for line in stream
                    if line.strip() and not line.startswith("#"))


def _rows_under(prefix, path):
    return {key[len(prefix):]: reason.strip() for key, reason in pending_keys(path).items() if key.startswith(prefix)}


def pending_rows(path=PENDING, config="dsa"):
    """Rows of the sign-off's pending list for this configuration's spec: row name -> reason."""
    return _rows_under(f"{config}:spec:", path)


def own_rows(path=PENDING):
    """Rows that only the own run misses, listed under OWN_KEY: row name -> reason."""
    return _rows_under(f"{OWN_KEY}:", path)


def judge(rows, results, pending):
    """Lines for every row at every corner, and the binding rows that missed while not pending."""
    lines, missed = junctions.judged(rows, results)
    return lines, [f"{name} at {corner}" for name, corner in missed if name not in pending]


def judge_samples(rows, samples, pending):
    """Every sample's figures against the rows: a line for each row with its worst sample and how many
    missed, and the binding rows that missed while not pending."""
    if not samples:
        raise MeasureError("no mismatch sample ran")
    lines, failed = [], []
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        values = []
        for seed, figures in samples.items():
            if figure not in figures:
                raise junctions.JunctionError(f"row {row['name']}: sample {seed} gave no {figure}")
            values.append((figures[figure], seed))
        low, high = row.get("min", -math.inf), row.get("max", math.inf)
        outside = [(value, seed) for value, seed in values
                   if not (math.isfinite(value) and low <= value <= high)]
        worst = max(values, key=lambda item: max(low - item[0], item[0] - high))
        kind = "stretch" if row.get("stretch") else "binding"
        verdict = "pass" if not outside else ("missed" if kind == "stretch" else "FAIL")
        bound = " and ".join(f"at {word} {row[key]:g}" for key, word in (("min", "least"), ("max", "most")) if key in row)
        spread = f"{min(v for v, _ in values):.4g} to {max(v for v, _ in values):.4g}"
        lines.append(f"{verdict:6} {kind} {row['name']} over {len(values)} samples: {figure} from {spread}, worst "
                     f"{worst[0]:.4g} in sample {worst[1]}, {len(outside)} outside ({bound})")
        if outside and kind == "binding" and row["name"] not in pending:
            failed.append(f"{row['name']} in {len(outside)} of {len(values)} samples")
    return lines, failed


# PHASE DRIFT OF EACH STEERED BIT WITH ITS INDUCTOR PAIR

DRIFT_KEY = "telstep:optimiser:equations:phase_drift"


def bit_phase_deg(folder, weight):
    """Phase of the code that sets one bit alone against code 0 at 14 GHz, each off level."""
    freq, raw = measure.read_sp64_run(folder, BENCH)
    column = measure.centre_column(freq)
    code = 1 << decode.WEIGHTS.index(weight)
    return {level: float(np.degrees(np.angle(s["s_2_1"][code, column] / s["s_2_1"][0, column])))
            for level, s in raw.items()}


def drifts(folders, weights, limit):
    """Each bit's phase error at every corner less its error at tt, the worse level, against one bit's share
    of the phase row; rows of (weight, corner, drift, passed)."""
    if "tt" not in folders:
        raise MeasureError("no run at tt, so the corners' drifts have nothing to start from")
    rows = []
    for weight in weights:
        typical = bit_phase_deg(folders["tt"], weight)
        for corner, folder in folders.items():
            if corner == "tt":
                continue
            found = bit_phase_deg(folder, weight)
            drift = max((found[level] - typical[level] for level in found), key=abs)
            rows.append((weight, corner, drift, abs(drift) <= limit))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.stitch")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--inductors", default="build/inductors")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/stitched")
    parser.add_argument("--run", action="store_true",
                        help="run sp64 on the netlist with the junctions, leads and coupling, and its Monte Carlo")
    parser.add_argument("--config", default="signoff/dsa.toml")
    parser.add_argument("--runs", default="runs/stitched")
    parser.add_argument("--uncoupled-samples", action="store_true",
                        help="run the Monte Carlo once more without the coupling, for comparison")
    args = parser.parse_args(argv)
    try:
        design = designfile.load(args.design)
        spec = specfile.load(design.spec)
        plain = os.path.join(args.out, f"{core.CELL}.spice")
        joined = os.path.join(args.out, f"{core.CELL}_junctions.spice")
        couplings = os.path.join(args.out, COUPLING)
        leads = os.path.join(args.inductors, "with_leads")
        write_atomic(plain, stitch(design, args.extracted, args.inductors))
        write_atomic(joined, stitch(design, args.extracted, args.inductors, gds=args.gds, leads=leads))
        drawn = drawn_mutuals(os.path.join(args.gds, f"{core.CELL}.gds"), design.order)
        write_atomic(couplings, coupling(spec, design, {cell: _leaf(cell, args.extracted, leads)[1]
                                                        for cell in core.leaf_cells(design) if cell in INDUCTOR_CELLS},
                                         drawn))
        print(f"wrote {plain}, {joined} and {couplings}")
        modelled = {(first, second): ph for first, second, ph in spirals.mutuals(spec, design.order)}
        print("| spirals | drawn, Greenhouse's sum (pH) | model (pH) |")
        print("|---|---|---|")
        for first, second, ph in drawn:
            print(f"| {first}, {second} | {ph:.3f} | {modelled[(first, second)]:.3f} |")
        if not args.run:
            return 0

        corners, rows = junctions.configuration(args.config, BENCH)
        rows += junctions.configuration(args.config, "cascade")[1]
        _, sampled, count = junctions.configuration(args.config, SHORT, sampled=True)
        labels = {"plain": (plain, None), "junctions": (joined, None), "coupled": (joined, couplings)}
        jobs = [(path, corner, os.path.join(args.runs, name, label), f"benches/{BENCH}.sp", None, extra)
                for name, corner in corners.items() for label, (path, extra) in labels.items()]
        short = (plain, corners["tt"], os.path.join(args.runs, "tt", "short"), f"benches/{SHORT}.sp", None, None)
        sets = {"coupled": couplings}
        if args.uncoupled_samples:
            sets["junctions"] = None
        samples = [(joined, corners["tt"], os.path.join(args.runs, "tt", f"samples_{label}", f"sample_{seed}"),
                    f"benches/{SHORT}.sp", seed, extra)
                   for label, extra in sets.items() for seed in range(1, count + 1)]
        with ProcessPoolExecutor(max_workers=min(len(jobs) + 1, os.cpu_count() or 1)) as pool:
            found = list(pool.map(_run, jobs + [short] + samples))
            cascades = list(pool.map(_cascade, [(joined, corner, os.path.join(args.runs, name, "cascade"),
                                                 os.path.join(args.runs, name, "junctions"), args.design)
                                                for name, corner in corners.items()]))
        results = {label: {} for label in labels}
        for (path, corner, folder, *_), figures in zip(jobs, found):
            results[os.path.basename(folder)][corner["name"]] = figures
        sampled_runs = {label: {} for label in sets}
        for (path, corner, folder, deck, seed, extra), figures in zip(samples, found[len(jobs) + 1:]):
            sampled_runs["coupled" if extra else "junctions"][seed] = figures
        for name, figures in zip(corners, cascades):
            results["coupled"][name].update(figures)
        agree_db, agree_deg = short_agrees(os.path.join(args.runs, "tt", "plain"), short[2])
        pending = set(pending_rows()) | set(own_rows())
        lines, failed = judge(rows, results["coupled"], pending)
        sample_lines, sample_failed = judge_samples(sampled, sampled_runs["coupled"], pending)
        limit, _ = inductors.budgets(spec, design)
        drift_rows = drifts({name: os.path.join(args.runs, name, "coupled") for name in corners},
                            design.order, limit)
    except (StitchError, designfile.DesignError, specfile.SpecError, spirals.PlanError, junctions.JunctionError,
            ngspice.RunError, MeasureError, nport.NportError, OSError, ValueError) as error:
        print(f"stitch: {error}", file=sys.stderr)
        return 1

    print("| corner | figure | stitched netlist | with isolbox junctions and lead inductance | and the spirals' coupling |")
    print("|---|---|---|---|---|")
    for name in corners:
        for figure, value in results["coupled"][name].items():
            shown = ["-" if results[label][name].get(figure) is None else f"{results[label][name][figure]:.4g}"
                     for label in ("plain", "junctions")]
            print(f"| {name} | {figure} | {shown[0]} | {shown[1]} | {value:.4g} |")
    print(f"\nthe cascade of the cells against the netlist with junctions and leads, without the coupling, which "
          f"no cascade of cells can hold")
    print(f"\nsp64_short against sp64 at 14 GHz, tt, no mismatch, stitched netlist: {agree_db:.3g} dB and "
          f"{agree_deg:.3g} deg at most (limits {AGREE_DB:g} dB and {AGREE_DEG:g} deg)")
    if agree_db > AGREE_DB or agree_deg > AGREE_DEG:
        failed.append("sp64_short against sp64 at 14 GHz")
    print(f"\neach steered bit's phase drift at 14 GHz from tt, with its inductor pair, junctions, leads and "
          f"coupling, against one bit's share of the phase row ({limit:.3f} deg):")
    print("| bit (dB) | corner | drift (deg) | result |")
    print("|---|---|---|---|")
    for weight, corner, drift, passed in drift_rows:
        print(f"| {weight:g} | {corner} | {drift:+.3f} | {'pass' if passed else 'past its share'} |")
    if not all(passed for *_, passed in drift_rows) and DRIFT_KEY not in pending_keys():
        failed.append("phase drift of a steered bit")
    print(f"\nrows of {args.config} on the netlist with junctions, lead inductance and the spirals' coupling:")
    print("\n".join(lines))
    print(f"\n{count} mismatch samples of {SHORT} at tt on the same netlist (seeds 1 to {count}):")
    print("\n".join(sample_lines))
    if args.uncoupled_samples:
        print(f"\nthe same samples without the spirals' coupling, for comparison:")
        print("\n".join(judge_samples(sampled, sampled_runs["junctions"], {row["name"] for row in sampled})[0]))
    failed += sample_failed
    if failed:
        print("stitch: binding rows missed and not on the pending list: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
