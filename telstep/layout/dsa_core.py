import json
from dataclasses import dataclass, field

import klayout.db as db

from telstep import core, spirals
from telstep.devices import RF_PORTS
from telstep.decode import label
from telstep.layout import kit
from telstep.layout.composite import draw_dpdt, draw_spdt
from telstep.layout.inductor import STACK_H, STACK_W, Lead, LeadPlan, draw_inductor
from telstep.layout.kit import METAL1, METAL2, METAL3, METAL4, METAL5, VIA3, VIA3_SIZE, VIA4, VIA4_SIZE, Drawer
from telstep.layout.shuntbit import draw_pad, draw_shunt_bit
from telstep.layout.switch import draw_switch
from telstep.layout.tee import draw_tee

# FLOOR PLAN, um
PAD_CLEAR = 1.0             # a pad's via stack to a switch cell or shunt bit
TEE_CLEAR = 1.35            # a pad's via stack to a T, whose TopMetal1 comes within 0.33 um of its edge (TM1.b)
PAD_SPACE = 2.0             # between the TopMetal2 of two pads (TM2.b)
PAD_M1_INSET = 0.32         # the stack's Metal1 inside its TopMetal1
TONGUE_H = 1.6              # at most: a tongue takes the height of the port's own metal at the edge
TONGUE_INTO = 0.3           # a tongue's overlap with its pad
THROW_OVERLAP = 1.3         # a throw's line to the far edge of its pad's stack
SIDE_BY_SIDE = STACK_W + PAD_SPACE      # pad centres side by side
JOG_W = 5.0                 # at least: the leads' runs across under the keep-out, for their resistance
JOG_SPACE = 2.0
SPDT_LIFT = 11.4            # spdt and shunt bits above the dpdt's foot, to share the lead length between rows
TAP_INSET = 1.2             # an inductor's tap centre inside the band edge
KEEPOUT_CLEAR = 0.3         # band cells to the keep-outs: a switch's edge tap to PWell block (PWB.f)

# GATE CHANNELS: Metal3 tracks under the keep-outs' margins, Metal2 risers, Metal4 joins at the left
TRACK_W = 0.4
TRACK_PITCH = 0.8
CHANNEL_CLEAR = 0.6         # band edge to the first track
RISER_W = 0.4
JOIN_PITCH = 1.2
JOIN_CLEAR = 4.0            # leftmost band cell to the first join
VIA_SPACE = 0.22


@dataclass
class Placed:
    name: str               # instance name of telstep.core
    cell: str
    drawn: object           # the cell's top cell in this layout
    trans: object           # DCplxTrans, cell to core

    def pin(self, port):
        """(layer, box) of a labelled port, in core um."""
        layer, box = pins_of(self.drawn)[port]
        return layer, box.transformed(self.trans)

    def bbox(self):
        return self.drawn.dbbox().transformed(self.trans)


@dataclass
class FloorPlan:
    placed: dict = field(default_factory=dict)      # instance -> Placed, inductors excepted
    leads: dict = field(default_factory=dict)       # inductor cell -> LeadPlan
    spirals: dict = field(default_factory=dict)     # inductor instance -> (x of the keep-out centre, row)
    band: tuple = ()                                # y of the band's foot and top


def pins_of(cell):
    """Every labelled port of a cell's top level: name -> (metal, DBox of its pin shape)."""
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != kit.LABEL_DATATYPE:
            continue
        boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(info.layer, kit.PIN_DATATYPE)).each()]
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            inside = [box for box in boxes if box.contains(point)]
            if len(inside) != 1:
                raise RuntimeError(f"{cell.name}: label {shape.text_string} sits on {len(inside)} pin shapes")
            found[shape.text_string] = ((info.layer, 0), inside[0])
    return found


def edge_metal(placed, port, edge_x):
    """Lowest and highest y of the cell's Metal1 along its edge at a port, within half a tongue of the
    port's line, so that a tongue touches that metal and nothing else of the cell."""
    layout = placed.drawn.layout()
    line = placed.pin(port)[1].center().y
    metal1 = db.Region(placed.drawn.begin_shapes_rec(layout.layer(*METAL1))).merged().transformed(
        placed.trans.to_itrans(layout.dbu))
    probe = db.DBox(edge_x - 0.01, line - TONGUE_H / 2, edge_x + 0.01, line + TONGUE_H / 2).to_itype(layout.dbu)
    touching = [polygon.bbox().to_dtype(layout.dbu) for polygon in (metal1 & db.Region(probe)).each()]
    found = [box for box in touching if box.bottom <= line <= box.top]
    if len(found) != 1:
        raise RuntimeError(f"{placed.name}: {len(found)} pieces of Metal1 on port {port} at the edge")
    return kit.um(found[0].bottom), kit.um(found[0].top)


# LEAVES

def draw_leaves(layout, spec, design):
    """Every leaf cell of the core but the inductors, drawn once into the layout."""
    from telstep import bitcells

    sw = spec.switch
    series = draw_switch(layout, "sw_series", sw.series_width_um, sw.series_fingers, sw.gate_length_um, shunt=False,
                         bus_width=sw.bus_width_um, pwell_block=sw.pwell_block_um, compact=sw.compact_isolbox)
    shunt = draw_switch(layout, "sw_shunt", sw.shunt_width_um, sw.shunt_fingers, sw.gate_length_um, shunt=True,
                         bus_width=sw.bus_width_um, pwell_block=sw.pwell_block_um, compact=sw.compact_isolbox)
    drawn = {"sw_series": series, "sw_shunt": shunt, "spdt": draw_spdt(layout, series, shunt),
             "dpdt": draw_dpdt(layout, series, shunt)}
    for name in bitcells.names(design):
        parts = bitcells.parts(design, name)
        kind = bitcells.kind_of(name)
        if kind == "tee":
            drawn[name] = draw_tee(layout, name, parts)
        elif kind == "pad":
            drawn[name] = draw_pad(layout, name, parts)
        else:
            drawn[name] = draw_shunt_bit(layout, name, parts, shunt)
    return drawn


def _trans(x, y, mirror_x=False):
    """Cell to core: a plain shift, or a flip left to right about the cell's own origin first."""
    if mirror_x:
        return db.DCplxTrans(1.0, 180, True, db.DVector(kit.um(x), kit.um(y)))
    return db.DCplxTrans(1.0, 0, False, db.DVector(kit.um(x), kit.um(y)))


# PLAN

def floor_plan(spec, design, drawn):
    """Band of switch cells and bit cells from RFIN, the pads that each inductor's leads end in, and the
    spiral grid above (reference paths and ind_in) and below (attenuating paths and ind_out) the band."""
    instances = {instance.name: instance for instance in core.instances(design)}
    plan = FloorPlan()
    cell_of = {name: instance.cell for name, instance in instances.items()}
    pads = {}           # inductor instance -> {"A": (x, y, tongue), "Z": ...} in core um

    def put(name, x, y, mirror_x=False):
        cell = drawn[cell_of[name]].cell
        box = cell.dbbox()
        trans = _trans(kit.um(x + (box.right if mirror_x else -box.left)), kit.um(y), mirror_x)
        plan.placed[name] = Placed(name, cell_of[name], cell, trans)
        return plan.placed[name]

    def port_y(placed, port):
        return placed.pin(port)[1].center().y

    def side_pad(placed, port, toward, clear, hang=None):
        """A pad beside a port on the cell's left (toward = -1) or right (+1) edge, hung above its line
        (hang = +1) or below it (-1). It hangs toward the band's middle unless told, so that the leads'
        runs across stay clear of it, and two close throws hang their pads apart."""
        box = placed.bbox()
        edge = box.right if toward > 0 else box.left
        centre_x = edge + toward * (clear + STACK_W / 2)
        line = port_y(placed, port)
        if hang is None:
            hang = -1 if line > middle else +1
        centre_y = line + hang * (STACK_H / 2 - THROW_OVERLAP)
        inner = centre_x - toward * (STACK_W / 2 - PAD_M1_INSET - TONGUE_INTO)
        low, high = edge_metal(placed, port, edge)
        tongue = (min(edge, inner), low, max(edge, inner), high)
        return centre_x, centre_y, tongue

    def top_pad(placed, x):
        """A pad above a shunt bit's A line, which runs along the bit's top edge."""
        line = placed.pin("A")[1]
        top = placed.bbox().top
        centre_y = top + PAD_CLEAR + STACK_H / 2
        tongue = (x - TONGUE_H / 2, line.top - 0.3, x + TONGUE_H / 2,
                  centre_y - STACK_H / 2 + PAD_M1_INSET + TONGUE_INTO)
        return x, centre_y, tongue

    order = design.order
    tees = {weight: f"x{cell_name}" for weight, cell_name in
            ((weight, core.designfile.cell_name(weight, "steered_tee")) for weight in order)}
    dpdts = [f"xdpdt_{position}" for position in core.DPDT_NAMES[:len(order) - 1]]
    tee_w = {weight: drawn[cell_of[tees[weight]]].cell.dbbox().width() for weight in order}
    middle = drawn["dpdt"].cell.dbbox().center().y
    spdt_box = drawn["spdt"].cell.dbbox()

    # INPUT END: pad_in, the 0.5 dB bit, ind_in's pads, spdt_in
    x = 0.0
    node_y = None
    sh0p5 = put("xsh0p5", 0, SPDT_LIFT)
    line_y = port_y(sh0p5, "A")
    if "xpad_in" in instances:
        pad_in = put("xpad_in", 0, 0)
        shift_y = line_y - port_y(pad_in, "Z")
        pad_in = put("xpad_in", 0, shift_y)
        x = pad_in.bbox().right
    sh0p5 = put("xsh0p5", x, SPDT_LIFT)
    sh_box = sh0p5.bbox()
    spdt_x = sh_box.right + PAD_CLEAR + STACK_W + PAD_CLEAR
    spdt_in = put("xspdt_in", spdt_x, SPDT_LIFT)
    z = side_pad(spdt_in, "C", -1, PAD_CLEAR)
    a = top_pad(sh0p5, z[0] - SIDE_BY_SIDE)
    pads["xind_in"] = {"A": a, "Z": z}

    # STEERED BITS
    left = spdt_in
    for index, weight in enumerate(order):
        name = label(weight)
        first, last = index == 0, index + 1 == len(order)
        xr = left.bbox().right
        if last:
            # T on the dpdt's D, the attenuating inductor from the T to spdt_out's P1
            tee = put(tees[weight], xr, 0)
            tee = put(tees[weight], xr, port_y(left, "D") - port_y(tee, "TA"))
            att_a = side_pad(tee, "TB", +1, TEE_CLEAR)
            spdt_x = att_a[0] + SIDE_BY_SIDE + STACK_W / 2 + PAD_CLEAR
            right = put("xspdt_out", spdt_x, SPDT_LIFT, mirror_x=True)
            att_z = side_pad(right, "P1", -1, PAD_CLEAR, hang=-1)
            ref_a = side_pad(left, "C", +1, PAD_CLEAR)
            ref_z = side_pad(right, "P0", -1, PAD_CLEAR, hang=+1)
        else:
            dpdt_x = xr + PAD_CLEAR + STACK_W + PAD_SPACE + STACK_W + TEE_CLEAR + tee_w[weight]
            right = put(dpdts[index], dpdt_x, 0)
            tee = put(tees[weight], 0, 0)
            tee_x = dpdt_x - tee.bbox().width()
            tee = put(tees[weight], tee_x, port_y(right, "B") - port_y(tee, "TB"))
            if first:
                att_a = side_pad(left, "P1", +1, PAD_CLEAR, hang=-1)
                ref_a = side_pad(left, "P0", +1, PAD_CLEAR, hang=+1)
            else:
                att_a = side_pad(left, "D", +1, PAD_CLEAR)
                ref_a = side_pad(left, "C", +1, PAD_CLEAR)
            att_z = side_pad(tee, "TA", -1, TEE_CLEAR)
            ref_z = side_pad(right, "A", -1, PAD_CLEAR)
        pads[f"xind_t{name}_ref"] = {"A": ref_a, "Z": ref_z}
        pads[f"xind_t{name}_att"] = {"A": att_a, "Z": att_z}
        left = right

    # OUTPUT END: ind_out's pads, the 1 dB bit, pad_out
    a = side_pad(left, "C", +1, PAD_CLEAR)
    sh1_x = a[0] + STACK_W / 2 + PAD_CLEAR
    sh1 = put("xsh1", sh1_x, SPDT_LIFT, mirror_x=True)
    z = top_pad(sh1, a[0] + SIDE_BY_SIDE)
    pads["xind_out"] = {"A": a, "Z": z}
    if "xpad_out" in instances:
        pad_out = put("xpad_out", 0, 0)
        put("xpad_out", sh1.bbox().right, port_y(sh1, "A") - port_y(pad_out, "A"))

    # BAND EDGES
    boxes = [placed.bbox() for placed in plan.placed.values()]
    foot = kit.um(min(box.bottom for box in boxes) - KEEPOUT_CLEAR)
    top = kit.um(max(box.top for box in boxes) + KEEPOUT_CLEAR)
    plan.band = (foot, top)

    # SPIRAL GRID: two rows on one pitch, shifted so that the longest jog is least
    rows = {row: [f"x{cell}" for cell in cells] for row, cells in spirals.rows(order).items()}
    geometry = spirals.geometries(spec)
    pitch = spirals.pitch_um(spec)
    offsets = []
    for row, names in rows.items():
        for k, name in enumerate(names):
            centre = (pads[name]["A"][0] + pads[name]["Z"][0]) / 2
            offsets.append(centre - k * pitch)
    origin = kit.um((max(offsets) + min(offsets)) / 2)
    for row, names in rows.items():
        for k, name in enumerate(names):
            plan.spirals[name] = (origin + k * kit.um(pitch), row)
            jog_w = max(JOG_W, geometry[cell_of[name]].w_um)
            plan.leads[cell_of[name]] = _lead_plan(name, pads[name], plan.spirals[name], plan.band, plan, jog_w)
    return plan


def _lead_plan(name, pads, spiral, band, plan, jog_w):
    """Pads in core um into the inductor cell's frame: from the keep-out's bottom centre, y toward the band
    negative, for a cell in the top row (upright) or the bottom row (flipped)."""
    centre_x, row = spiral
    foot, top = band
    edge = top if row == "top" else foot

    def local_y(y):
        return y - edge if row == "top" else edge - y

    def local(point):
        x, y, tongue = point
        tx0, ty0, tx1, ty1 = tongue
        ys = sorted((local_y(ty0), local_y(ty1)))
        return x - centre_x, local_y(y), (tx0 - centre_x, ys[0], tx1 - centre_x, ys[1])

    a, z = local(pads["A"]), local(pads["Z"])
    # both leads jog the same way: the one on that side turns first, so that they never cross
    first_jog = -(1.0 + jog_w / 2)
    second_jog = first_jog - jog_w - JOG_SPACE
    leftward = (a[0] + z[0]) / 2 < 0
    jog_a, jog_z = (first_jog, second_jog) if leftward else (second_jog, first_jog)

    # the tap sits in the band under the spiral, in a free spot that the core picks
    tap_x, tap_y = plan_tap(name, centre_x, row, band, plan)
    return LeadPlan(a=Lead(a[0], a[1], jog_a, a[2], jog_w), z=Lead(z[0], z[1], jog_z, z[2], jog_w),
                    tap_x=tap_x - centre_x, tap_y=local_y(tap_y))


def plan_tap(name, centre_x, row, band, plan):
    """The substrate tap of an inductor: at the band edge under its keep-out, in the widest stretch of
    that edge that no placed cell reaches, so that its VSS riser meets nothing on the way out."""
    foot, top = band
    y = top - TAP_INSET if row == "top" else foot + TAP_INSET
    half = 63.0
    # A cell's risers leave from its gate and supply pins straight to the channel of their side, so beside
    # a cell that the tap's row misses only those pins are taken; a VSS rail on Metal1 takes the whole cell.
    taken = []
    middle = sum(band) / 2
    for placed in plan.placed.values():
        box = placed.bbox()
        if box.bottom - 1.0 < y < box.top + 1.0:
            taken.append((box.left - 2.0, box.right + 2.0))
            continue
        for port in pins_of(placed.drawn):
            if port in RF_PORTS.get(placed.cell, ()):
                continue
            metal, pin = placed.pin(port)
            if (pin.center().y < middle) != (row == "bottom"):
                continue
            taken.append((box.left - 2.0, box.right + 2.0) if metal == METAL1 else (pin.left - 2.0, pin.right + 2.0))
    taken.sort()
    low, high = centre_x - half, centre_x + half
    best, cursor = None, low
    for start, end in taken + [(high, high)]:
        # a gap counts only for its part under the keep-out
        gap = (max(cursor, low), min(start, high))
        if gap[1] > gap[0] and (best is None or gap[1] - gap[0] > best[1] - best[0]):
            best = gap
        cursor = max(cursor, end)
    if best is None or best[1] - best[0] < 4.0:
        raise RuntimeError(f"{name}: no free stretch of the band edge under its keep-out for the tap")
    return kit.um((best[0] + best[1]) / 2), kit.um(y)


# CORE

def draw_inductors(layout, spec, design, plan):
    """Every inductor cell, its leads drawn to the floor plan's pads."""
    found = {}
    for instance in core.instances(design):
        if instance.name not in plan.spirals:
            continue
        geometry = spirals.geometries(spec)[instance.cell]
        found[instance.cell] = draw_inductor(layout, instance.cell, geometry.device, geometry.w_um, geometry.s_um,
                                             geometry.d_um, geometry.turns, plan=plan.leads[instance.cell])
    return found


def _place_inductors(plan, drawn_inductors, design):
    foot, top = plan.band
    cells = {instance.name: instance.cell for instance in core.instances(design)}
    for name, (x, row) in plan.spirals.items():
        drawn = drawn_inductors[cells[name]]
        left, bottom, right, _ = drawn.keepout
        centre = (left + right) / 2
        if row == "top":
            trans = db.DCplxTrans(1.0, 0, False, db.DVector(kit.um(x - centre), kit.um(top - bottom)))
        else:
            trans = db.DCplxTrans(1.0, 0, True, db.DVector(kit.um(x - centre), kit.um(foot + bottom)))
        plan.placed[name] = Placed(name, cells[name], drawn.cell, trans)


def draw_core(layout, spec, design, drawn, plan, drawn_inductors):
    """The core: leaves and inductors placed, gate lines and supplies brought out to its left edge."""
    cell = layout.create_cell(core.CELL)
    d = Drawer(layout, cell)
    _place_inductors(plan, drawn_inductors, design)
    for placed in plan.placed.values():
        cell.insert(db.DCellInstArray(placed.drawn.cell_index(), placed.trans))
    instances = {instance.name: instance for instance in core.instances(design)}
    foot, top = plan.band
    outline = db.DBox()
    for placed in plan.placed.values():
        outline += placed.bbox()
    left_edge = outline.left
    lines = set(core.lines(design))

    # PINS TO BRING OUT: (net, side, metal, x, y) where the riser leaves the leaf
    taps = []
    for name, placed in plan.placed.items():
        pins = pins_of(placed.drawn)
        box_of = {port: box.transformed(placed.trans) for port, (_, box) in pins.items()}
        metal_of = {port: metal for port, (metal, _) in pins.items()}
        if name in plan.spirals:
            row = plan.spirals[name][1]
            box = box_of["VSS"]
            taps.append(("VSS", "top" if row == "top" else "bottom", METAL1, box.center().x,
                         box.center().y))
            continue
        for port, net in instances[name].pins.items():
            if net not in lines and net not in ("VDD", "VSS"):
                continue
            box = box_of[port]
            side = "top" if box.center().y > (foot + top) / 2 else "bottom"
            if metal_of[port] == METAL1:
                # a VSS rail along the cell's foot: a riser near its right end
                x = _rail_riser_x(placed, box)
                taps.append((net, "bottom", METAL1, x, box.center().y))
            else:
                y = box.top if side == "top" else box.bottom
                taps.append((net, side, metal_of[port], box.center().x, y))
                if net == "VSS" and placed.cell == "dpdt":
                    # the strap runs the cell's height, so it also feeds the top channel
                    taps.append((net, "top", METAL2, box.center().x, placed.bbox().top))

    # TRACKS
    channels = {"top": sorted({net for net, side, *_ in taps if side == "top"}, key=_track_order),
                "bottom": sorted({net for net, side, *_ in taps if side == "bottom"}, key=_track_order)}
    track_y = {}
    for side, nets in channels.items():
        for index, net in enumerate(nets):
            offset = CHANNEL_CLEAR + TRACK_W / 2 + index * TRACK_PITCH
            track_y[side, net] = kit.um(top + offset if side == "top" else foot - offset)
    reach = {}
    for net, side, metal, x, y in taps:
        reach[side, net] = max(reach.get((side, net), left_edge), x + RISER_W)
    for (side, net), y in track_y.items():
        d.box(METAL3, left_edge, y - TRACK_W / 2, reach[side, net], y + TRACK_W / 2)

    # RISERS
    for net, side, metal, x, y in taps:
        _riser(d, metal, x, y, track_y[side, net])

    # JOINS: nets with pins on both edges meet left of the band
    band_left = min(placed.bbox().left for name, placed in plan.placed.items() if name not in plan.spirals)
    both = [net for net in channels["top"] if net in channels["bottom"]]
    for index, net in enumerate(both):
        x = kit.um(band_left - JOIN_CLEAR - index * JOIN_PITCH)
        low, high = track_y["bottom", net], track_y["top", net]
        d.box(METAL4, x - TRACK_W / 2, low - TRACK_W / 2, x + TRACK_W / 2, high + TRACK_W / 2)
        for y in (low, high):
            d.via_row(VIA3, VIA3_SIZE, VIA_SPACE, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    # PORTS: supplies and gate lines at the left edge, RF on the end pads' outer ports
    for net in core.lines(design) + ["VDD", "VSS"]:
        side = "bottom" if ("bottom", net) in track_y else "top"
        y = track_y[side, net]
        d.port(net, METAL3, left_edge, y - TRACK_W / 2, left_edge + 0.4, y + TRACK_W / 2)
    for net, (name, port) in _rf_ports(instances).items():
        metal, box = plan.placed[name].pin(port)
        d.port(net, metal, box.left, box.bottom, box.right, box.top, drawn=False)
    return cell


def _track_order(net):
    return (net not in ("VSS", "VDD"), net)


def _rf_ports(instances):
    found = {}
    for name, instance in instances.items():
        for port, net in instance.pins.items():
            if net in core.RF_PORTS:
                found[net] = (name, port)
    return found


def _rail_riser_x(placed, rail):
    """Where a cell's VSS rail drops to the channel: its right end, clear of the cell's own Metal2."""
    layout = placed.drawn.layout()
    metal2 = db.Region(placed.drawn.begin_shapes_rec(layout.layer(*METAL2))).transformed(
        placed.trans.to_itrans(layout.dbu))
    for x in (rail.right - 0.6, rail.left + 0.6, rail.center().x):
        probe = db.DBox(x - 0.5, rail.bottom - 0.5, x + 0.5, rail.top + 0.5).to_itype(layout.dbu)
        if (metal2 & db.Region(probe)).is_empty():
            return kit.um(x)
    raise RuntimeError(f"{placed.name}: no spot on the VSS rail clear of the cell's Metal2 for a riser")


def _riser(d, metal, x, y, track):
    """From a leaf's pin at (x, y) straight to its track, on Metal2, or on the pin's own metal for Metal4
    and Metal5, with the vias down to the track."""
    half = RISER_W / 2
    low, high = min(y, track) - half, max(y, track) + half
    if metal == METAL1:
        d.box(METAL1, x - half, y - half, x + half, y + half)
        d.via1(x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        metal = METAL2
    if metal == METAL2:
        d.box(METAL2, x - half, low, x + half, high)
        d.via2(x - 0.15, track - 0.15, x + 0.15, track + 0.15)
    elif metal == METAL4:
        d.box(METAL4, x - half, low, x + half, high)
        d.via_row(VIA3, VIA3_SIZE, VIA_SPACE, x - 0.15, track - 0.15, x + 0.15, track + 0.15)
    elif metal == METAL5:
        d.box(METAL5, x - half, low, x + half, high)
        d.box(METAL4, x - 0.3, track - 0.3, x + 0.3, track + 0.3)
        d.via_row(VIA4, VIA4_SIZE, VIA_SPACE, x - 0.15, track - 0.15, x + 0.15, track + 0.15)
        d.via_row(VIA3, VIA3_SIZE, VIA_SPACE, x - 0.15, track - 0.15, x + 0.15, track + 0.15)
    else:
        raise RuntimeError(f"no riser from {metal}")


def placements(plan):
    """The record that the connectivity check reads: instance, cell and transform of every leaf."""
    records = []
    for name, placed in plan.placed.items():
        trans = placed.trans
        records.append({"name": name, "cell": placed.cell,
                        "trans": [trans.disp.x, trans.disp.y, round(trans.angle) % 360, trans.is_mirror()]})
    return json.dumps(records, indent=1) + "\n"


def area_um2(cell):
    box = cell.dbbox()
    return box.width() * box.height()


def lead_plans(spec, design):
    """The core's floor plan, from the leaves drawn in a scratch layout: where each inductor's leads end."""
    scratch = kit.new_layout()
    plan = floor_plan(spec, design, draw_leaves(scratch, spec, design))
    plan.placed.clear()
    return plan
