import argparse
import cmath
import math
import os
import sys
from dataclasses import replace

from telstep import bitcells, corners as cornerfile, design as designfile, netlist, ngspice, spec as specfile
from telstep.equations import capacitor
from telstep.inductors import LIBRARY
from telstep.equations.compensation import minimax_ff, position as position_of, zero_crossing_ff

FREQ_HZ = 14e9
OFF_V = -0.9
TRIAL_FF = (2.5, 5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
# The 2 dB bit's arms are near 4.4 ohm once trimmed, so its bridge cmim can reach 1 pF on one drawing.
EXTRACTED_TRIAL_FF = TRIAL_FF + (640.0, 1280.0, 2560.0)
POSITIONS = ("bridge", "centre")
REFINE = (0.8, 0.9, 0.95, 1.05, 1.1, 1.25)
VECTORS = ("s_2_1",)


class CompensationError(ValueError):
    pass


def _switches(design):
    spec = specfile.load(design.spec)
    sw = spec.switch
    return (netlist.switch_cell("sw_series", design.series_width_um, sw.series_fingers, sw.gate_length_um,
                                design.spec).rstrip(),
            netlist.switch_cell("sw_shunt", design.shunt_width_um, sw.shunt_fingers, sw.gate_length_um,
                                design.spec, shunt=True).rstrip())


def circuit(design, name, parts=None, cell_text=None, switches=None, inductors=None):
    """A T bit between its switch cells: the reference path a node with a shunt at each end, the
    attenuating path the T, each entered and left through an on or off sw_series. The T is drawn
    from its parts, or taken as given (an extracted netlist of the cell); the switch cells are the
    schematic's, or the (sw_series, sw_shunt) netlists given. Given the bit's inductor pair as
    (reference, attenuating) subcircuits, each path takes its own in series, as in the core."""
    series, shunt = switches if switches is not None else _switches(design)
    if cell_text is None:
        cell = netlist.bit_cell(name, bitcells.ports(name), parts, design.path).rstrip()
    else:
        cell = cell_text.rstrip()
    lines = [series, shunt, cell]
    ref_in, ref_out, att_in = "ref", "ref", "ta"
    if inductors is not None:
        (ref_cell, ref_text), (att_cell, att_text) = inductors
        lines = [f".include {LIBRARY}", ref_text.rstrip(), att_text.rstrip()] + lines
        ref_in, ref_out, att_in = "ref_in", "ref_out", "att_in"
        lines += [f"XLREF {ref_in} {ref_out} 0 {ref_cell}", f"XLATT {att_in} ta 0 {att_cell}"]
    lines += ["Vp1 in 0 dc 0 ac 1 portnum 1 z0 50",
              "Vp2 out 0 dc 0 ac 1 portnum 2 z0 50",
              f"XSRA in {ref_in} gref vdd 0 sw_series",
              f"XSRB {ref_out} out gref vdd 0 sw_series",
              f"XHRA {ref_in} gnref vdd 0 sw_shunt",
              f"XHRB {ref_out} gnref vdd 0 sw_shunt",
              f"XSTA in {att_in} gatt vdd 0 sw_series",
              "XSTB tb out gatt vdd 0 sw_series",
              f"XHTA {att_in} gnatt vdd 0 sw_shunt",
              "XHTB tb gnatt vdd 0 sw_shunt",
              f"XBIT ta tb 0 {name}",
              "Vgref gref 0 dc 0", "Vgatt gatt 0 dc 0", "Vgnref gnref 0 dc 0", "Vgnatt gnatt 0 dc 0",
              "VDD vdd 0 {vdd}"]
    return "\n".join(lines) + "\n"


def _states(corner):
    on, off = corner["vdd"], OFF_V
    return (ngspice.State("reference", {"vgref": on, "vgatt": off, "vgnref": off, "vgnatt": on}),
            ngspice.State("attenuating", {"vgref": off, "vgatt": on, "vgnref": on, "vgnatt": off}))


def tee_parts(design, name, position, c_ff, corner):
    """The cell's resistors with a cmim of c_ff at `position`, or none for c_ff = 0."""
    base = [part for part in bitcells.parts(design, name) if part.kind != "cap_cmim"]
    if c_ff == 0:
        return tuple(base)
    side = capacitor.side_um(c_ff, corner)
    nodes = ("TA", "TB") if position == "bridge" else ("mid", "VSS")
    return tuple(base) + (bitcells.Part("C1", "cap_cmim", nodes, side, side,
                                        ff=capacitor.capacitance_ff(side, side, corner)),)


def _measure(circuits, root, workers):
    """Phase (degrees) and loss (dB) of attenuating over reference for each (key, circuit, corner)."""
    jobs = [ngspice.Job(name=job_name, corner=corner, circuit=text, states=_states(corner),
                        analysis=f"sp lin 1 {FREQ_HZ:g} {FREQ_HZ:g}", vectors=VECTORS, points=1)
            for _, job_name, text, corner in circuits]
    found = {}
    for (key, *_), result in zip(circuits, ngspice.run_jobs(jobs, root, workers)):
        ratio = result.data["attenuating"]["s_2_1"][0] / result.data["reference"]["s_2_1"][0]
        found[key] = (math.degrees(cmath.phase(ratio)), -20 * math.log10(abs(ratio)))
    return found


def phase_errors(design, name, trials, corner_names, root, workers=None):
    """Phase of S21 attenuating less reference at 14 GHz, degrees, for each (position, fF) trial
    and corner, together with the bit's attenuation in dB."""
    corners = cornerfile.load()
    circuits = []
    for index, (position, c_ff) in enumerate(trials):
        text = circuit(design, name, tee_parts(design, name, position, c_ff, corners["tt"]))
        circuits += [((position, c_ff, corner_name), f"{name}_trial{index}", text, corners[corner_name])
                     for corner_name in corner_names]
    return _measure(circuits, root, workers)


def solve(design, name, root="runs/compensation", workers=None):
    """Position from the sign of the uncompensated phase error at tt, then the cmim that brings it
    to zero by linear interpolation between the bracketing trials."""
    if bitcells.kind_of(name) != "tee":
        raise CompensationError(f"{name}: only a T-network bit takes a compensation cmim")
    bare = phase_errors(design, name, [("bridge", 0.0)], ["tt"], root, workers)[("bridge", 0.0, "tt")][0]

    position = position_of(bare)
    trials = [(position, c_ff) for c_ff in TRIAL_FF]
    errors = phase_errors(design, name, trials, ["tt"], root, workers)
    points = [(0.0, bare)] + [(c_ff, errors[(position, c_ff, "tt")][0]) for c_ff in TRIAL_FF]
    c_ff = zero_crossing_ff(points)
    if c_ff is None:
        raise CompensationError(f"{name}: no cmim up to {TRIAL_FF[-1]:g} fF at {position} brings the phase "
                                f"error of {bare:.3f} degrees to zero ({', '.join(f'{e:.3f}' for _, e in points)})")
    side = capacitor.smallest_side_um()
    smallest = capacitor.capacitance_ff(side, side, cornerfile.load()["tt"])
    return position, max(c_ff, smallest), bare


def check(design, name, root="runs/compensation", workers=None, cell_text=None):
    """Phase error and attenuation at every corner, of the sized cell or of the netlist given."""
    if cell_text is None:
        cell = design.cells[name]
        trial = (cell.comp_position, cell.comp_ff)
        found = phase_errors(design, name, [trial], list(cornerfile.NAMES), root, workers)
        return {corner: found[(*trial, corner)] for corner in cornerfile.NAMES}
    corners = cornerfile.load()
    text = circuit(design, name, cell_text=cell_text)
    return _measure([(corner, f"{name}_given", text, corners[corner]) for corner in cornerfile.NAMES], root, workers)


# ON THE EXTRACTED BIT

def with_cmim(cell_text, name, position, c_ff, corner):
    """The extracted T with its one cmim resized to c_ff and moved to `position`, or taken out at 0 fF."""
    lines = cell_text.splitlines()
    found = [index for index, line in enumerate(lines) if "cap_cmim" in line.split()[1:]]
    if len(found) != 1:
        raise CompensationError(f"{name}: the extracted cell holds {len(found)} cmims, not one")
    index = found[0]
    if c_ff == 0:
        del lines[index]
        return "\n".join(lines) + "\n"
    nodes = ("TA", "TB") if position == "bridge" else ("mid", "VSS")
    named = {word for line in lines for word in line.split()[1:4]}
    if nodes[0] not in named:
        raise CompensationError(f"{name}: the extracted cell has no node {nodes[0]} for a {position} cmim")
    side = capacitor.side_um(c_ff, corner)
    lines[index] = f"{lines[index].split()[0]} {nodes[0]} {nodes[1]} cap_cmim l={side:g}u w={side:g}u"
    return "\n".join(lines) + "\n"


def renamed(text, old, new):
    """An extracted netlist under another subcircuit name."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() in (".subckt", ".ends") and words[1] == old:
            lines[index] = " ".join([words[0], new] + words[2:])
    return "\n".join(lines) + "\n"


def extracted_phase_errors(design, name, cell_text, switches, trials, root, workers=None, inductors=None):
    """Phase (degrees) and loss (dB) of the extracted bit for each (position, fF) trial at every corner. The
    bit is one extracted netlist whose cmim each trial resizes, or for each trial its own drawn and
    extracted netlist, keyed (position, fF)."""
    corners = cornerfile.load()
    circuits = []
    for index, (position, c_ff) in enumerate(trials):
        if isinstance(cell_text, dict):
            if (position, c_ff) not in cell_text:
                raise CompensationError(f"{name}: no drawn cell for {c_ff:g} fF at {position}")
            cell = cell_text[(position, c_ff)]
        else:
            cell = with_cmim(cell_text, name, position, c_ff, corners["tt"])
        text = circuit(design, name, cell_text=cell, switches=switches, inductors=inductors)
        circuits += [((position, c_ff, corner), f"{name}_extracted{index}", text, corners[corner])
                     for corner in cornerfile.NAMES]
    return _measure(circuits, root, workers)


def solve_extracted(design, name, cell_text, switches, root="runs/compensation_extracted", workers=None,
                    trial_ff=EXTRACTED_TRIAL_FF, inductors=None):
    """The position and cmim, of at least the smallest that the kit draws, whose worst phase error over the
    three corners is least, on the extracted bit. Both positions are tried, since a bit whose bare error
    changes sign between the corners gives no position by its sign. Returns the position, the cmim, the
    bare errors by corner, the expected worst error with its corner, and the count of ngspice runs."""
    if bitcells.kind_of(name) != "tee":
        raise CompensationError(f"{name}: only a T-network bit takes a compensation cmim")
    trials = [("bridge", 0.0)] + [(position, c_ff) for position in POSITIONS for c_ff in trial_ff]
    found = extracted_phase_errors(design, name, cell_text, switches, trials, root, workers, inductors)
    runs = len(trials) * len(cornerfile.NAMES)
    bare = {corner: found[("bridge", 0.0, corner)][0] for corner in cornerfile.NAMES}
    side = capacitor.smallest_side_um()
    smallest = capacitor.capacitance_ff(side, side, cornerfile.load()["tt"])
    picks = []
    for position in POSITIONS:
        curves = {corner: [(0.0, bare[corner])] + [(c_ff, found[(position, c_ff, corner)][0]) for c_ff in trial_ff]
                  for corner in cornerfile.NAMES}
        c_ff, expected, corner = minimax_ff(curves, smallest)
        picks.append((abs(expected), position, c_ff, expected, corner, curves))
    _, position, c_ff, expected, corner, curves = min(picks, key=lambda pick: pick[:3])
    if c_ff >= trial_ff[-1]:
        raise CompensationError(f"{name}: the worst corner's phase error still falls at the largest trial, "
                                f"{trial_ff[-1]:g} fF at {position}")

    # the phase bends between trials an octave apart, so trials close around the pick settle it
    near = sorted({round(c_ff * factor, 4) for factor in REFINE if c_ff * factor >= smallest} - set(trial_ff))
    if near:
        found = extracted_phase_errors(design, name, cell_text, switches, [(position, c) for c in near], root,
                                       workers, inductors)
        runs += len(near) * len(cornerfile.NAMES)
        curves = {corner_name: sorted(points + [(c, found[(position, c, corner_name)][0]) for c in near])
                  for corner_name, points in curves.items()}
        c_ff, expected, corner = minimax_ff(curves, smallest)
    return position, c_ff, bare, (expected, corner), runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.optimise.compensation")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", default="runs/compensation")
    args = parser.parse_args(argv)
    try:
        design = designfile.load(args.design)
        tees = [name for name in bitcells.names(design) if bitcells.kind_of(name) == "tee"]
        print("| cell | cmim | netlist | " + " | ".join(f"{corner} (deg, dB)" for corner in cornerfile.NAMES) + " |")
        print("|---|---|---|" + "---|" * len(cornerfile.NAMES))
        for name in tees:
            cell = design.cells[name]
            path = os.path.join(args.extracted, f"{name}.spice")
            try:
                with open(path) as stream:
                    extracted = stream.read()
            except OSError as error:
                raise CompensationError(f"can't read the extracted netlist {path}: {error}") from error
            for label, text in (("schematic", None), ("extracted", extracted)):
                found = check(design, name, os.path.join(args.runs, label), cell_text=text)
                figures = " | ".join(f"{found[corner][0]:+.3f}, {found[corner][1]:.3f}" for corner in cornerfile.NAMES)
                print(f"| {name} | {cell.comp_ff:g} fF {cell.comp_position} | {label} | {figures} |")
    except (designfile.DesignError, CompensationError, bitcells.CellError, ngspice.RunError) as error:
        print(f"compensation: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
