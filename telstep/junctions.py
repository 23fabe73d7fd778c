import argparse
import math
import os
import re
import sys
import tomllib

from telstep import isolbox, measure, ngspice
from telstep.devices import SWITCH_CELLS
from telstep.metrics import MeasureError

BENCH = "switch"
BENCH_CELLS = ("sw_series", "spdt", "dpdt")
ROW_KEYS = {"name", "figure", "min", "max", "unit", "cell", "stretch", "about", "corners", "reason"}
_WELL = re.compile(r"^well_(\d+(?:_\d+){1,3})_dw$")


class JunctionError(RuntimeError):
    pass


def _nets(lines):
    nets = set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        letter = words[0][0].upper()
        if letter == "X":
            nets.update(w for w in words[1:] if "=" not in w)
        elif letter in "RC" and len(words) >= 3:
            nets.update(words[1:3])
    return nets


def _well_points(name):
    """Every corner, in um, that a well name of Magic's can stand for: well_X_XX_Y_YY_dw, where a
    whole-number coordinate drops its fraction, so well_1_6_18_dw may be (1.6, 18) or (1, 6.18)."""
    match = _WELL.match(name)
    if not match:
        return []
    parts = match[1].split("_")
    found = []
    # two coordinates, each one number or a whole and a fraction
    for split in range(1, len(parts)):
        x, y = parts[:split], parts[split:]
        if len(x) <= 2 and len(y) <= 2:
            found.append((float(".".join(x)), float(".".join(y))))
    return found


def add_isolboxes(netlist_text, records):
    """Magic's netlist of a cell plus one kit isolbox for each drawn isolbox, before .ends."""
    for record in records:
        try:
            isolbox.check(record, "isolbox records")
        except isolbox.RecordError as error:
            raise JunctionError(str(error)) from error
    lines = netlist_text.splitlines()
    nets = _nets(lines)
    wells = {name: _well_points(name) for name in nets if _well_points(name)}
    added, nodesets = [], []
    for record in records:
        body = record["body"] if record["body"] in nets else None
        if body is None:
            raise JunctionError(f"{record['name']}: no net {record['body']} in the extracted netlist")
        if record["ring"] in nets:
            ring = record["ring"]
        else:
            x0, y0, x1, y1 = record["box"]
            inside = [name for name, points in wells.items()
                      if any(x0 - 0.1 <= x <= x1 + 0.1 and y0 - 0.1 <= y <= y1 + 0.1 for x, y in points)]
            if len(inside) != 1:
                raise JunctionError(f"{record['name']}: {len(inside)} extracted wells inside {record['box']}, expected 1")
            ring = inside[0]
        block = record.get("pwell_block_um", 0.0)
        added.append(f"X{record['name']} {body} {ring} {record['substrate']} isolbox "
                     f"l={record['l_um']:g}u w={record['w_um']:g}u" + (f" xd={block:g}u" if block else ""))
        nodesets.append(f".nodeset v({ring})={{vdd}} v({body})=0")
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise JunctionError(f"expected one .ends, found {len(ends)}")
    rings = [line.split()[2] for line in added]
    if len(set(rings)) != len(rings):
        raise JunctionError("two isolboxes map to one ring net")

    # From an all-zero start, Newton fails with the junctions in and ngspice falls back on gmin
    # stepping at every analysis, whose trial values would reach the SOA count. A nodeset at the
    # rails puts the first iteration next to the solution and changes nothing else.
    return "\n".join(lines[:ends[0]] + added + nodesets + lines[ends[0]:]) + "\n", added


def build(extracted, gds, out):
    os.makedirs(out, exist_ok=True)
    for cell in SWITCH_CELLS:
        try:
            with open(os.path.join(extracted, f"{cell}.spice")) as stream:
                text = stream.read()
            records = isolbox.read(os.path.join(gds, f"{cell}.isolbox.json"))
        except (OSError, isolbox.RecordError) as error:
            raise JunctionError(f"{cell}: {error}") from error
        joined, added = add_isolboxes(text, records)
        with open(os.path.join(out, f"{cell}.spice"), "w") as stream:
            stream.write(joined)
        print(f"{cell}: {len(added)} isolbox junctions added")


def bench(netlists, corner, folder, deck="benches/switch.sp"):
    cells = []
    for cell in BENCH_CELLS:
        with open(os.path.join(netlists, f"{cell}.spice")) as stream:
            cells.append(stream.read())
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as stream:
        stream.write("\n".join(cells))
    text = ngspice.header(corner) + ".include cells.spice\n" + ngspice.bench_body(deck)
    return measure.figures("switch", folder, ngspice.run(folder, text))


def _toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise JunctionError(f"can't read {path}: {error}") from error


def configuration(path, bench=BENCH, sampled=False):
    """Corners and one bench's rows of a signoff configuration and the files it includes; with sampled, its
    rows over mismatch samples instead, with the count of samples that they all take."""
    files = [_toml(path)]
    include = files[0].get("include", [])
    for name in [include] if isinstance(include, str) else include:
        files.append(_toml(name))
    listed = [corner for data in files for corner in data.get("corner", [])]
    if not all(isinstance(corner, dict) and isinstance(corner.get("name"), str) for corner in listed):
        raise JunctionError(f"{path}: a corner without a name")
    corners = {corner["name"]: corner for corner in listed}
    if not corners:
        raise JunctionError(f"{path}: no corners")
    rows = [row for data in files for row in data.get("spec", [])
            if isinstance(row, dict) and str(row.get("figure", "")).startswith(bench + ".")]
    if not rows:
        raise JunctionError(f"{path}: no row on the {bench} bench")
    if sampled:
        plain = [row.get("name") for row in rows if "samples" not in row]
        if plain:
            raise JunctionError(f"{path}: rows {', '.join(map(str, plain))} of {bench} take no samples")
        counts = {row["samples"] for row in rows}
        if len(counts) != 1 or not all(isinstance(n, int) and not isinstance(n, bool) and n > 0 for n in counts):
            raise JunctionError(f"{path}: the sampled rows of {bench} ask for {sorted(map(str, counts))} samples")
        rows = [{key: value for key, value in row.items() if key != "samples"} for row in rows]

    # a row that this run can't judge as signoff would (mismatch samples, sweeps) stops it
    for row in rows:
        unknown = set(row) - ROW_KEYS
        if unknown:
            raise JunctionError(f"{path}: row {row.get('name')}: {', '.join(sorted(unknown))} not judged here")
        bounds = [row[key] for key in ("min", "max") if key in row]
        if not bounds or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in bounds):
            raise JunctionError(f"{path}: row {row.get('name')}: no numeric min or max")
        if not set(row.get("corners", corners)) <= set(corners):
            raise JunctionError(f"{path}: row {row.get('name')}: unknown corner in {row['corners']}")
    if sampled:
        return corners, rows, counts.pop()
    return corners, rows


def judge(rows, results):
    """Lines for every row at every corner of the joined run, and whether a binding row missed."""
    lines, missed = judged(rows, results)
    return lines, bool(missed)


def judged(rows, results):
    """Lines for every row at every corner, and each binding row that missed, as (name, corner)."""
    lines, missed = [], []
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        for corner, figures in results.items():
            if corner not in row.get("corners", results):
                continue
            if figure not in figures:
                raise JunctionError(f"row {row['name']}: the run at {corner} gave no {figure}")
            value = figures[figure]
            bound = " and ".join(f"at {word} {row[key]:g}" for key, word in (("min", "least"), ("max", "most"))
                                 if key in row)
            ok = (math.isfinite(value) and value >= row.get("min", -math.inf) and value <= row.get("max", math.inf))
            kind = "stretch" if row.get("stretch") else "binding"
            verdict = "pass" if ok else ("missed" if kind == "stretch" else "FAIL")
            lines.append(f"{verdict:6} {kind} {row['name']} at {corner}: {figure} = {value:.4g} ({bound})")
            if not ok and kind == "binding":
                missed.append((row["name"], corner))
    return lines, missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.junctions")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/junctions")
    parser.add_argument("--runs", default="runs/junctions")
    parser.add_argument("--config", default="signoff/dsa.toml")
    args = parser.parse_args(argv)
    try:
        corners, rows = configuration(args.config)
        build(args.extracted, args.gds, args.out)
        bare, joined = {}, {}
        for name, corner in corners.items():
            bare[name] = bench(args.extracted, corner, os.path.join(args.runs, name, "bare"))
            joined[name] = bench(args.out, corner, os.path.join(args.runs, name, "junctions"))
        lines, missed = judge(rows, joined)
    except (JunctionError, ngspice.RunError, MeasureError, OSError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1

    print("| corner | figure | Magic's netlist | with isolbox junctions |")
    print("|---|---|---|---|")
    for name in corners:
        for figure in joined[name]:
            print(f"| {name} | {figure} | {bare[name][figure]:.4g} | {joined[name][figure]:.4g} |")
    print(f"\nrows of {args.config} on the joined netlists:")
    print("\n".join(lines))
    if missed:
        print("junctions: a binding row missed with the isolbox junctions", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
