import argparse
import math
import os
import sys
from dataclasses import dataclass, replace

from telstep import cli, core, corners as cornerfile, design as designfile, inductors, metrics, spec as specfile, \
    spirals
from telstep.equations import inductor, measured, nodal
from telstep.optimise import loaded

WIDTHS_UM = (3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
VALUES_PH = (145.0, 150.0, 160.0, 180.0, 200.0, 220.0, 250.0, 300.0)
BELOW_PH = (100.0, 110.0, 120.0, 130.0, 140.0)     # listed only where a row of five fits
ROW = 5                     # spirals in each row of the floor plan
SPLIT = (3, 2)              # a row drawn as two no-fill regions
NOFILL_MAX_UM = 400.0       # GFil.i: the kit's DRC fails a merged GatPoly:nofill region whose box reaches this
PADS_DB = (0.0, 0.25, 0.5)
PAD_ROUNDS = 3
OBJECTIVE_CORNER = "ss_hot"
MODELS = (True, False)      # with the isolbox junctions, the leads' inductance and the spirals' coupling, and without
LABELS = {True: "junctions", False: "stitched"}
COUPLING_VALUES_PH = (100.0, 105.0, 110.0, 115.0, 120.0, 130.0, 145.0)
NOFILL_ROOM_UM = 3.38       # what the row of 145 pH spirals at the closest pitch kept to GFil.i
COUPLING_ROUNDS = 3


class SpiralChoiceError(ValueError):
    pass


@dataclass(frozen=True)
class Candidate:
    width_um: float
    value_ph: float
    geometry: object
    keepout_um: float
    span_um: float          # a row of five at the closest pitch
    split_um: float         # the same five as two no-fill regions whose keep-outs just touch
    core_um: tuple = ()     # width and height of the core's box, once placed
    refused: str = ""       # why the floor plan or the lead generator can't draw it


@dataclass(frozen=True)
class Entry:
    """One choice to rank: a lower score is better, and only eligible entries are ranked."""
    name: str
    score: tuple
    eligible: bool
    item: object = None


# FIT IN THE FLOOR PLAN

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise SpiralChoiceError(f"{name} must be a finite number of zero or more, got {value!r}")
    return float(value)


def misfits(span_um, core_um, area_um2, nofill_um=NOFILL_MAX_UM):
    """What keeps a candidate out of the floor plan; an empty list where it fits."""
    span = _number("the row's span", span_um)
    if not isinstance(core_um, (tuple, list)) or len(core_um) != 2:
        raise SpiralChoiceError(f"the core's box must be a width and a height, got {core_um!r}")
    width, height = (_number("the core's box", value) for value in core_um)
    limit = _number("the area limit", area_um2)
    found = []
    if not span < nofill_um:
        found.append(f"row {span:.2f} um reaches GFil.i's {nofill_um:g} um")
    if width * height > limit:
        found.append(f"core {width * height:,.0f} um2 over {limit:,.0f} um2")
    return found


def row_span_um(geometry, count=ROW):
    """Length of `count` keep-outs in a row at the closest pitch, where neighbours overlap."""
    return (count - 1) * spirals.closest_pitch_um(geometry) + inductor.keepout_um(geometry)


def split_span_um(geometry, groups=SPLIT):
    """The row as separate no-fill regions, each group at the closest pitch and the groups' keep-outs just
    touching. Any real gap only adds to it, so a split that misses here misses everywhere."""
    return sum(row_span_um(geometry, count) for count in groups)


def core_box_um(band, centres, keepout_um):
    """The core's box from its band, (left, right, foot, top) with the band's clearance to the keep-outs, and
    the x of every keep-out's centre. The rows face away from the band, one keep-out above and one below."""
    left, right, foot, top = band
    half = keepout_um / 2
    width = max(right, max(centres) + half) - min(left, min(centres) - half)
    return width, top - foot + 2 * keepout_um


def _smallest(width_um):
    """The inductor2 geometry at a step of the PCell's grid, and the step of its smallest d."""
    device = "inductor2"

    def geometry(step):
        return inductor.Geometry(device, width_um, inductor.S_MIN_UM, round(step * inductor.D_GRID_UM, 4),
                                 inductor.DEVICES[device])

    return geometry, math.ceil(inductor.d_min_um(device, width_um, inductor.S_MIN_UM) / inductor.D_GRID_UM - 1e-6)


def largest_fitting_ph(width_um, nofill_um=NOFILL_MAX_UM):
    """The largest whole pH whose inductor2 row of five stays under the no-fill limit at this width, or None."""
    geometry, smallest = _smallest(width_um)
    if not row_span_um(geometry(smallest)) < nofill_um:
        return None

    # bisection on the PCell's grid
    low, high = smallest, smallest + 1
    while row_span_um(geometry(high)) < nofill_um:
        high *= 2
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if row_span_um(geometry(middle)) < nofill_um else (low, middle)
    value = math.floor(inductor.inductance_ph(geometry(low)))
    return float(value) if value >= inductor.inductance_ph(geometry(smallest)) else None


def candidate(width_um, value_ph):
    geometry = inductor.pick(value_ph, width_um)
    return Candidate(width_um, value_ph, geometry, inductor.keepout_um(geometry), row_span_um(geometry),
                     split_span_um(geometry))


def candidates(widths=WIDTHS_UM, values=VALUES_PH, below=BELOW_PH):
    """Every width at every value, and below the values those that a row of five can take, with the
    largest such whole pH."""
    found = []
    for width in widths:
        try:
            listed = [candidate(width, value) for value in values]
            geometry, smallest = _smallest(width)
            floor = inductor.inductance_ph(geometry(smallest))
            extra = [candidate(width, value) for value in below if floor <= value < min(values)]
            largest = largest_fitting_ph(width)
            if largest is not None:
                extra.append(candidate(width, largest))
        except inductor.InductorError as error:
            raise SpiralChoiceError(f"trace width {width!r} um: {error}") from error
        extra = [each for each in extra if each.span_um < NOFILL_MAX_UM]
        merged = {each.value_ph: each for each in extra + listed}
        found += [merged[value] for value in sorted(merged)]
    return found


# SPEC AND DESIGN VARIANTS

def with_spiral(spec, width_um, value_ph):
    """The spec with one width and one inductance at all ten places, its rows at the closest pitch."""
    bits = {weight: specfile.Pair(value_ph, value_ph) for weight in spec.inductor.bits}
    return replace(spec, inductor=replace(spec.inductor, width_um=width_um, spacing_um=spirals.SPIRAL_SPACE_UM,
                                          rfin_ph=value_ph, rfout_ph=value_ph, bits=bits))


def widest_spacing_um(geometry, nofill_um=NOFILL_MAX_UM, room_um=NOFILL_ROOM_UM):
    """The largest spacing on the PCell's grid whose row of five keep-outs stays room_um inside GFil.i."""
    pitch = (nofill_um - room_um - inductor.keepout_um(geometry)) / (ROW - 1)
    closest = spirals.closest_pitch_um(geometry)
    if pitch < closest:
        raise SpiralChoiceError(f"{inductor.inductance_ph(geometry):.1f} pH spans {row_span_um(geometry):.2f} um at the "
                                f"closest pitch, past {nofill_um - room_um:g} um")
    steps = math.floor((pitch - closest) / specfile.INDUCTOR_WIDTH_GRID_UM + 1e-9)
    return round(spirals.SPIRAL_SPACE_UM + steps * specfile.INDUCTOR_WIDTH_GRID_UM, 4)


def with_coupling(spec, value_ph, spacing_um):
    """The spec with one inductance at all ten places at this spacing, its width kept."""
    spiral = with_spiral(spec, spec.inductor.width_um, value_ph)
    return replace(spiral, inductor=replace(spiral.inductor, spacing_um=spacing_um))


def with_pads(design, in_db, out_db):
    """The sized design with end pads of these targets; 0 leaves a pad out, as the spec's [pad] does."""
    pads = {}
    for name, target in zip(designfile.PAD_NAMES, (in_db, out_db)):
        target = _number(f"{name}'s target", target)
        if target > specfile.PAD_MAX_DB:
            raise SpiralChoiceError(f"{name}: {target:g} dB is over an end pad's {specfile.PAD_MAX_DB:g} dB")
        if target > 0:
            scale = design.pads[name].scale if name in design.pads else 1.0
            pads[name] = designfile.Pad(name, target, scale)
    return replace(design, pads=pads)


# FLOOR PLAN OF EACH CANDIDATE

def row_centres(pad_middles, pitch_um):
    """x of each keep-out's centre by the floor plan's rule: one pitch for both rows, the rows shifted so that
    the longest jog from a spiral to the middle of its two pads is least. pad_middles holds one list per row."""
    offsets = [middle - k * pitch_um for row in pad_middles for k, middle in enumerate(row)]
    if not offsets:
        raise SpiralChoiceError("no pads to place the rows against")
    origin = (max(offsets) + min(offsets)) / 2
    return [origin + k * pitch_um for k in range(max(len(row) for row in pad_middles))]


class Plans:
    """The band and the inductors' pads as the floor plan draws them for the sized design today. Neither
    depends on the spirals, so each candidate's rows are placed against them by the floor plan's rule."""

    def __init__(self, spec, design):
        from telstep.layout import dsa_core, kit

        self.design = design
        self.layout = kit.new_layout()        # the leaves' cells live only as long as their layout
        self.leaves = dsa_core.draw_leaves(self.layout, spec, design)
        plan = dsa_core.floor_plan(spec, design, self.leaves)
        boxes = [placed.bbox() for placed in plan.placed.values()]
        self.band = (min(box.left for box in boxes), max(box.right for box in boxes), *plan.band)
        cells = {instance.name: instance.cell for instance in core.instances(design)}
        rows = {}
        for name, (x, row) in plan.spirals.items():
            leads = plan.leads[cells[name]]
            rows.setdefault(row, []).append(x + (leads.a.pad_x + leads.z.pad_x) / 2)
        self.pad_middles = list(rows.values())

    def place(self, spec, each):
        """The candidate with its core box, and the floor plan's or the lead generator's refusal, if any."""
        from telstep.layout import dsa_core, kit
        from telstep.layout.inductor import draw_inductor

        centres = row_centres(self.pad_middles, spirals.closest_pitch_um(each.geometry))
        each = replace(each, core_um=core_box_um(self.band, centres, each.keepout_um))
        variant = with_spiral(spec, each.width_um, each.value_ph)
        geometry = each.geometry
        try:
            plan = dsa_core.floor_plan(variant, self.design, self.leaves)
            layout = kit.new_layout()
            for cell, leads in plan.leads.items():
                draw_inductor(layout, cell, geometry.device, geometry.w_um, geometry.s_um, geometry.d_um,
                              geometry.turns, plan=leads)
        except (RuntimeError, ValueError) as error:
            return replace(each, refused=str(error))
        return each

    def split_core_um(self, each):
        left, right, foot, top = self.band
        return max(each.split_um, right - left), top - foot + 2 * each.keepout_um


# GREENHOUSE'S SUM OF EACH CANDIDATE

def cell_name(each):
    return f"ind_w{each.width_um:g}_{each.value_ph:g}ph".replace(".", "p")


def greenhouse(each, folder):
    """The candidate's cell drawn by the kit PCell and its drawn path summed: (model, sum, error, passed, note)."""
    from telstep.layout import kit
    from telstep.layout.inductor import draw_inductor

    name = cell_name(each)
    path = os.path.join(folder, f"{name}.gds")
    geometry = each.geometry
    try:
        layout = kit.new_layout()
        draw_inductor(layout, name, geometry.device, geometry.w_um, geometry.s_um, geometry.d_um, geometry.turns)
        layout.write(path)
    except (ValueError, RuntimeError) as error:
        return None, None, None, False, f"PCell refused: {error}"
    try:
        _, model, found, error, passed = inductors.greenhouse_row(name, geometry, path)
    except inductors.PlanError as error:
        return None, None, None, False, f"no sum: {error}"
    return model, found, error, passed, "" if passed else "misses"


# CHAIN FIGURES

def figures(spec, design, data, corners):
    """metrics.chain_figures of all 64 codes on both chain models at every corner, keyed (junctions, corner)."""
    found = {}
    for junctions in MODELS:
        chain_model = loaded.Model(spec, data, junctions)
        for name, corner in corners.items():
            s11, s21, s22 = loaded.sweep(design, chain_model, corner)
            found[(junctions, name)] = metrics.chain_figures(loaded.BAND_HZ, s11, s21, s22)
    return found


def worst(found, figure, corner):
    """The worse of the two models at a corner, by the figure's sense."""
    values = [found[(junctions, corner)][figure] for junctions in MODELS]
    return max(values) if figure in ("il_ref_db", "rms_amp_db", "rms_phase_deg", "nonmonotonic_steps") \
        else min(values)


def missed_rows(found, bounds, figures_judged):
    """Rows of the specification that a set of chain figures misses at any corner or model."""
    missed = []
    for figure in figures_judged:
        low, high = bounds[figure]
        for (junctions, corner), values in found.items():
            value = values[figure]
            if (low is not None and value < low) or (high is not None and value > high):
                missed.append(f"{figure} {value:.3f} at {corner}, {LABELS[junctions]}")
    return missed


def ranked(entries):
    """The eligible entries, best first."""
    return sorted((entry for entry in entries if entry.eligible), key=lambda entry: entry.score)


def choose(entries, what):
    found = ranked(entries)
    if not found:
        raise SpiralChoiceError(f"no {what} is eligible")
    return found[0], (found[1] if len(found) > 1 else None)


# TABLES

def _pair(found, figure, corner, digits=2):
    return " / ".join(f"{found[(junctions, corner)][figure]:.{digits}f}" for junctions in MODELS)


def print_geometry_table(rows, plans, spec, corners, out):
    hot = corners[OBJECTIVE_CORNER]["temp"]
    cold = inductor.TNOM_C
    print(f"spiral model at each width and inductance, R and Q at {cold:g} C / {hot:g} C; core box from the band "
          f"as drawn for the sized design ({plans.band[1] - plans.band[0]:.2f} x {plans.band[3] - plans.band[2]:.2f} "
          f"um with its clearance) and one keep-out above and below it, rows placed by the floor plan's own rule",
          file=out)
    print("| width (um) | asked (pH) | device, d (um) | L (pH) | R DC (ohm) | R 14 GHz (ohm) | Q 14 GHz "
          "| keep-out (um) | row of five (um) | core box (um) | core (um2) | split row (um), core (um2) | fits "
          "| drawn |", file=out)
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|", file=out)
    for each in rows:
        values = inductor.evaluate(each.geometry)
        resistance = {}
        for label, temp in (("cold", cold), ("hot", hot)):
            scale = 1 + values["tcr"] * (temp - inductor.TNOM_C)
            resistance[label] = [(values[key] - values["rvia"]) * scale + values["rvia"] for key in ("rdc", "rac")]
        quality = [inductor.quality(each.geometry, temp_c=temp) for temp in (cold, hot)]
        split = plans.split_core_um(each)
        missing = misfits(each.span_um, each.core_um, spec.budget.core_area_um2)
        print(f"| {each.width_um:g} | {each.value_ph:g} | {each.geometry.device}, {each.geometry.d_um:g} "
              f"| {inductor.inductance_ph(each.geometry):.2f} "
              f"| {resistance['cold'][0]:.3f} / {resistance['hot'][0]:.3f} "
              f"| {resistance['cold'][1]:.3f} / {resistance['hot'][1]:.3f} | {quality[0]:.2f} / {quality[1]:.2f} "
              f"| {each.keepout_um:.2f} | {each.span_um:.2f} | {each.core_um[0]:.2f} x {each.core_um[1]:.2f} "
              f"| {each.core_um[0] * each.core_um[1]:,.0f} | {each.split_um:.2f}, {split[0] * split[1]:,.0f} "
              f"| {'yes' if not missing else 'no: ' + ', '.join(missing)} "
              f"| {'yes' if not each.refused else 'no: ' + each.refused} |", file=out)


def print_largest_table(widths, out):
    print(f"\nlargest whole pH whose row of five stays under GFil.i's {NOFILL_MAX_UM:g} um at each width", file=out)
    print("| width (um) | largest (pH) | d (um) | row of five (um) |", file=out)
    print("|---|---|---|---|", file=out)
    for width in widths:
        value = largest_fitting_ph(width)
        if value is None:
            geometry, smallest = _smallest(width)
            print(f"| {width:g} | none | | smallest spiral {inductor.inductance_ph(geometry(smallest)):.2f} pH spans "
                  f"{row_span_um(geometry(smallest)):.2f} |", file=out)
            continue
        each = candidate(width, value)
        print(f"| {width:g} | {value:g} | {each.geometry.d_um:g} | {each.span_um:.2f} |", file=out)


def fitting(rows, spec):
    return [each for each in rows if not misfits(each.span_um, each.core_um, spec.budget.core_area_um2)]


def spiral_study(spec, design, data, corners, bounds, rows, folder, out):
    """Greenhouse's sum and the chain figures of every candidate that fits, and the pick."""
    os.makedirs(folder, exist_ok=True)
    print(f"\nGreenhouse's sum of each fitting candidate drawn by the kit PCell alone, without leads "
          f"({folder}), against the model, within {100 * inductors.GREENHOUSE_TOLERANCE:g} %", file=out)
    print("| width (um) | L (pH) | cell | model (pH) | Greenhouse (pH) | error | |", file=out)
    print("|---|---|---|---|---|---|---|", file=out)
    checked = {}
    for each in rows:
        model, found, error, passed, note = greenhouse(each, folder)
        checked[each] = (passed, note)
        shown = f"{model:.2f} | {found:.2f} | {100 * error:+.2f} %" if model is not None else " | | "
        print(f"| {each.width_um:g} | {each.value_ph:g} | {cell_name(each)} | {shown} "
              f"| {'pass' if passed else 'FAIL, ' + note} |", file=out)

    print("\nchain model of every fitting candidate at all ten places, worst over 12 to 16 GHz; return loss is the "
          "worst of 64 codes and 17 points; junctions / stitched", file=out)
    print("| width (um) | L (pH) | " + " | ".join(f"reference loss {name} (dB)" for name in corners)
          + " | " + " | ".join(f"RL in / out {name} (dB)" for name in corners) + " | |", file=out)
    print("|---|---|" + "---|" * (2 * len(corners)) + "---|", file=out)
    entries, undrawn = [], []
    judged = ("rl_in_db", "rl_out_db")
    for each in rows:
        found = figures(with_spiral(spec, each.width_um, each.value_ph), design, data, corners)
        missed = missed_rows(found, bounds, judged)
        passed, note = checked[each]
        reasons = missed + ([] if passed else [f"Greenhouse: {note}"]) + \
            ([f"not drawn: {each.refused}"] if each.refused else [])
        area = each.core_um[0] * each.core_um[1]
        name = f"{each.width_um:g} um, {each.value_ph:g} pH"
        score = (worst(found, "il_ref_db", OBJECTIVE_CORNER), area)
        entries.append(Entry(name, score, not reasons, (each, found)))
        undrawn.append(Entry(name, score, bool(each.refused) and not missed and passed, each))
        losses = " | ".join(_pair(found, "il_ref_db", name) for name in corners)
        match = " | ".join(f"{_pair(found, 'rl_in_db', name)}; {_pair(found, 'rl_out_db', name)}" for name in corners)
        print(f"| {each.width_um:g} | {each.value_ph:g} | {losses} | {match} "
              f"| {'; '.join(reasons) if reasons else 'eligible'} |", file=out)
    best, runner = choose(entries, "spiral")
    print(f"\nchosen by {OBJECTIVE_CORNER} reference loss, the worse model: {best.name}, {best.score[0]:.3f} dB, core "
          f"{best.score[1]:,.0f} um2", file=out)
    if runner is not None:
        print(f"runner-up: {runner.name}, {runner.score[0]:.3f} dB, core {runner.score[1]:,.0f} um2", file=out)
    lower = [entry for entry in ranked(undrawn) if entry.score < best.score]
    if lower:
        print(f"lower loss, but the core's generator refuses it as it stands: {lower[0].name}, "
              f"{lower[0].score[0]:.3f} dB ({lower[0].item.refused})", file=out)
    return best.item[0]


def pad_study(spirals_by_name, design, data, corners, bounds, out):
    """Each pad pair at each spiral: the chain with the committed trims, and with the trims refitted."""
    print(f"\nend pads in / out at each spiral, trims refitted by loaded.fit_trims ({PAD_ROUNDS} rounds, both models, "
          f"three corners, the committed cmims held); figures are junctions / stitched", file=out)
    print("| spirals | pads (dB) | corner | reference loss (dB) | RL in (dB) | RL out (dB) | RMS amplitude, "
          "committed trims (dB) | RMS amplitude, refitted (dB) | RMS phase, refitted (deg) | smallest step, "
          "refitted (dB) | rows missed, refitted |", file=out)
    print("|---|---|---|---|---|---|---|---|---|---|---|", file=out)
    trims = []
    entries = {}
    for label, spec in spirals_by_name.items():
        chain_models = [loaded.Model(spec, data, junctions) for junctions in MODELS]
        entries[label] = []
        for pad_in in PADS_DB:
            for pad_out in PADS_DB:
                variant = with_pads(design, pad_in, pad_out)
                committed = figures(spec, variant, data, corners)
                fitted, history = loaded.fit_trims(variant, chain_models, corners, PAD_ROUNDS)
                found = figures(spec, fitted, data, corners)
                missed = missed_rows(found, bounds, ("rl_in_db", "rl_out_db", "rms_amp_db", "rms_phase_deg",
                                                     "nonmonotonic_steps"))
                for name in corners:
                    here = [text for text in missed if f" at {name}," in text]
                    print(f"| {label} | {pad_in:g} / {pad_out:g} | {name} | {_pair(found, 'il_ref_db', name)} "
                          f"| {_pair(found, 'rl_in_db', name)} | {_pair(found, 'rl_out_db', name)} "
                          f"| {_pair(committed, 'rms_amp_db', name, 3)} | {_pair(found, 'rms_amp_db', name, 3)} "
                          f"| {_pair(found, 'rms_phase_deg', name)} | {_pair(found, 'min_step_db', name, 3)} "
                          f"| {'; '.join(here) if here else 'none'} |", file=out)
                trims.append((label, pad_in, pad_out, fitted, history))
                entries[label].append(Entry(f"{pad_in:g} / {pad_out:g} dB",
                                            (worst(found, "il_ref_db", OBJECTIVE_CORNER),), not missed, missed))

    print("\nrefitted trims (dB) and the worst RMS amplitude error of the model before each round", file=out)
    print("| spirals | pads (dB) | " + " | ".join(f"{weight:g} dB" for weight in loaded.WEIGHTS)
          + " | worst RMS by round (dB) |", file=out)
    print("|---|---|" + "---|" * len(loaded.WEIGHTS) + "---|", file=out)
    for label, pad_in, pad_out, fitted, history in trims:
        values = [fitted.cells[loaded.bit_cell(fitted, weight)].trim_db for weight in loaded.WEIGHTS]
        print(f"| {label} | {pad_in:g} / {pad_out:g} | " + " | ".join(f"{value:+.4f}" for value in values)
              + " | " + " -> ".join(f"{value:.3f}" for value in history) + " |", file=out)

    for label, listed in entries.items():
        best, runner = choose(listed, f"pad pair at {label}")
        print(f"\npads at {label}, chosen by {OBJECTIVE_CORNER} reference loss among the pairs that meet return loss, "
              f"RMS amplitude and phase error and monotonic steps on both models: {best.name}, {best.score[0]:.3f} dB",
              file=out)
        if runner is not None:
            print(f"runner-up: {runner.name}, {runner.score[0]:.3f} dB", file=out)


def coupling_study(spec, design, data, corners, out, values=COUPLING_VALUES_PH):
    """Each inductance at all ten places, spread to the widest spacing that its rows allow, on the chain
    model with the spirals' coupling; the trims refitted as the equation stage fits them, the committed
    cmims held. Returns (value, spacing, worst RMS with the room at tt) for each."""
    print(f"\ninductance and spacing against the neighbours' coupling: each row of five kept {NOFILL_ROOM_UM:g} um inside "
          f"GFil.i, trims refitted by loaded.fit_trims ({COUPLING_ROUNDS} rounds, both models, three corners, "
          f"{', '.join(f'{corner} {room:g} dB' for corner, room in loaded.SAMPLE_ROOM_DB.items())} of room for the "
          f"Monte Carlo), the committed cmims held; pairs are junctions and coupling / stitched", file=out)
    print("| L (pH) | d (um) | spacing (um) | pitch (um) | row (um) | M of neighbours (pH) | k | worst RMS amplitude "
          "with room (dB) | RMS amplitude at tt; ss_hot; ff_cold (dB) | smallest step (dB) | RMS phase, worst (deg) "
          "| reference loss ss_hot (dB) | worst return loss (dB) |", file=out)
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|", file=out)
    found = []
    for value in values:
        geometry = inductor.pick(value, spec.inductor.width_um)
        spacing = widest_spacing_um(geometry)
        variant = with_coupling(spec, value, spacing)
        pitch = spirals.pitch_um(variant)
        mutual = inductor.mutual_ph(geometry, geometry, pitch)
        chain_models = [loaded.Model(variant, data, junctions) for junctions in MODELS]
        fitted, _ = loaded.fit_trims(design, chain_models, corners, COUPLING_ROUNDS)
        errors = loaded.code_errors(fitted, chain_models, corners)
        objective = loaded.worst_rms_db(errors, loaded.SAMPLE_ROOM_DB)
        chain = figures(variant, fitted, data, corners)
        amplitude = "; ".join(_pair(chain, "rms_amp_db", name, 3) for name in corners)
        step = min(values_["min_step_db"] for values_ in chain.values())
        phase = max(values_["rms_phase_deg"] for values_ in chain.values())
        match = min(min(values_["rl_in_db"], values_["rl_out_db"]) for values_ in chain.values())
        print(f"| {inductor.inductance_ph(geometry):.1f} | {geometry.d_um:g} | {spacing:g} | {pitch:.2f} "
              f"| {(ROW - 1) * pitch + inductor.keepout_um(geometry):.2f} | {mutual:.2f} "
              f"| {mutual / inductor.inductance_ph(geometry):.4f} | {objective:.3f} | {amplitude} | {step:.3f} "
              f"| {phase:.2f} | {_pair(chain, 'il_ref_db', OBJECTIVE_CORNER)} | {match:.2f} |", file=out)
        found.append((value, spacing, objective))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.optimise.spiral_choice")
    parser.add_argument("spec", nargs="?", default="spec/ku_dsa.toml")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--cell-data", default=measured.DATA)
    parser.add_argument("--widths", type=float, nargs="+", default=list(WIDTHS_UM))
    parser.add_argument("--out", default="build/spiral_choice", help="scratch GDS of each candidate's cell")
    parser.add_argument("--no-pads", action="store_true", help="the spiral study alone")
    parser.add_argument("--coupling", action="store_true",
                        help="the study of inductance and spacing against the spirals' coupling alone")
    args = parser.parse_args(argv)
    out = sys.stdout
    try:
        spec = specfile.load(args.spec)
        design = designfile.load(args.design)
        if not os.path.isfile(args.cell_data):
            raise measured.CellDataError(f"no cell data at {args.cell_data}")
        data = measured.load(args.cell_data)
        listed = cornerfile.load()
        corners = {name: listed[name] for name in cornerfile.NAMES}
        bounds = cli.limits()
        if args.coupling:
            coupling_study(spec, design, data, corners, out)
            return 0
        rows = candidates(args.widths)

        plans = Plans(spec, design)
        rows = [plans.place(spec, each) for each in rows]
        print("lead cuts, inductance and capacitance of every inductor cell, and the end pads' port wiring, are held "
              f"at the cell data ({os.path.relpath(args.cell_data)}) as measured on the cells drawn for the spec as "
              f"committed ({spec.inductor.width_um:g} um), whatever the candidate", file=out)
        print_geometry_table(rows, plans, spec, corners, out)
        print_largest_table(args.widths, out)
        chosen = spiral_study(spec, design, data, corners, bounds, fitting(rows, spec), args.out, out)
        if not args.no_pads:
            studied = {"spec as committed": spec}
            if with_spiral(spec, chosen.width_um, chosen.value_ph) != spec:
                studied[f"{chosen.width_um:g} um, {chosen.value_ph:g} pH"] = \
                    with_spiral(spec, chosen.width_um, chosen.value_ph)
            pad_study(studied, design, data, corners, bounds, out)
    except (specfile.SpecError, designfile.DesignError, measured.CellDataError, nodal.NodalError, loaded.LoadedError,
            cornerfile.CornerError, spirals.PlanError, inductor.InductorError, metrics.MeasureError,
            SpiralChoiceError) as error:
        print(f"spiral choice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
