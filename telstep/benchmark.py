import argparse
import itertools
import os
import sys
import time

from telstep import corners, ngspice

CELLS = ("sw_series", "sw_shunt", "dpdt")
SERIES = ("gac", "gad", "gbc", "gbd")
SHUNTS = ("gsa", "gsb", "gsc", "gsd")
OFF_V = -0.9


def dpdt_circuit(cells="cells"):
    parts = []
    for cell in CELLS:
        with open(os.path.join(cells, f"{cell}.spice")) as stream:
            parts.append(stream.read().rstrip())
    parts += ["XD a b c d gac gad gbc gbd gsa gsb gsc gsd vdd 0 dpdt",
              "VPA a 0 dc 0 ac 1 portnum 1 z0 50",
              "VPB b 0 dc 0 ac 1 portnum 2 z0 50",
              "VPC c 0 dc 0 ac 1 portnum 3 z0 50",
              "VPD d 0 dc 0 ac 1 portnum 4 z0 50",
              "VDD vdd 0 {vdd}"]
    parts += [f"V{gate.upper()} {gate} 0 {OFF_V}" for gate in SERIES + SHUNTS]
    return "\n".join(parts) + "\n"


def dpdt_states(vdd):
    """One series switch on and every pattern of the four shunts: 4 x 16 states."""
    states = []
    for on, shunts in itertools.product(SERIES, itertools.product((0, 1), repeat=4)):
        sources = {f"v{gate}": (vdd if gate == on else OFF_V) for gate in SERIES}
        sources.update({f"v{gate}": (vdd if level else OFF_V) for gate, level in zip(SHUNTS, shunts)})
        states.append(ngspice.State(f"{on}_{''.join(map(str, shunts))}", sources))
    return states


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.benchmark",
                                     description="64 states of dpdt in one ngspice process against 64 processes")
    parser.add_argument("--root", default="runs/benchmark")
    parser.add_argument("--cells", default="cells")
    args = parser.parse_args(argv)

    corner = corners.load()["tt"]
    states = dpdt_states(corner["vdd"])
    vectors = tuple(f"s_{j}_{k}" for j in range(1, 5) for k in range(1, 5))
    common = dict(corner=corner, circuit=dpdt_circuit(args.cells), analysis="sp lin 17 12g 16g",
                  vectors=vectors, points=17)

    # both runs in series on one core, so the ratio compares start-up and model loading only
    start = time.perf_counter()
    one = ngspice.run_job(ngspice.Job(name="one_process", states=tuple(states), **common), args.root)
    single = time.perf_counter() - start
    start = time.perf_counter()
    many = [ngspice.run_job(ngspice.Job(name=f"state_{state.name}", states=(state,), **common), args.root)
            for state in states]
    separate = time.perf_counter() - start

    # the two ways must give the same S-parameters
    for result in many:
        name = result.job.removeprefix("state_")
        for vector in vectors:
            if abs(result.data[name][vector] - one.data[name][vector]).max() > 1e-9:
                print(f"benchmark: state {name} differs in {vector} between the runs", file=sys.stderr)
                return 1

    print(f"states            {len(states)}")
    print(f"one process       {single:.2f} s")
    print(f"{len(states)} processes      {separate:.2f} s")
    print(f"ratio             {separate / single:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
