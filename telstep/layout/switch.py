from dataclasses import dataclass

from telstep import devices
from telstep.layout import kit
from telstep.layout.kit import CONT, GATPOLY, METAL1, METAL2, VIA1_SIZE, VIA1_SPACE, Drawer

# FLOOR PLAN, um
RING_TO_ACTIV = 0.62        # nBuLay sits 0.4 inside the ring, and nmosi.b wants Activ 1.24 inside nBuLay
BODY_TAP_W = 0.62
GATE_BAR_DROP = 0.26        # gate finger end to the poly bar
RING_WIDTH = 1.05           # isolbox wellwidth
MARGIN = 1.20               # cell edge to the isolbox: neighbours' isolboxes stay 2.4 apart (NBL.c, NBL.d)
EDGE = 0.30                 # cell edge to the bias resistors
RES_GAP = 0.60              # isolbox to resistor rows, and between rows
RAIL_H = 0.60
BUS_W = 0.80                # RF lines of the composites, and the switch buses' narrowest
STUB_END = 0.25             # G and VDD stubs stop short of the edge, so a mirrored neighbour can't touch them


@dataclass
class Isolbox:
    """One drawn isolbox and the nets that its junctions join, in schematic names."""
    name: str
    body: str
    ring: str
    substrate: str
    l_um: float
    w_um: float
    box: tuple              # outer NWell edge in the cell, um
    pwell_block_um: float = 0.0     # PWell:block ring outside the NWell, the model's xd


@dataclass
class SwitchCell:
    cell: object
    width: float
    height: float
    isolboxes: list
    ports: dict             # port name -> (metal, box)
    rf_y: dict              # RF bus centre heights
    bus_width: float = BUS_W
    buses: dict = None      # RF bus name -> (x0, y0, x1, y1) of its Metal1 and Metal2


def draw_switch(layout, name, width, fingers, length, shunt, bus_width=BUS_W, pwell_block=0.0, compact=False):
    """sw_series (A to Z) or sw_shunt (A to VSS): one nmos in an isolbox, biased through rhigh."""
    finger = width / fingers          # on the PCell's grid: the spec reader refuses other sizes
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)
    ports = {}

    # KIT DEVICES
    nmos = kit.pcell(layout, "nmos", w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
    ptap_body = kit.pcell(layout, "ptap1", w=f"{BODY_TAP_W:g}u", l=f"{finger:g}u")
    rhigh = kit.pcell(layout, "rhigh", w=f"{devices.BIAS_RES_W_UM:g}u", l=f"{devices.BIAS_RES_L_UM:g}u")
    activ_w = max(b.right for b in _layer_boxes(layout, nmos, kit.ACTIV))
    res_len = rhigh.dbbox().height()

    # FLOOR PLAN, inside the ring: body tap, gate contact, transistor
    tap_x = RING_TO_ACTIV
    nx = tap_x + BODY_TAP_W + 0.86
    ny = 0.60 + bus_width + 0.05
    inner_w = nx + activ_w + RING_TO_ACTIV
    inner_h = ny + finger + 0.30 + bus_width + 0.05
    zbus_drop, bar_drop = 0.60, GATE_BAR_DROP
    if compact:
        # The Z bus moves up over the gate bar, both buses reach 0.18 short of the ring's contact patches,
        # and the tap moves 0.2 closer, so the isolbox and its junctions are smaller.
        zbus_drop, bar_drop = 0.20, GATE_BAR_DROP + 0.25
        patch_clear = RING_WIDTH / 2 - 0.16 - 0.19
        nx = tap_x + BODY_TAP_W + 0.66
        ny = zbus_drop + bus_width - patch_clear
        inner_w = nx + activ_w + RING_TO_ACTIV
        inner_h = ny + finger + 0.30 + bus_width - patch_clear
    box_l = kit.um(inner_w + 2 * RING_WIDTH)
    box_w = kit.um(inner_h + 2 * RING_WIDTH)

    # below the isolbox: three rows of bias resistors, then the VSS rail
    row_pitch = 0.90 + RES_GAP
    row3_y = RAIL_H + RES_GAP + 0.45
    row2_y = row3_y + row_pitch
    row1_y = row2_y + row_pitch
    ix = MARGIN + RING_WIDTH
    iy = row1_y + 0.45 + RES_GAP + RING_WIDTH
    body_x = ix + tap_x + BODY_TAP_W / 2
    ring_contact_x = ix + inner_w - 0.4
    ring_x = max(ring_contact_x, body_x + 0.5 + res_len + 0.8)
    cell_w = max(ix + inner_w + RING_WIDTH + MARGIN, ring_x + 0.15 + (1.3 if shunt else 0) + EDGE)
    cell_h = iy + inner_h + RING_WIDTH + MARGIN

    # A PWell:block ring lowers the nBuLay to substrate sidewall capacitance, the largest term of the
    # junctions' load on the RF nodes. It runs out to the cell edge, so abutted neighbours' rings merge
    # (a gap between them would break NW.b1).
    if pwell_block and abs(pwell_block - MARGIN) > 1e-9:
        raise ValueError(f"{name}: a PWell:block ring must reach the cell edge, {MARGIN:g} um, not {pwell_block:g}")
    iso = kit.pcell(layout, "isolbox", l=f"{box_l:g}u", w=f"{box_w:g}u", cont_ring="nil",
                    pwell_w=f"{pwell_block:g}u")
    d.place(iso, ix, iy)

    # TRANSISTOR
    tx, ty = ix + nx, iy + ny
    inst = d.place(nmos, tx, ty)
    gates = d.shapes_of(inst, GATPOLY)
    strips = [b for b in d.shapes_of(inst, METAL1) if b.height() > finger * 0.5]
    if len(gates) != fingers or len(strips) != fingers + 1:
        raise RuntimeError(f"{name}: nmos PCell gave {len(gates)} gates and {len(strips)} strips")

    # The gate bar is contacted at its left end only, so the source strips can cross it on Metal1.
    # Its resistance does not matter behind the gate's rhigh of 14.5 kOhm or more.
    bar_y0, bar_y1 = ty - bar_drop - 0.30, ty - bar_drop
    for g in gates:
        d.box(GATPOLY, g.left, bar_y1 - 0.01, g.right, g.bottom + 0.01)
    pad_x0 = tx - 0.62
    d.box(GATPOLY, pad_x0, bar_y0, gates[-1].right, bar_y1)
    d.box(CONT, pad_x0 + 0.07, bar_y0 + 0.07, pad_x0 + 0.23, bar_y0 + 0.23)
    gate_x0, gate_x1 = pad_x0, pad_x0 + 0.30
    d.box(METAL1, gate_x0, bar_y0 + 0.02, gate_x1, bar_y1 - 0.02)

    # drains up to the A bus, sources down to the Z bus, all on Metal1
    drains, sources = strips[0::2], strips[1::2]
    abus_y0, abus_y1 = ty + finger + 0.30, ty + finger + 0.30 + bus_width
    for s in drains:
        d.box(METAL1, s.left, s.top - 0.01, s.right, abus_y0 + 0.05)
    # a shunt's A bus runs through to both edges, so the RF line passes over it
    abus_x1 = cell_w if shunt else drains[-1].right
    _bus(d, 0, abus_y0, abus_x1, abus_y1)
    ports["A"] = (METAL1, (0, abus_y0, 0.5, abus_y1))

    zbus_y0, zbus_y1 = ty - zbus_drop - bus_width, ty - zbus_drop
    for s in sources:
        d.box(METAL1, s.left, zbus_y1 - 0.05, s.right, s.bottom + 0.01)

    # BODY TAP
    tap = d.place(ptap_body, ix + tap_x, ty)
    tap_m1 = d.shapes_of(tap, METAL1)[0]

    # BIAS RESISTORS: gate, ring and body, one a row
    rg_l, rg_r = _place_res(d, rhigh, body_x + 0.5, row1_y)
    rr_l, rr_r = _place_res(d, rhigh, ring_x + 0.15 - res_len, row2_y)
    rb_l, rb_r = _place_res(d, rhigh, body_x - 0.25, row3_y)

    # gate: contact pad -> drop -> rg left head; rg right head -> G on Metal2 to the bottom edge
    d.box(METAL1, gate_x0, rg_l.bottom, gate_x1, bar_y1 - 0.02)
    d.box(METAL1, rg_l.left, rg_l.bottom, gate_x1, rg_l.top)
    d.via1(rg_r.left + 0.02, rg_r.bottom + 0.035, rg_r.right - 0.02, rg_r.top - 0.035)
    d.box(METAL2, rg_r.left, STUB_END, rg_r.right, rg_r.top)
    ports["G"] = (METAL2, (rg_r.left, STUB_END, rg_r.right, STUB_END + 0.4))

    # body: tap -> drop past the gate row -> rb left head; rb right head -> VSS rail
    d.box(METAL1, body_x - 0.15, rb_l.bottom, body_x + 0.15, tap_m1.top)
    d.box(METAL1, rb_l.left, rb_l.bottom, body_x + 0.15, rb_l.top)
    d.box(METAL1, rb_r.left, 0, rb_r.right, rb_r.top)

    # ring: contacts at the bottom right -> rr right head; rr left head -> VDD on Metal2
    ring_cy = iy - RING_WIDTH / 2
    for k in range(2):
        y = ring_cy - 0.08
        cx = ring_contact_x
        d.box(CONT, cx - 0.25 + k * 0.34, y, cx - 0.09 + k * 0.34, y + 0.16)
    d.box(METAL1, ring_contact_x - 0.28, ring_cy - 0.13, ring_contact_x + 0.28, ring_cy + 0.13)
    jog_y = iy - RING_WIDTH - RES_GAP / 2
    d.box(METAL1, ring_contact_x - 0.15, jog_y - 0.15, ring_contact_x + 0.15, ring_cy + 0.13)
    d.box(METAL1, ring_contact_x - 0.15, jog_y - 0.15, ring_x + 0.15, jog_y + 0.15)
    d.box(METAL1, ring_x - 0.15, rr_r.bottom, ring_x + 0.15, jog_y + 0.15)
    d.box(METAL1, rr_r.left, rr_r.bottom, ring_x + 0.15, rr_r.top)
    d.via1(rr_l.left + 0.02, rr_l.bottom + 0.035, rr_l.right - 0.02, rr_l.top - 0.035)
    d.box(METAL2, rr_l.left, STUB_END, rr_l.right, rr_l.top)
    ports["VDD"] = (METAL2, (rr_l.left, STUB_END, rr_l.right, STUB_END + 0.4))

    # latch-up rule LU.d wants a contact within 6 um of every point of the ring's Activ,
    # so unwired contact patches sit along the ring away from the Metal1 crossings
    crossings = {"bottom": [gate_x0 + 0.15, body_x, ring_contact_x], "left": [(abus_y0 + abus_y1) / 2],
                 "right": [(zbus_y0 + zbus_y1) / 2, (abus_y0 + abus_y1) / 2], "top": []}
    for side, x, y in _ring_sites(ix - RING_WIDTH / 2, iy - RING_WIDTH / 2,
                                  ix + inner_w + RING_WIDTH / 2, iy + inner_h + RING_WIDTH / 2, 5.0):
        along = x if side in ("bottom", "top") else y
        if any(abs(along - c) < 1.0 for c in crossings[side]):
            continue
        d.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        d.box(METAL1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    # SUBSTRATE TAP AND VSS RAIL
    # the tap sits on the cell edge, so it merges with a mirrored neighbour's (Act.b, pSD.b)
    ptap_sub = kit.pcell(layout, "ptap1", w="2u", l="0.5u")
    d.place(ptap_sub, body_x + 1.5, 0)
    d.box(METAL1, 0, 0, cell_w, RAIL_H)
    ports["VSS"] = (METAL1, (0, 0, cell_w, RAIL_H))

    buses = {"A": (0, abus_y0, abus_x1, abus_y1)}
    if shunt:
        # Z bus to the VSS rail on Metal2, outside the ring drop
        zx = cell_w - EDGE - BUS_W
        _bus(d, sources[0].left, zbus_y0, zx + BUS_W, zbus_y1)
        d.box(METAL2, zx, 0, zx + BUS_W, zbus_y1)
        d.via1(zx + 0.06, 0.05, zx + BUS_W - 0.06, RAIL_H - 0.05)
    else:
        _bus(d, sources[0].left, zbus_y0, cell_w, zbus_y1)
        ports["Z"] = (METAL1, (cell_w - 0.5, zbus_y0, cell_w, zbus_y1))
        buses["Z"] = (sources[0].left, zbus_y0, cell_w, zbus_y1)

    for port, (metal, box) in ports.items():
        d.port(port, metal, *box)

    outer = (kit.um(ix - RING_WIDTH), kit.um(iy - RING_WIDTH), kit.um(ix - RING_WIDTH + box_l), kit.um(iy - RING_WIDTH + box_w))
    record = Isolbox(name="iso", body="body", ring="ring", substrate="VSS", l_um=box_l, w_um=box_w, box=outer,
                     pwell_block_um=pwell_block)
    return SwitchCell(cell=cell, width=cell_w, height=cell_h, isolboxes=[record], ports=ports,
                      rf_y={"A": (abus_y0 + abus_y1) / 2, "Z": (zbus_y0 + zbus_y1) / 2}, bus_width=bus_width,
                      buses={name: tuple(kit.um(v) for v in box) for name, box in buses.items()})


def _bus(d, x0, y0, x1, y1):
    """A strapped RF bus whose Via1 rows stay at three, since V1.b1 widens the spacing of larger arrays."""
    d.box(METAL1, x0, y0, x1, y1)
    d.box(METAL2, x0, y0, x1, y1)
    rows_h = min(y1 - y0 - 0.12, 3 * VIA1_SIZE + 2 * VIA1_SPACE + 0.1)
    middle = (y0 + y1) / 2
    d.via1(x0 + 0.06, middle - rows_h / 2, x1 - 0.06, middle + rows_h / 2)


def _ring_sites(x0, y0, x1, y1, pitch):
    """(side, x, y) along a rectangle, corners included, no further apart than pitch."""
    sites = {}
    for side, (ax, ay), (bx, by) in (("bottom", (x0, y0), (x1, y0)), ("right", (x1, y0), (x1, y1)),
                                     ("top", (x1, y1), (x0, y1)), ("left", (x0, y1), (x0, y0))):
        length = abs(bx - ax) + abs(by - ay)
        n = max(1, int(length / pitch + 0.999))
        for k in range(n + 1):
            t = k / n
            point = (kit.um(ax + (bx - ax) * t), kit.um(ay + (by - ay) * t))
            sites.setdefault(point, side)
    return sorted((side, x, y) for (x, y), side in sites.items())


def _layer_boxes(layout, cell, spec):
    import klayout.db as db
    region = db.Region(cell.begin_shapes_rec(layout.layer(*spec)))
    return [p.bbox().to_dtype(layout.dbu) for p in region.merged().each()]


def _place_res(d, rhigh, x_left, y_centre):
    """Lay an rhigh along x, its left end at x_left; return its (left, right) Metal1 heads."""
    box = rhigh.dbbox()
    # R270 maps the PCell's y (length) onto x
    x = x_left - box.bottom
    y = y_centre + (box.left + box.right) / 2
    inst = d.place(rhigh, x, y, rotation=270)
    heads = d.shapes_of(inst, METAL1)
    heads.sort(key=lambda b: b.left)
    return heads[0], heads[1]
