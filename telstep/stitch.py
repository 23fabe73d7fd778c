import argparse
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor

from telstep import core, design as designfile, isolbox, junctions, measure, ngspice, nport
from telstep.devices import INDUCTOR_CELLS
from telstep.metrics import MeasureError
from telstep.netlist import write_atomic

BENCH = "sp64"
PENDING = "signoff/pending"
MODELS = "models/inductors.lib"     # the own inductor model, which signoff takes through [spice] include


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


# OWN RUN OF THE SP64 DECK

def _run(arguments):
    netlist_path, corner, folder, deck = arguments
    os.makedirs(folder, exist_ok=True)
    with open(netlist_path) as stream:
        netlist = stream.read()
    with open(os.path.join(folder, "cells.spice"), "w") as stream:
        stream.write(netlist)
    text = (ngspice.header(corner) + f".include {os.path.abspath(MODELS)}\n.include cells.spice\n"
            + ngspice.bench_body(deck))
    log = ngspice.run(folder, text)
    return measure.figures(BENCH, folder, log)


def pending_rows(path=PENDING, config="dsa"):
    """Rows of the sign-off's pending list for this configuration's spec: row name -> reason."""
    found = {}
    with open(path) as stream:
        for line in stream:
            key, _, reason = line.rstrip("\n").partition(" ")
            prefix = f"{config}:spec:"
            if key.startswith(prefix):
                found[key[len(prefix):]] = reason.strip()
    return found


def judge(rows, results, pending):
    """Lines for every row at every corner, and the binding rows that missed while not pending."""
    lines, _ = junctions.judge(rows, results)
    failed = []
    for row in rows:
        if row.get("stretch"):
            continue
        figure = row["figure"].split(".", 1)[1]
        for corner, figures in results.items():
            value = figures[figure]
            ok = math.isfinite(value) and row.get("min", -math.inf) <= value <= row.get("max", math.inf)
            if not ok and row["name"] not in pending:
                failed.append(f"{row['name']} at {corner}")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.stitch")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--inductors", default="build/inductors")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/stitched")
    parser.add_argument("--run", action="store_true", help="run sp64 on the netlist with the junctions and leads")
    parser.add_argument("--config", default="signoff/dsa.toml")
    parser.add_argument("--runs", default="runs/stitched")
    args = parser.parse_args(argv)
    try:
        design = designfile.load(args.design)
        plain = os.path.join(args.out, f"{core.CELL}.spice")
        joined = os.path.join(args.out, f"{core.CELL}_junctions.spice")
        write_atomic(plain, stitch(design, args.extracted, args.inductors))
        write_atomic(joined, stitch(design, args.extracted, args.inductors, gds=args.gds,
                                    leads=os.path.join(args.inductors, "with_leads")))
        print(f"wrote {plain} and {joined}")
        if not args.run:
            return 0

        corners, rows = junctions.configuration(args.config, BENCH)
        jobs = [(path, corner, os.path.join(args.runs, name, label), f"benches/{BENCH}.sp")
                for name, corner in corners.items()
                for label, path in (("plain", plain), ("junctions", joined))]
        with ProcessPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
            found = list(pool.map(_run, jobs))
        results = {label: {} for label in ("plain", "junctions")}
        for (path, corner, folder, deck), figures in zip(jobs, found):
            results[os.path.basename(folder)][corner["name"]] = figures
        lines, failed = judge(rows, results["junctions"], pending_rows())
    except (StitchError, designfile.DesignError, junctions.JunctionError, ngspice.RunError, MeasureError,
            OSError) as error:
        print(f"stitch: {error}", file=sys.stderr)
        return 1

    print("| corner | figure | stitched netlist | with isolbox junctions and lead inductance |")
    print("|---|---|---|---|")
    for name in corners:
        for figure, value in results["junctions"][name].items():
            print(f"| {name} | {figure} | {results['plain'][name][figure]:.4g} | {value:.4g} |")
    print(f"\nrows of {args.config} on the netlist with junctions and lead inductance:")
    print("\n".join(lines))
    if failed:
        print("stitch: binding rows missed and not on the pending list: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
