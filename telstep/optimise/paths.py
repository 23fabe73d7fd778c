import argparse
import math
import os
import sys
from dataclasses import dataclass

from telstep import corners as cornerfile, ngspice, nport
from telstep.devices import RF_PORTS
from telstep.equations import measured
from telstep.optimise import cell_data

TARGET_OHM = 1.5            # a composite's path over the lone series switch
LONE = ("sw_series", "on", "A", "Z")
# on path of each state: (state, from port, to port)
PATHS = {
    "spdt": (("p0", "C", "P0"), ("p1", "C", "P1")),
    "dpdt": (("ac", "A", "C"), ("ad", "A", "D"), ("bc", "B", "C"), ("bd", "B", "D")),
}


@dataclass(frozen=True)
class Row:
    cell: str
    state: str
    source: str
    sink: str
    corner: str
    junctions: bool
    ron_ohm: float
    lone_ohm: float

    @property
    def over_ohm(self):
        return self.ron_ohm - self.lone_ohm

    @property
    def passed(self):
        return bool(self.over_ohm <= TARGET_OHM + 1e-9)


def path_ohm(data, cell, state, source, sink, corner, junctions, path=measured.DATA):
    """Re(-1/Y) from one port to another of a switch cell's block, Y = G + j omega C at the blocks' frequency."""
    g, c = measured.block(data, cell, state, corner, junctions, path)
    ports = RF_PORTS[cell]
    if g.shape != (len(ports), len(ports)):
        raise measured.CellDataError(f"{path}: block.{cell}.{state} is {g.shape[0]} by {g.shape[1]}, "
                                     f"not one row and column for each of {', '.join(ports)}")
    y = g + 1j * 2 * math.pi * cell_data.FREQ_HZ * c
    transfer = y[ports.index(sink), ports.index(source)]
    if transfer == 0:
        raise measured.CellDataError(f"{path}: block.{cell}.{state} has no transfer from {source} to {sink}")
    ohm = float((-1 / transfer).real)
    if not math.isfinite(ohm) or ohm <= 0:
        raise measured.CellDataError(f"{path}: block.{cell}.{state} gives {ohm:g} ohm from {source} to {sink}")
    return ohm


def rows(data, path=measured.DATA, corners=cornerfile.NAMES):
    found = []
    for corner in corners:
        for junctions in (False, True):
            lone = path_ohm(data, *LONE, corner, junctions, path)
            found.append(Row(LONE[0], LONE[1], LONE[2], LONE[3], corner, junctions, lone, lone))
            for cell, paths in PATHS.items():
                for state, source, sink in paths:
                    found.append(Row(cell, state, source, sink, corner, junctions,
                                     path_ohm(data, cell, state, source, sink, corner, junctions, path), lone))
    return found


def worst(found):
    """The composite path furthest over the lone switch."""
    composite = [row for row in found if row.cell != LONE[0]]
    if not composite:
        raise measured.CellDataError("no composite path to judge")
    return max(composite, key=lambda row: row.over_ohm)


def report(found):
    lines = ["| cell | path | corner | junctions | Ron (ohm) | lone sw_series (ohm) | over (ohm) | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for row in found:
        verdict = "lone switch" if row.cell == LONE[0] else ("pass" if row.passed else "over")
        junctions = "with" if row.junctions else "without"
        lines.append(f"| {row.cell} | {row.source} to {row.sink} | {row.corner} | {junctions} | {row.ron_ohm:.2f} | "
                     f"{row.lone_ohm:.2f} | {row.over_ohm:+.2f} | {verdict} |")
    return "\n".join(lines)


def fresh(extracted, gds, root, workers):
    """The blocks of the switch cells from their extractions now, as make cell-data measures them."""
    return {"block": cell_data.blocks(extracted, gds, root, workers=workers)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.optimise.paths")
    parser.add_argument("--data", default=measured.DATA, help="cell data with the switch cells' blocks")
    parser.add_argument("--extracted", help="measure the switch cells extracted here instead of reading --data")
    parser.add_argument("--gds", default="build/gds", help="the drawn cells' isolbox records, with --extracted")
    parser.add_argument("--root", default="runs/paths")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    try:
        if args.extracted:
            source = f"sp of {args.extracted} at {cell_data.FREQ_HZ / 1e9:g} GHz"
            data = fresh(args.extracted, args.gds, args.root, args.workers)
        else:
            source = os.path.relpath(args.data)
            data = measured.load(args.data)
        found = rows(data, source)
        last = worst(found)
    except (measured.CellDataError, nport.NportError, ngspice.RunError, cornerfile.CornerError, OSError) as error:
        print(f"paths: {error}", file=sys.stderr)
        return 2
    print(report(found))
    composite = [row for row in found if row.cell != LONE[0]]
    over = [row for row in composite if not row.passed]
    print(f"paths from {source}: worst {last.cell} {last.source} to {last.sink} at {last.corner} "
          f"{'with' if last.junctions else 'without'} junctions, {last.over_ohm:+.2f} ohm over the lone switch "
          f"against {TARGET_OHM:g}; {len(over)} of {len(composite)} paths over")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
