import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

from telstep import corners as cornerfile, spec as specfile, spirals
from telstep.equations import capacitor, inductor, resistor
from telstep.spirals import PlanError, closest_pitch_um, geometries, names, places

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(ROOT, "models", "inductors.lib")
OWN = "build/inductors"
PORTS = ("A", "Z", "VSS")
PHASE_ROW = "rms_phase_error"
DRIFT_CORNERS = ("ss_hot", "ff_cold")


# THE PCELLS' OWN ESTIMATES
ESTIMATE_TOLERANCE = 0.15
_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parse_value(text, unit):
    """A PCell parameter such as '33.303pH' or '577.7m', in the unit's base (H or ohm)."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([munpf]?)" + re.escape(unit) + r"?\s*",
                         str(text))
    if not match:
        raise PlanError(f"can't read {text!r} as a value in {unit or 'ohm'}")
    return float(match.group(1)) * _SCALE[match.group(2)]


def pcell_estimates(device):
    """The default geometry and the inductance and resistance estimates that the kit's PCell declares."""
    from telstep.layout import kit

    kit.load_pcells()
    import klayout.db as db

    library = db.Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration(device) if library else None
    if declaration is None:
        raise PlanError(f"SG13_dev has no PCell {device}")
    defaults = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
    try:
        w, s, d = (round(parse_value(defaults[key], "") * 1e6, 4) for key in ("w", "s", "d"))
        geometry = inductor.Geometry(device, w, s, d, int(defaults["nr_r"]))
        return geometry, parse_value(defaults["lEstim"], "H") * 1e12, parse_value(defaults["rEstim"], "")
    except (KeyError, TypeError, ValueError) as error:
        raise PlanError(f"{device}: the PCell declares no readable estimate ({error})") from error


def compare(name, model, estimate, tolerance):
    """One figure against its reference: (name, model, reference, relative error, passed)."""
    for label, value in (("model", model), ("reference", estimate)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise PlanError(f"{name}: the {label} figure {value!r} is not a positive number")
    error = model / estimate - 1
    return name, model, estimate, error, abs(error) <= tolerance


def estimate_check(devices=tuple(inductor.DEVICES), tolerance=ESTIMATE_TOLERANCE):
    """The model at each PCell's default geometry against the estimates that the PCell declares."""
    rows = []
    for device in devices:
        geometry, l_ph, r_ohm = pcell_estimates(device)
        rows.append(compare(f"{device} inductance (pH)", inductor.inductance_ph(geometry), l_ph, tolerance))
        rows.append(compare(f"{device} DC resistance (ohm)", inductor.dc_resistance_ohm(geometry), r_ohm, tolerance))
    return rows


# GREENHOUSE'S SUM OF THE DRAWN SPIRALS
GREENHOUSE_TOLERANCE = 0.10
COUPLING_TOLERANCE = 0.10


def greenhouse_check(spec, gds="build/gds", tolerance=GREENHOUSE_TOLERANCE):
    """Every drawn inductor cell's model inductance against the partial-inductance sum of its drawn path."""
    return [greenhouse_row(cell, geometry, os.path.join(gds, f"{cell}.gds"), tolerance)
            for cell, geometry in geometries(spec).items()]


def greenhouse_row(cell, geometry, path, tolerance=GREENHOUSE_TOLERANCE):
    from telstep import greenhouse

    try:
        found = greenhouse.inductance_ph(greenhouse.path(path, cell))
    except greenhouse.GreenhouseError as error:
        raise PlanError(str(error)) from error
    return compare(cell, inductor.inductance_ph(geometry), found, tolerance)


def coupling_check(geometry, work, tolerance, pitch=None):
    """Mutual inductance of two cells side by side, at the closest pitch unless given: the model's against
    Greenhouse's."""
    from telstep import greenhouse
    from telstep.layout import kit
    from telstep.layout.inductor import draw_inductor

    pitch = closest_pitch_um(geometry) if pitch is None else pitch
    layout = kit.new_layout()
    top = layout.create_cell("ind_pair")
    for index in range(2):
        drawn = draw_inductor(layout, f"ind_pair_{index}", geometry.device, geometry.w_um, geometry.s_um,
                              geometry.d_um, geometry.turns)
        kit.Drawer(layout, top).place(drawn.cell, index * pitch, 0)
    path = os.path.join(work, "ind_pair.gds")
    layout.write(path)
    try:
        first, second = greenhouse.paths(path, "ind_pair")
    except (greenhouse.GreenhouseError, ValueError) as error:
        raise PlanError(f"two spirals at {pitch:g} um: {error}") from error
    model = inductor.mutual_ph(geometry, geometry, pitch)
    found = greenhouse.mutual_ph(first, second)
    # both are negative side by side, so the comparison takes magnitudes
    return pitch, compare(f"mutual at {pitch:.2f} um", -model, -found, tolerance)


# PHASE DRIFT OF EACH BIT
def phase_limit_deg(path=cornerfile.LIMITS):
    """The max of the specification's RMS phase row, as the locked limits give it."""
    try:
        found = [row for row in cornerfile.spec_rows(path) if row.get("name") == PHASE_ROW]
    except cornerfile.CornerError as error:
        raise PlanError(str(error)) from error
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise PlanError(f"{path}: no single {PHASE_ROW} row with a max")
    return float(found[0]["max"])


def ratios(parts, corner, typical):
    """How far the T's series arm and its cmim move from tt at a corner."""
    by_name = {part.name: part for part in parts}
    arm, cap = by_name["R1A"], by_name["C1"]
    r = resistor.resistance_ohm(arm.kind, arm.w_um, arm.l_um, corner) / \
        resistor.resistance_ohm(arm.kind, arm.w_um, arm.l_um, typical)
    c = capacitor.capacitance_ff(cap.w_um, cap.l_um, corner) / capacitor.capacitance_ff(cap.w_um, cap.l_um, typical)
    return r, c


def budgets(spec, design, limits=cornerfile.LIMITS):
    """One bit's share of the RMS phase row, and for each steered bit the (corner, r, c) of its T at
    the extreme corners."""
    from telstep import bitcells, design as designfile

    corners = cornerfile.load(limits)
    steered = sorted(spec.inductor.bits)
    limit = inductor.drift_limit_deg(phase_limit_deg(limits), spec.inductor.phase_share, len(steered), len(spec.bits))
    found = {}
    for weight in steered:
        parts = bitcells.parts(design, designfile.cell_name(weight, "steered_tee"))
        found[weight] = [(corner, *ratios(parts, corners[corner], corners["tt"])) for corner in DRIFT_CORNERS]
    return limit, found


def drifts(spec, design, limits=cornerfile.LIMITS, source="spec"):
    """Each steered bit's phase drift from the difference of its paths' inductance, at the extreme
    corners, against its share of the RMS phase row. Refuses a bit that exceeds it, by name."""
    limit, budget = budgets(spec, design, limits)
    picked = geometries(spec)
    table = []
    for weight, corners in budget.items():
        delta = inductor.inductance_ph(picked[f"ind_t{weight:g}_ref"]) - \
            inductor.inductance_ph(picked[f"ind_t{weight:g}_att"])
        for corner, r, c in corners:
            drift = inductor.phase_drift_deg(delta, r, c, design.z0_ohm)
            table.append((weight, corner, delta, drift, limit))
            if abs(drift) > limit:
                raise PlanError(f"{source}: inductor.t{weight:g}_ph: the {weight:g} dB bit's paths differ by "
                                f"{delta:.1f} pH, which drifts {drift:+.3f} deg at {corner} against its share of "
                                f"{limit:.3f} deg")
    return table


# SERIES INDUCTANCE OF THE LEADS
CEILING_PH = 1e6                    # bisection bound of a bit's allowance, near 90 degrees of path phase


def lead_segments(lead, frame, top, width_um):
    """One planned lead along the current from the neighbour's port to the spiral: the Metal1 tongue up to
    the pad's centre, the via stack there as one bar from Metal1 to TopMetal2, then TopMetal2 from the pad
    to the jog, across and up to the pin's foot at top. frame is the keep-out's bottom centre in the cell."""
    from telstep import greenhouse
    from telstep.layout.inductor import STACK_H, STACK_W

    centre_x, bottom = frame
    pad = (centre_x + lead.pad_x, bottom + lead.pad_y)
    jog_y = bottom + lead.jog_y
    stack = max(width_um, STACK_W)
    thickness = greenhouse.THICKNESS_UM[greenhouse.TOPMETAL2]
    height = greenhouse.Z_UM[greenhouse.TOPMETAL2]
    segments = []

    # tongue
    if lead.tongue:
        x0, y0, x1, y1 = lead.tongue
        x0, x1, y0, y1 = centre_x + x0, centre_x + x1, bottom + y0, bottom + y1
        if x1 - x0 >= y1 - y0:
            ends, foot, width = [(x0, (y0 + y1) / 2), (x1, (y0 + y1) / 2)], (pad[0], (y0 + y1) / 2), y1 - y0
        else:
            ends, foot, width = [((x0 + x1) / 2, y0), ((x0 + x1) / 2, y1)], ((x0 + x1) / 2, pad[1]), x1 - x0
        outer = max(ends, key=lambda end: math.dist(end, foot))
        segments.append(greenhouse.Segment(outer, foot, width, greenhouse.METAL1_THICKNESS_UM, greenhouse.METAL1,
                                           greenhouse.Z_UM[greenhouse.METAL1]))

    # via stack
    low = greenhouse.Z_UM[greenhouse.METAL1]
    segments.append(greenhouse.Segment(pad, pad, stack, STACK_H, "via stack", (low + height) / 2, height - low))

    # TopMetal2
    corners = [pad, (pad[0], jog_y), (top[0], jog_y), tuple(top)]
    widths = [stack, lead.jog_width(width_um), width_um]
    if not pad[1] < jog_y < top[1]:
        raise PlanError(f"the lead jogs at {jog_y:g} um, outside its pad at {pad[1]:g} um and pin at {top[1]:g} um")
    for start, end, width in zip(corners, corners[1:], widths):
        if math.dist(start, end) > 1e-6:
            segments.append(greenhouse.Segment(start, end, width, thickness, greenhouse.TOPMETAL2, height))
    return segments


def reversed_segments(segments):
    from telstep import greenhouse

    return [greenhouse.Segment(segment.end, segment.start, segment.width_um, segment.thickness_um, segment.layer,
                               segment.z_um, -segment.rise_um if segment.rise_um else 0.0)
            for segment in reversed(segments)]


def lead_split_ph(spiral, lead_a, lead_z):
    """Greenhouse's sum of the spiral alone, and the extra of each lead, so that the sum of the whole
    path from pad A to pad Z is their total."""
    from telstep import greenhouse

    alone = greenhouse.inductance_ph(spiral)
    own_a, own_z = greenhouse.inductance_ph(lead_a), greenhouse.inductance_ph(lead_z)
    whole = greenhouse.inductance_ph(lead_a + spiral + lead_z)
    # The mutuals of the leads with each other and with the spiral go half to each lead, since the
    # netlist and the bit's difference only use the sum.
    shared = (whole - alone - own_a - own_z) / 2
    return alone, own_a + shared, own_z + shared


def _drawn_leads(gds_path, cell, segments):
    """Every lead segment runs on drawn metal of its layer, so that a cell drawn to another plan is refused."""
    import klayout.db as db

    from telstep import greenhouse
    from telstep.layout import kit

    layout = db.Layout()
    layout.read(gds_path)
    top = layout.cell(cell)
    metals = {}
    for name, spec in ((greenhouse.TOPMETAL2, kit.TOPMETAL2), (greenhouse.METAL1, kit.METAL1)):
        metals[name] = db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()
    for segment in segments:
        layers = [segment.layer] if segment.layer in metals else list(metals)
        for fraction in (0.25, 0.5, 0.75):
            x = segment.start[0] + fraction * (segment.end[0] - segment.start[0])
            y = segment.start[1] + fraction * (segment.end[1] - segment.start[1])
            spot = db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(layout.dbu)
            for layer in layers:
                if (metals[layer] & db.Region(spot)).area() < spot.area():
                    raise PlanError(f"{gds_path}: cell {cell} has no {layer} at ({x:g}, {y:g}) um, where its "
                                    f"planned lead runs")


def lead_inductance_ph(gds_path, cell, plan, geometry):
    """Greenhouse's sum of the drawn spiral, and the extra series inductance of lead A and of lead Z as
    the core's floor plan draws them, in pH."""
    import klayout.db as db

    from telstep import greenhouse

    if geometry.device != "inductor2":
        raise PlanError(f"{cell}: planned leads are drawn for inductor2 only, not {geometry.device}")
    try:
        spiral = greenhouse.path(gds_path, cell)
    except greenhouse.GreenhouseError as error:
        raise PlanError(str(error)) from error
    layout = db.Layout()
    layout.read(gds_path)
    keepout = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*greenhouse.IND))).bbox().to_dtype(layout.dbu)
    frame = (keepout.center().x, keepout.bottom)

    try:
        lead_a = lead_segments(plan.a, frame, spiral[0].start, geometry.w_um)
        lead_z = reversed_segments(lead_segments(plan.z, frame, spiral[-1].end, geometry.w_um))
    except PlanError as error:
        raise PlanError(f"{gds_path}: cell {cell}: {error}") from None
    _drawn_leads(gds_path, cell, lead_a + lead_z)
    return lead_split_ph(spiral, lead_a, lead_z)


def allowance_ph(corners, limit_deg, z0_ohm):
    """The largest difference of a bit's paths whose drift stays within the share at each of its
    (corner, r, c), by bisection on inductor.phase_drift_deg."""
    def within(delta):
        return all(abs(inductor.phase_drift_deg(delta, r, c, z0_ohm)) <= limit_deg for _, r, c in corners)

    if within(CEILING_PH):
        return math.inf
    low, high = 0.0, CEILING_PH
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if within(middle) else (low, middle)
    return low


def lead_bits(spec, design, totals, limits=cornerfile.LIMITS):
    """Each steered bit: (weight, reference total, attenuating total, difference, allowance, passed),
    from the totals of its two cells in pH."""
    limit, budget = budgets(spec, design, limits)
    rows = []
    for weight, corners in budget.items():
        pair = [f"ind_t{weight:g}_{path}" for path in ("ref", "att")]
        missing = [cell for cell in pair if cell not in totals]
        if missing:
            raise PlanError(f"the {weight:g} dB bit has no total for {', '.join(missing)}")
        reference, attenuating = (totals[cell] for cell in pair)
        difference = reference - attenuating
        allowed = allowance_ph(corners, limit, design.z0_ohm)
        rows.append((weight, reference, attenuating, difference, allowed, abs(difference) <= allowed))
    return rows


def worst_bit(rows):
    """The bit whose difference takes the largest part of its allowance."""
    if not rows:
        raise PlanError("no steered bit to judge")
    return max(rows, key=lambda row: abs(row[3]) / row[4])


# NETLISTS
def device_line(geometry, first="A", second="Z"):
    if geometry.device == "inductor3":
        return f"XL1 {first} lc {second} VSS inductor3 {geometry.params()}"
    return f"XL1 {first} {second} VSS inductor2 {geometry.params()}"


def schematic(cell, geometry, source):
    return (f"* {cell}: generated by telstep.netlist from {source}; do not edit\n"
            f".subckt {cell} {' '.join(PORTS)}\n{device_line(geometry)}\n.ends {cell}\n")


def own_extraction(cell, geometry, leads_text, lead_ohm):
    """The kit device, which the model library expands, the leads' capacitance as Magic finds it on
    the cell drawn without its spiral, and each lead's cuts in series between its port and the pin."""
    capacitors = []
    for line in leads_text.splitlines():
        line = line.strip()
        if not line or line.startswith("*") or line.lower().startswith((".subckt", ".ends")):
            continue
        fields = line.split()
        if not fields[0].upper().startswith("C") or len(fields) != 4:
            raise PlanError(f"{cell}: the leads' extraction holds more than capacitors: {line}")
        try:
            value = float(fields[3])
        except ValueError:
            raise PlanError(f"{cell}: can't read the capacitance in: {line}") from None
        if not set(fields[1:3]) <= set(PORTS) or not value > 0:
            raise PlanError(f"{cell}: the leads' extraction has a capacitor off the ports: {line}")
        capacitors.append(f"Clead{len(capacitors)} {fields[1]} {fields[2]} {value:.6g}")
    if not capacitors:
        raise PlanError(f"{cell}: the leads' extraction holds no capacitance")
    for value in lead_ohm:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise PlanError(f"{cell}: a lead's resistance of {value!r} ohm is not a positive number")
    device = device_line(geometry, "pin_a", "pin_z")
    leads = [f"Rlead0 A pin_a {lead_ohm[0]:.6g}", f"Rlead1 pin_z Z {lead_ohm[1]:.6g}"]
    return (f"* {cell}: own extraction by telstep.inductors: the kit device, the leads' cuts and capacitance\n"
            f".subckt {cell} {' '.join(PORTS)}\n{device}\n" + "\n".join(leads + capacitors) + f"\n.ends {cell}\n")


def own_extraction_with_leads(text, l_a_ph, l_z_ph):
    """The own extraction for the project's own runs: each lead's inductance in series between its port
    and its cuts. signoff refuses an inductor element in an own extraction, so its copy holds none."""
    for value in (l_a_ph, l_z_ph):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or not math.isfinite(value):
            raise PlanError(f"a lead's inductance of {value!r} pH is not a positive number")
    lines = text.splitlines()
    found = [line.split()[1] for line in lines if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    if len(found) != 1:
        raise PlanError(f"the own extraction holds {len(found)} subcircuits, not one")
    cell = found[0]
    terminals = {"Rlead0": ("A", "pin_a"), "Rlead1": ("pin_z", "Z")}
    leads = dict(terminals)
    result = [f"* {cell}: own extraction by telstep.inductors with the leads' inductance, for own runs only"]
    for line in lines[1:] if lines and lines[0].startswith("*") else lines:
        fields = line.split()
        if fields and fields[0] in terminals:
            if fields[0] not in leads or len(fields) != 4 or tuple(fields[1:3]) != terminals[fields[0]]:
                raise PlanError(f"{cell}: unexpected lead in the own extraction: {line}")
            name, value = fields[0], fields[3]
            if name == "Rlead0":
                result += [f"Llead0 A lead_a {l_a_ph:.6g}p", f"Rlead0 lead_a pin_a {value}"]
            else:
                result += [f"Rlead1 pin_z lead_z {value}", f"Llead1 lead_z Z {l_z_ph:.6g}p"]
            del leads[name]
        else:
            result.append(line)
    if leads:
        raise PlanError(f"{cell}: the own extraction has no {' or '.join(leads)}")
    return "\n".join(result) + "\n"


# LEAD CUTS
def _via_layers():
    from telstep.layout import kit

    return {"Via1": kit.VIA1, "Via2": kit.VIA2, "Via3": kit.VIA3, "Via4": kit.VIA4, "TopVia1": kit.TOPVIA1,
            "TopVia2": kit.TOPVIA2}


def lead_resistance_ohm(layout, cell, port_box, device, below_um):
    """Series resistance of one lead's stack: the cuts of each via level over the port and under the
    keep-out, in parallel at the kit's typical resistance per cut, levels in series."""
    import klayout.db as db

    layers = _via_layers()
    x0, _, x1, _ = port_box
    window = db.DBox(x0 - 0.5, -1e6, x1 + 0.5, below_um).to_itype(layout.dbu)
    levels = [name for name in layers if device == "inductor2" or name != "TopVia2"]
    total = 0.0
    for name in levels:
        region = db.Region(cell.begin_shapes_rec_overlapping(layout.layer(*layers[name]), window))
        count = (region & db.Region(window)).count()
        if count == 0:
            raise PlanError(f"{cell.name}: no {name} cut in the lead at x {x0:g} to {x1:g} um")
        total += inductor.VIA_OHM[name] / count
    return total


def lead_metal_ohm(segments):
    """Series resistance of one lead's metal at the nominal sheet: the Metal1 tongue outside its pad and
    the TopMetal2 from the top of the via stack to the pin, along the centreline. The stack is the segment
    that lead_segments gives it, as wide as the stack and as thick as its height."""
    from telstep import greenhouse
    from telstep.layout.inductor import M5_INSET

    sheet = {greenhouse.METAL1: inductor.METAL1_SHEET_OHM, greenhouse.TOPMETAL2: inductor.SHEET_OHM[inductor.TOPMETAL2]}
    stacks = [segment for segment in segments if segment.layer == "via stack"]
    if len(stacks) != 1:
        raise PlanError(f"a lead has {len(stacks)} via stacks")
    pad, stack_w_um, stack_h_um = stacks[0].start, stacks[0].width_um, stacks[0].thickness_um
    total = 0.0
    for segment in segments:
        if segment.layer not in sheet:
            continue
        length = math.dist(segment.start, segment.end)
        if segment.layer == greenhouse.METAL1:
            # the tongue ends at the pad's centre, so its stretch over the pad's Metal1 is taken off
            along_x = abs(segment.end[0] - segment.start[0]) >= abs(segment.end[1] - segment.start[1])
            length -= (stack_w_um if along_x else stack_h_um) / 2 - M5_INSET
        elif math.dist(segment.start, pad) < 1e-6:
            length -= stack_h_um / 2
        total += max(length, 0.0) / segment.width_um * sheet[segment.layer]
    return total


def planned_lead_ohm(drawn, plan, geometry):
    """Metal of lead A and lead Z of a cell drawn to the core's plan, from the pins that the PCell drew."""
    left, bottom, right, _ = drawn.keepout
    frame = ((left + right) / 2, bottom)
    found = []
    for lead, pin in ((plan.a, "LA"), (plan.z, "LB")):
        x0, y0, x1, _ = drawn.pins[pin]
        segments = lead_segments(lead, frame, ((x0 + x1) / 2, y0), geometry.w_um)
        found.append(lead_metal_ohm(segments))
    return tuple(found)


def extract_leads(spec, out=OWN, work=None, design_path="design/ku_dsa.sized.toml"):
    """Draw every inductor cell without its spiral, extract it with signoff, and write the own extraction,
    and beside it under with_leads/ the same with the leads' inductance for the project's own runs."""
    if work is None:
        with tempfile.TemporaryDirectory(prefix="telstep_leads_") as scratch:
            return extract_leads(spec, out, scratch, design_path)
    from telstep.layout import kit
    from telstep.layout.inductor import draw_inductor
    from telstep.files import write_atomic

    from telstep import design as designfile
    from telstep.layout.dsa_core import lead_plans

    # the leads run where the core's floor plan puts each cell's pads
    plans = lead_plans(spec, designfile.load(design_path))
    picked = geometries(spec)
    gds = os.path.join(work, "gds")
    cells = os.path.join(work, "cells")
    os.makedirs(gds, exist_ok=True)
    os.makedirs(cells, exist_ok=True)
    leads, resistances, inductances = {}, {}, {}
    for cell, geometry in picked.items():
        whole = kit.new_layout()
        draw_inductor(whole, cell, geometry.device, geometry.w_um, geometry.s_um, geometry.d_um, geometry.turns,
                      plan=plans.leads[cell])
        whole.write(os.path.join(gds, f"{cell}.gds"))
        inductances[cell] = lead_inductance_ph(os.path.join(gds, f"{cell}.gds"), cell, plans.leads[cell],
                                               geometry)[1:]
        name = f"{cell}_leads"
        layout = kit.new_layout()
        drawn = draw_inductor(layout, name, geometry.device, geometry.w_um, geometry.s_um, geometry.d_um,
                              geometry.turns, spiral=False,
                              plan=plans.leads[cell])
        layout.write(os.path.join(gds, f"{name}.gds"))
        metal = planned_lead_ohm(drawn, plans.leads[cell], geometry)
        resistances[cell] = tuple(lead_resistance_ohm(layout, drawn.cell, drawn.ports[port][1], geometry.device,
                                                      drawn.keepout[1]) + metal[index]
                                  for index, port in enumerate(("A", "Z")))
        with open(os.path.join(cells, f"{name}.spice"), "w") as stream:
            stream.write(f"* {name}\n.subckt {name} {' '.join(PORTS)}\n.ends {name}\n")
        leads[cell] = name
    config = os.path.join(work, "leads.toml")
    with open(config, "w") as stream:
        stream.write('kind = "analog"\nkit = "ihp-sg13g2"\n[library]\n'
                     f'cells = [{", ".join(repr(name) for name in leads.values())}]\n'
                     f'layout = "{gds}/{{cell}}.gds"\nschematic = "{cells}/{{cell}}.spice"\nparasitics = "c"\n')
    run = subprocess.run(["signoff", "extract", config, *leads.values()], cwd=work, capture_output=True, text=True)
    if run.returncode != 0:
        raise PlanError(f"signoff extract of the leads failed:\n{run.stdout}{run.stderr}")
    written = {}
    for cell, name in leads.items():
        path = os.path.join(work, "build", "extracted", f"{name}.spice")
        try:
            with open(path) as stream:
                text = stream.read()
        except OSError as error:
            raise PlanError(f"{cell}: no extraction of its leads at {path}") from error
        text = re.sub(rf"\b{re.escape(name)}\b", cell, text)
        target = os.path.join(out, f"{cell}.spice")
        extraction = own_extraction(cell, picked[cell], text, resistances[cell])
        write_atomic(target, extraction)
        write_atomic(os.path.join(out, "with_leads", f"{cell}.spice"),
                     own_extraction_with_leads(extraction, *inductances[cell]))
        written[cell] = target
    return written


def _check(spec, gds):
    failed = False
    print(f"model against Greenhouse's sum of each drawn spiral, within {100 * GREENHOUSE_TOLERANCE:g} %")
    print("| cell | geometry | model (pH) | Greenhouse (pH) | error | current sheet and leads (pH) |")
    print("|---|---|---|---|---|---|")
    picked = geometries(spec)
    for cell, model, found, error, passed in greenhouse_check(spec, gds):
        values = inductor.evaluate(picked[cell])
        sheet = (values["lsheet"] + values["lleads"]) * 1e12
        print(f"| {cell} | {picked[cell].device} {picked[cell].params()} | {model:.2f} | {found:.2f} "
              f"| {100 * error:+.1f} % | {sheet:.2f} |")
        failed |= not passed

    print(f"\nthe model at each PCell's defaults against the PCell's own estimates, within "
          f"{100 * ESTIMATE_TOLERANCE:g} % (a miss here is listed on signoff/pending, not judged)")
    print("| figure | model | PCell | error |")
    print("|---|---|---|---|")
    for name, model, estimate, error, passed in estimate_check():
        print(f"| {name} | {model:.4g} | {estimate:.4g} | {100 * error:+.1f} %{'' if passed else ' (miss)'} |")

    print(f"\ncoupling of two spirals side by side, within {100 * COUPLING_TOLERANCE:g} % at the closest pitch (at the "
          f"floor plan's pitch a miss is listed on signoff/pending, not judged)")
    print("| geometry | pitch (um) | model (pH) | Greenhouse (pH) | error | coupling factor |")
    print("|---|---|---|---|---|---|")
    with tempfile.TemporaryDirectory(prefix="telstep_pair_") as work:
        for geometry in dict.fromkeys(picked.values()):
            closest = closest_pitch_um(geometry)
            for pitch in dict.fromkeys((closest, spirals.pitch_um(spec))):
                pitch, (name, model, found, error, passed) = coupling_check(geometry, work, COUPLING_TOLERANCE, pitch)
                own = inductor.inductance_ph(geometry)
                print(f"| {geometry.device} {geometry.params()} | {pitch:.2f} | {-model:.3f} | {-found:.3f} "
                      f"| {100 * error:+.1f} %{'' if passed else ' (miss)'} | {-model / own:.4f} |")
                failed |= not passed and pitch == closest
    return 1 if failed else 0


def _leads(spec, design, gds):
    from telstep.layout.dsa_core import lead_plans

    plans = lead_plans(spec, design).leads
    print("series inductance of each drawn cell by Greenhouse's sum, the leads' mutuals split evenly between them")
    print("| cell | spiral (pH) | lead A (pH) | lead Z (pH) | total (pH) |")
    print("|---|---|---|---|---|")
    totals = {}
    for cell, geometry in geometries(spec).items():
        if cell not in plans:
            raise PlanError(f"{cell}: the core's floor plan gives it no leads")
        spiral, a, z = lead_inductance_ph(os.path.join(gds, f"{cell}.gds"), cell, plans[cell], geometry)
        totals[cell] = spiral + a + z
        print(f"| {cell} | {spiral:.2f} | {a:.2f} | {z:.2f} | {totals[cell]:.2f} |")

    print("\nreference minus attenuating path of each steered bit, against the difference that its drift share allows")
    print("| bit | reference (pH) | attenuating (pH) | difference (pH) | allowed (pH) | |")
    print("|---|---|---|---|---|---|")
    rows = lead_bits(spec, design, totals)
    for weight, reference, attenuating, difference, allowed, passed in rows:
        print(f"| {weight:g} dB | {reference:.2f} | {attenuating:.2f} | {difference:+.2f} | {allowed:.2f} "
              f"| {'pass' if passed else 'FAIL'} |")
    weight, _, _, difference, allowed, _ = worst_bit(rows)
    print(f"\nworst: the {weight:g} dB bit, {abs(difference):.2f} pH of {allowed:.2f} pH")
    return 0 if all(row[5] for row in rows) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.inductors")
    parser.add_argument("command", choices=("list", "extract", "drift", "check", "leads"))
    parser.add_argument("spec", nargs="?", default="spec/ku_dsa.toml")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--out", default=OWN)
    parser.add_argument("--gds", default="build/gds")
    args = parser.parse_args(argv)
    from telstep import design as designfile
    try:
        spec = specfile.load(args.spec)
        if args.command == "list":
            print(" ".join(names(spec)))
        elif args.command == "extract":
            for cell, path in extract_leads(spec, args.out).items():
                print(f"wrote {path}")
        elif args.command == "check":
            return _check(spec, args.gds)
        elif args.command == "leads":
            return _leads(spec, designfile.load(args.design), args.gds)
        else:
            print("| bit | corner | path difference (pH) | drift (deg) | share (deg) |")
            print("|---|---|---|---|---|")
            for weight, corner, delta, drift, limit in drifts(spec, designfile.load(args.design), source=args.spec):
                print(f"| {weight:g} dB | {corner} | {delta:.2f} | {drift:+.4f} | {limit:.4f} |")
    except (specfile.SpecError, PlanError, designfile.DesignError, inductor.InductorError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
