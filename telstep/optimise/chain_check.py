import argparse
import copy
import sys

from telstep import corners as cornerfile, design as designfile, ngspice, nport, spec as specfile
from telstep.equations import measured, nodal
from telstep.optimise import cell_data, loaded


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.optimise.chain_check")
    parser.add_argument("runs", help="the core's own sp64 runs, RUNS/CORNER/coupled and RUNS/CORNER/plain")
    parser.add_argument("spec", nargs="?", default="spec/ku_dsa.toml")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--extracted", default="build/extracted", help="the T cells as drawn for the design")
    parser.add_argument("--root", default="runs/chain_check")
    args = parser.parse_args(argv)
    try:
        spec = specfile.load(args.spec)
        design = designfile.load(args.design)

        # each T as drawn for this design, as the equation stage measures it after its cmim refit
        data = copy.deepcopy(measured.load())
        data["correction"].update(cell_data.corrections(design, args.extracted, args.root))
        models = [loaded.Model(spec, data, junctions=True), loaded.Model(spec, data, junctions=False)]
        corners = cornerfile.load()
        rows = loaded.compare(design, models, {name: corners[name] for name in cornerfile.NAMES}, args.runs)
    except (specfile.SpecError, designfile.DesignError, measured.CellDataError, nodal.NodalError,
            loaded.LoadedError, cornerfile.CornerError, nport.NportError, ngspice.RunError) as error:
        print(f"chain check: {error}", file=sys.stderr)
        return 1
    print("| netlist | corner | figure at 14 GHz | model | ngspice | difference | limit | |")
    print("|---|---|---|---|---|---|---|---|")
    missed = 0
    for label, corner, figure, modelled, simulated, limit in rows:
        passed = abs(modelled - simulated) <= limit
        missed += not passed
        print(f"| {label} | {corner} | {figure} | {modelled:.3f} | {simulated:.3f} | {modelled - simulated:+.3f} | "
              f"{limit:g} | {'pass' if passed else 'FAIL'} |")
    print(f"chain model against the core's own run: {len(rows) - missed} of {len(rows)} within their limits")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
