import argparse
import json
import os
import re
import sys

from telstep import measure, ngspice
from telstep.devices import SWITCH_CELLS
from telstep.metrics import MeasureError

BENCH_CELLS = ("sw_series", "spdt", "dpdt")
_WELL = re.compile(r"^well_(\d+)_(\d+)_(\d+)_(\d+)_dw$")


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


def _well_point(name):
    """Magic names an unlabelled well after one of its corners: well_X_XX_Y_YY_dw, in um."""
    match = _WELL.match(name)
    if not match:
        return None
    return float(f"{match[1]}.{match[2]}"), float(f"{match[3]}.{match[4]}")


def add_isolboxes(netlist_text, records):
    """Magic's netlist of a cell plus one kit isolbox for each drawn isolbox, before .ends."""
    lines = netlist_text.splitlines()
    nets = _nets(lines)
    wells = {name: _well_point(name) for name in nets if _well_point(name)}
    added, nodesets = [], []
    for record in records:
        body = record["body"] if record["body"] in nets else None
        if body is None:
            raise JunctionError(f"{record['name']}: no net {record['body']} in the extracted netlist")
        if record["ring"] in nets:
            ring = record["ring"]
        else:
            x0, y0, x1, y1 = record["box"]
            inside = [name for name, (x, y) in wells.items() if x0 - 0.1 <= x <= x1 + 0.1 and y0 - 0.1 <= y <= y1 + 0.1]
            if len(inside) != 1:
                raise JunctionError(f"{record['name']}: {len(inside)} extracted wells inside {record['box']}, expected 1")
            ring = inside[0]
        added.append(f"X{record['name']} {body} {ring} {record['substrate']} isolbox "
                     f"l={record['l_um']:g}u w={record['w_um']:g}u")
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
            with open(os.path.join(gds, f"{cell}.isolbox.json")) as stream:
                records = json.load(stream)
        except (OSError, json.JSONDecodeError) as error:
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.junctions")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/junctions")
    parser.add_argument("--runs", default="runs/junctions")
    parser.add_argument("--limits", default="signoff/dsa.limits.toml")
    args = parser.parse_args(argv)
    try:
        build(args.extracted, args.gds, args.out)
        rows = []
        for name, corner in ngspice.corners(args.limits).items():
            bare = bench(args.extracted, corner, os.path.join(args.runs, name, "bare"))
            joined = bench(args.out, corner, os.path.join(args.runs, name, "junctions"))
            rows.append((name, bare, joined))
    except (JunctionError, ngspice.RunError, MeasureError, OSError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1
    print("| corner | figure | Magic's netlist | with isolbox junctions |")
    print("|---|---|---|---|")
    for name, bare, joined in rows:
        for figure in joined:
            print(f"| {name} | {figure} | {bare[figure]:.4g} | {joined[figure]:.4g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
