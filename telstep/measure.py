import argparse
import math
import os
import sys

import numpy as np

from telstep import ngspice, sp64
from telstep.devices import INDUCTOR_CELLS
from telstep.metrics import STATES, MeasureError, chain_figures, loss_db, soa_violations, y_from_s

# wrdata columns of benches/switch.sp, in order
SWITCH_NODES = ("c", "p0", "p1", "a", "cc", "d", "on_a", "on_z", "off_a", "off_z")
SWITCH_LEVELS = ("mid", "deep")     # off gates at -0.9 V and at -vdd
BAND_POINTS = 17
BAND_HZ = np.linspace(12e9, 16e9, BAND_POINTS)
CENTRE_HZ = 14e9
GRID_RTOL = 1e-8                    # wrdata prints nine significant digits


def read_wrdata(path, names):
    """Complex node voltages written by ngspice's wrdata: frequency, real, imaginary per vector."""
    try:
        return ngspice.read_table(path, names, BAND_POINTS)
    except ngspice.RunError as error:
        raise MeasureError(str(error)) from error


def read_switch_run(folder):
    """The band grid and the node voltages of every level and drive of one switch bench run."""
    grids, raw = {}, {}
    for level in SWITCH_LEVELS:
        for drive in (1, 2):
            name = f"switch_{level}_{drive}.txt"
            grids[name], raw[level, drive] = read_wrdata(os.path.join(folder, name), SWITCH_NODES)

    first, freq = next(iter(grids.items()))
    for name, grid in grids.items():
        if not np.allclose(grid, freq, rtol=GRID_RTOL, atol=0):
            raise MeasureError(f"{name} and {first} are on different frequency grids")
    if not np.allclose(freq, BAND_HZ, rtol=GRID_RTOL, atol=0):
        raise MeasureError(f"{first}: {freq[0]:.6g} to {freq[-1]:.6g} Hz, expected {BAND_POINTS} points "
                           f"from {BAND_HZ[0]:.6g} to {BAND_HZ[-1]:.6g} Hz")
    return freq, raw


def switch_figures(folder):
    """Figures of the switch bench, each the worse of the two off-gate levels."""
    freq, raw = read_switch_run(folder)
    per_level = []
    for level in SWITCH_LEVELS:
        drive1, drive2 = raw[level, 1], raw[level, 2]

        # a driven port reads 1 + S(k,k), every other port S(j,k)
        spdt_rl = np.minimum(loss_db(drive1["c"] - 1), loss_db(drive2["p0"] - 1))
        dpdt_rl = np.minimum(loss_db(drive1["a"] - 1), loss_db(drive2["cc"] - 1))
        centre = int(np.argmin(np.abs(freq - CENTRE_HZ)))
        omega = 2 * math.pi * freq[centre]
        y_on = y_from_s(drive1["on_a"] - 1, drive1["on_z"], drive2["on_a"], drive2["on_z"] - 1)[centre]
        y_off = y_from_s(drive1["off_a"] - 1, drive1["off_z"], drive2["off_a"], drive2["off_z"] - 1)[centre]
        per_level.append({
            "spdt_il_db": loss_db(drive1["p0"]).max(),
            "spdt_iso_db": loss_db(drive1["p1"]).min(),
            "spdt_rl_db": spdt_rl.min(),
            "dpdt_il_db": loss_db(drive1["cc"]).max(),
            "dpdt_iso_db": loss_db(drive1["d"]).min(),
            "dpdt_rl_db": dpdt_rl.min(),
            "series_il_db": loss_db(drive1["on_z"]).max(),
            "series_ron_ohm": (-1 / y_on[1, 0]).real,
            "series_coff_ff": (-y_off[1, 0]).imag / omega * 1e15,
        })
    worse = {"spdt_il_db": max, "spdt_iso_db": min, "spdt_rl_db": min, "dpdt_il_db": max,
             "dpdt_iso_db": min, "dpdt_rl_db": min, "series_il_db": max, "series_ron_ohm": max,
             "series_coff_ff": max}
    figures = {name: pick(level[name] for level in per_level) for name, pick in worse.items()}
    figures["series_ron_coff_fs"] = figures["series_ron_ohm"] * figures["series_coff_ff"]
    return figures


# INDUCTOR BENCH
SWEEP_POINTS = 1000
SWEEP_HZ = (2e9, 2e12)


def inductor_node(cell):
    return f"{cell[len('ind_'):]}_a"


def self_resonance_hz(freq, z):
    """Where the cell first turns from inductive to capacitive, linear between the two points;
    0 where it never does within the sweep, which fails any row with a floor.

    The susceptance is interpolated, not the reactance, since the reactance passes a pole there."""
    susceptance = -(1 / np.asarray(z)).imag
    if susceptance[0] <= 0:
        raise MeasureError(f"the cell is already capacitive at {freq[0] / 1e9:g} GHz")
    crossing = np.flatnonzero((susceptance[:-1] > 0) & (susceptance[1:] <= 0))
    if len(crossing) == 0:
        return 0.0
    k = crossing[0]
    return freq[k] + (freq[k + 1] - freq[k]) * susceptance[k] / (susceptance[k] - susceptance[k + 1])


def inductor_figures(folder):
    """L and Q at 14 GHz and the self-resonance of every inductor cell, from Z into A with Z at VSS."""
    nodes = tuple(inductor_node(cell) for cell in INDUCTOR_CELLS)
    try:
        centre, at_centre = ngspice.read_table(os.path.join(folder, "inductor_14g.txt"), nodes, 1)
        freq, sweep = ngspice.read_table(os.path.join(folder, "inductor_sweep.txt"), nodes, SWEEP_POINTS)
    except ngspice.RunError as error:
        raise MeasureError(str(error)) from error
    if not np.isclose(centre[0], CENTRE_HZ, rtol=GRID_RTOL, atol=0):
        raise MeasureError(f"inductor_14g.txt is at {centre[0]:.6g} Hz, not {CENTRE_HZ:.6g} Hz")
    if not (np.isclose(freq[0], SWEEP_HZ[0], rtol=GRID_RTOL) and np.isclose(freq[-1], SWEEP_HZ[1], rtol=GRID_RTOL)):
        raise MeasureError(f"inductor_sweep.txt runs from {freq[0]:.6g} to {freq[-1]:.6g} Hz, expected "
                           f"{SWEEP_HZ[0]:.6g} to {SWEEP_HZ[1]:.6g} Hz")
    omega = 2 * math.pi * CENTRE_HZ
    found = {}
    for cell, node in zip(INDUCTOR_CELLS, nodes):
        z = at_centre[node][0]
        if not z.real > 0 or not z.imag > 0:
            raise MeasureError(f"{cell}: Z = {z:.4g} ohm at 14 GHz is not an inductor's")
        found[f"{cell}_l_ph"] = z.imag / omega * 1e12
        found[f"{cell}_q"] = z.imag / z.real
        found[f"{cell}_srf_ghz"] = self_resonance_hz(freq, sweep[node]) / 1e9
    return found


# SP64 BENCH
# S21 exactly zero means that no signal reached RFOUT. Such a state is read at 300 dB and its level's RMS
# phase error as 180 degrees, so the run still prints every figure and fails its rows instead of voiding.
# metrics still refuses an exact zero in S11 or S22, whose infinite return loss would pass.
NO_SIGNAL = 1e-15
NO_SIGNAL_PHASE_DEG = 180.0
WORSE = {"rms_amp_db": max, "rms_phase_deg": max, "il_ref_db": max, "rl_in_db": min, "rl_out_db": min,
         "nonmonotonic_steps": max, "min_step_db": min}


def read_sp64_run(folder, bench):
    """The band and S11, S21 and S22 of every code at both off-gate levels, as (code, frequency) arrays."""
    points = sp64.POINTS[bench]
    band = np.linspace(12e9, 16e9, points)
    found = {}
    for level in sp64.LEVELS:
        name = sp64.data_file(bench, level)
        try:
            freq, data = ngspice.read_table(os.path.join(folder, name), sp64.VECTORS, STATES * points)
        except ngspice.RunError as error:
            raise MeasureError(str(error)) from error
        for code, grid in enumerate(freq.reshape(STATES, points)):
            if not np.allclose(grid, band, rtol=GRID_RTOL, atol=0):
                raise MeasureError(f"{name}: code {code} runs from {grid[0]:.6g} to {grid[-1]:.6g} Hz, expected "
                                   f"{points} points from {band[0]:.6g} to {band[-1]:.6g} Hz")
        found[level] = {vector: values.reshape(STATES, points) for vector, values in data.items()}
    return band, found


def level_figures(freq, s11, s21, s22):
    silent = s21 == 0
    figures = chain_figures(freq, s11, np.where(silent, NO_SIGNAL, s21), s22)
    if silent.any():
        figures["rms_phase_deg"] = NO_SIGNAL_PHASE_DEG
    return figures


def sp64_figures(folder, bench="sp64"):
    """Chain figures of the sp64 or sp64_short bench, each the worse of the two off-gate levels, then each
    level's own under the level's name (rms_amp_db_mid, rms_amp_db_deep)."""
    freq, raw = read_sp64_run(folder, bench)
    per_level = [level_figures(freq, *(raw[level][vector] for vector in sp64.VECTORS)) for level in sp64.LEVELS]
    found = {name: pick(level[name] for level in per_level) for name, pick in WORSE.items()}
    for level, figures in zip(sp64.LEVELS, per_level):
        found.update({f"{name}_{level}": figures[name] for name in WORSE})
    found["bit0p5_db"] = half_db_step(freq, raw[sp64.LEVELS[0]]["s_2_1"])
    return found


def centre_column(freq):
    """Index of 14 GHz in a sweep; a sweep without it can't give a figure there."""
    column = np.flatnonzero(np.isclose(freq, CENTRE_HZ, rtol=GRID_RTOL, atol=0))
    if len(column) != 1:
        raise MeasureError("14 GHz is not a point of the sweep")
    return int(column[0])


def half_db_step(freq, s21):
    """Code 1 less code 0 at 14 GHz: the 0.5 dB bit's own step, whose spread tells Monte Carlo samples apart."""
    column = centre_column(freq)
    at = np.where(s21[:2, column] == 0, NO_SIGNAL, s21[:2, column])
    step = loss_db(at[1]) - loss_db(at[0])
    return float(step)


BENCHES = {"switch": switch_figures, "inductor": inductor_figures,
           "sp64": sp64_figures, "sp64_short": lambda folder: sp64_figures(folder, "sp64_short")}
# the inductor bench holds no device with a safe operating area, so its log has no SOA marker
WITHOUT_SOA = {"inductor"}


def figures(bench, folder, log):
    """Every figure of one run of a bench, with the SOA count from its ngspice log."""
    found = BENCHES[bench](folder)
    if bench in WITHOUT_SOA:
        return found
    if not os.path.isfile(log):
        raise MeasureError(f"missing ngspice log {log}")
    with open(log, errors="replace") as stream:
        found["soa_violations"] = soa_violations(stream.read())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--log", help="ngspice output (default DIR/run.log)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure: no run folder (--dir or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    log = args.log or os.path.join(args.dir, "run.log")
    try:
        printed = figures(args.bench, args.dir, log)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
