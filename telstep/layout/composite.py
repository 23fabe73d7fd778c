from dataclasses import dataclass, field, replace

import klayout.db as db

from telstep.layout import kit
from telstep.layout.kit import (METAL1, METAL2, METAL3, METAL4, METAL5, VIA1, VIA1_SIZE, VIA2, VIA2_SIZE, VIA3,
                                VIA3_SIZE, VIA4, VIA4_SIZE, Drawer)
from telstep.layout.switch import BUS_W, RAIL_H, STUB_END

GAP = 0.0                   # switch cells keep their isolboxes 1.2 inside their edges
STRAP_COLUMN = 1.4          # VSS (Metal2) and VDD (Metal4) straps at the spdt's right edge
RISER_W = 0.5               # Metal5 gate risers of the dpdt's middle rows
RISER_LIFT = 3.0            # rail edge to the riser's via stack on the gate stub
M1_SPACE = 0.22             # beside a line wider than 0.3 um over more than 1 um (M1.e)
M2_SPACE = 0.25
ARRAY_SPACE = 0.29          # Via1 and Via2 in arrays of more than three rows and columns (V1.b1, V2.b1)

# RF LINES, um
JOIN_W = 8.0                # Metal2 plate that joins the facing buses of a pair of rows
JOG_W = 2.4                 # spdt: series Z bus to the shunt's bus, in the cells' margins
WIDEN_CLEAR = 0.15          # a widened shunt bus to the cell edge that a neighbour's widening faces
RUN_M1_CLEAR = 0.3          # a widened shunt bus's Metal1 to the shunt's isolbox

# DPDT, um
TRUNK_W = 2.4               # C and D trunks
TRUNK_GAP = 0.3             # a trunk to the series column, where the rows' rails end
TRUNK_SPACE = 0.5
CROSS_W = 3.2               # the AD row's line under the C trunk
C_LIFT = 1.6                # the C port above the middle of its trunk, to leave room for the crossing
VSS_X = 1.2                 # Metal3 VSS strap and Metal4 VDD strap in the series column, from its left edge
VDD_X = 2.2
SUPPLY_W = 0.5
SHUNT_TIE_X = 1.0           # a middle shunt's Metal1 tie to the edge rail, in from its right edge


@dataclass
class Placed:
    """A switch cell placed in a composite, with its local-to-composite transform."""
    name: str
    switch: object
    trans: object

    def box(self, local):
        return db.DBox(*local).transformed(self.trans)

    def y(self, bus):
        return self.trans.trans(db.DPoint(0, self.switch.rf_y[bus])).y

    def bbox(self):
        return db.DBox(0, 0, self.switch.width, self.switch.height).transformed(self.trans)


def place(d, name, switch, x, y0, flip_x=False, flip_y=False):
    """Place a switch with its bounding box at (x, y0), turned left to right and upside down as asked."""
    corner = db.DVector(kit.um(x + (switch.width if flip_x else 0)), kit.um(y0 + (switch.height if flip_y else 0)))
    trans = db.DCplxTrans(1.0, 180 if flip_x else 0, flip_x != flip_y, corner)
    d.cell.insert(db.DCellInstArray(switch.cell.cell_index(), trans))
    return Placed(name, switch, trans)


def place_switch(d, name, switch, x, row_y0, row_h, mirrored):
    """Place a switch with its rail on the row's outer edge: bottom, or top when mirrored."""
    if mirrored:
        trans = db.DCplxTrans(1.0, 0, True, db.DVector(kit.um(x), kit.um(row_y0 + row_h)))
    else:
        trans = db.DCplxTrans(1.0, 0, False, db.DVector(kit.um(x), kit.um(row_y0)))
    d.cell.insert(db.DCellInstArray(switch.cell.cell_index(), trans))
    return Placed(name, switch, trans)


def _rf_v(d, x, y0, y1):
    d.strapped(x - BUS_W / 2, min(y0, y1) - BUS_W / 2, x + BUS_W / 2, max(y0, y1) + BUS_W / 2)


def _supplies(d, placed, width, rails):
    """Rails across the whole width, VDD bus on Metal4 over each, straps at the right edge.
    VDD stays off Metal2 and Metal3, which carry the RF lines and trunks."""
    x0, x1 = width, width + STRAP_COLUMN
    vss_x, vdd_x = x0 + 0.25, x0 + 0.85
    for y0 in rails:
        d.box(METAL1, 0, y0, x1, y0 + RAIL_H)
        d.via1(vss_x, y0 + 0.05, vss_x + 0.4, y0 + RAIL_H - 0.05)
        d.box(METAL4, 0, y0, x1, y0 + RAIL_H)
    d.box(METAL2, vss_x, min(rails), vss_x + 0.4, max(rails) + RAIL_H)
    d.box(METAL4, vdd_x, min(rails), vdd_x + 0.4, max(rails) + RAIL_H)

    # every VDD stub reaches the bus through Via2
    for p in placed:
        _stub_stack(d, p)
    d.port("VSS", METAL2, vss_x, min(rails), vss_x + 0.4, min(rails) + RAIL_H)
    d.port("VDD", METAL4, vdd_x, min(rails), vdd_x + 0.4, min(rails) + RAIL_H)


def _gate_ports(d, placed, names):
    for p in placed:
        metal, local = p.switch.ports["G"]
        box = p.box(local)
        d.port(names[p.name], metal, box.left, box.bottom, box.right, box.top)


def isolbox_records(placed):
    records = []
    for p in placed:
        for iso in p.switch.isolboxes:
            outer = p.box(iso.box)
            records.append(replace(iso, name=f"{p.name}_{iso.name}", body=f"{p.name}_{iso.body}",
                                   ring=f"{p.name}_{iso.ring}",
                                   box=tuple(kit.um(v) for v in (outer.left, outer.bottom, outer.right, outer.top))))
    return records


@dataclass
class Composite:
    cell: object
    width: float
    height: float
    isolboxes: list
    rf_y: dict = field(default_factory=dict)    # RF line centres at the cell's edges


def draw_spdt(layout, series, shunt):
    """C to P0 (upper row, mirrored) or P1 (lower row), a shunt at each throw."""
    cell = layout.create_cell("spdt")
    d = Drawer(layout, cell)
    row_h = max(series.height, shunt.height)
    shunt_x = series.width + GAP
    width = shunt_x + shunt.width

    x0 = place_switch(d, "x0", series, 0, row_h, row_h, True)
    xs0 = place_switch(d, "xs0", shunt, shunt_x, row_h, row_h, True)
    x1 = place_switch(d, "x1", series, 0, 0, row_h, False)
    xs1 = place_switch(d, "xs1", shunt, shunt_x, 0, row_h, False)
    placed = [x0, xs0, x1, xs1]

    # C: a bar at the left edge for the pin, and a Metal2 plate over the facing rings that joins the two A buses
    c_low, c_high = x1.y("A"), x0.y("A")
    _rf_v(d, BUS_W / 2, c_low, c_high)
    _join(d, x0.box(series.buses["A"]), x1.box(series.buses["A"]))
    d.port("C", METAL1, 0, (c_low + c_high) / 2 - 0.2, 0.4, (c_low + c_high) / 2 + 0.2)

    # each throw: series Z to the shunt's bus over the cells' margins, and on through the widened shunt
    for sw, sh, port in ((x0, xs0, "P0"), (x1, xs1, "P1")):
        y0, y1 = sorted((sw.y("Z"), sh.y("A")))
        _trunk(d, series.width - JOG_W / 2, y0 - series.bus_width / 2, series.width + JOG_W / 2,
               y1 + series.bus_width / 2)
        _widen(d, sh, shunt, WIDEN_CLEAR)
        y = sh.y("A")
        d.box(METAL1, width - 0.3, y - shunt.bus_width / 2, width + STRAP_COLUMN, y + shunt.bus_width / 2)
        d.port(port, METAL1, width + STRAP_COLUMN - 0.4, y - 0.2, width + STRAP_COLUMN, y + 0.2)

    _supplies(d, placed, width, [0, 2 * row_h - RAIL_H])
    _gate_ports(d, placed, {"x0": "G0", "x1": "G1", "xs0": "GS0", "xs1": "GS1"})
    return Composite(cell, width + STRAP_COLUMN, 2 * row_h, isolbox_records(placed))


def draw_dpdt(layout, series, shunt):
    """Rows AC, AD, BC, BD from the top, mirrored in pairs so that the A buses of the upper pair and the B buses
    of the lower pair face each other and join over a Metal2 plate. C and D gather on two trunks in the right
    channel, and the shunts of C and D sit at the middle of their trunks, so that every path takes about half a
    trunk. The AD row's line crosses the C trunk on Metal1, where the trunk is Metal2 alone."""
    cell = layout.create_cell("dpdt")
    d = Drawer(layout, cell)
    row_h = max(series.height, shunt.height)
    bus = series.bus_width
    xs = shunt.width
    xr = xs + series.width
    cx0 = xr + TRUNK_GAP
    cx1 = cx0 + TRUNK_W
    dx0 = cx1 + TRUNK_SPACE
    dx1 = dx0 + TRUNK_W
    xc = dx1 + TRUNK_GAP
    width = xc + shunt.width
    height = 4 * row_h

    # SWITCHES
    rows = {}
    for k, name in enumerate(("xac", "xad", "xbc", "xbd")):
        rows[name] = place(d, name, series, xs, (3 - k) * row_h, flip_y=k % 2 == 0)
    c_rows = (rows["xac"], rows["xbc"])
    d_rows = (rows["xad"], rows["xbd"])
    c_y = sum(p.y("Z") for p in c_rows) / 2 + C_LIFT
    d_y = sum(p.y("Z") for p in d_rows) / 2
    lift = shunt.rf_y["A"]
    xsa = place(d, "xsa", shunt, 0, 3 * row_h, flip_y=True)
    xsb = place(d, "xsb", shunt, 0, 0)
    xsc = place(d, "xsc", shunt, xc, kit.um(c_y - (row_h - lift)), flip_y=True)
    xsd = place(d, "xsd", shunt, xc, kit.um(d_y - lift))
    placed = list(rows.values()) + [xsa, xsb, xsc, xsd]

    # A AND B: each corner shunt's bus runs on into its upper row's bus
    for port, sh, pair in (("A", xsa, ("xac", "xad")), ("B", xsb, ("xbc", "xbd"))):
        _join(d, *(rows[name].box(series.buses["A"]) for name in pair))
        _widen(d, sh, shunt)
        y = sh.y("A")
        d.port(port, METAL1, 0, y - 0.2, 0.4, y + 0.2)

    # C AND D TRUNKS
    c_lo = min(p.y("Z") for p in c_rows) - bus / 2
    c_hi = max(p.y("Z") for p in c_rows) + bus / 2
    d_lo = min(p.y("Z") for p in d_rows) - bus / 2
    d_hi = c_y - bus / 2 - TRUNK_SPACE
    cross_y = rows["xad"].y("Z")
    gap = CROSS_W / 2 + M1_SPACE
    _trunk(d, cx0, c_lo, cx1, cross_y - gap)
    d.box(METAL2, cx0, cross_y - gap, cx1, cross_y + gap)
    _trunk(d, cx0, cross_y + gap, cx1, c_hi)
    _trunk(d, dx0, d_lo, dx1, d_hi)

    # lines from the rows and to the shunts, and the AD row's line under the C trunk
    for p in c_rows:
        _line(d, xr, cx0, p.y("Z"), bus)
    _line(d, xr, dx0, rows["xbd"].y("Z"), bus)
    _line(d, cx1, xc, c_y, bus)
    _line(d, dx1, xc, d_y, bus)
    d.box(METAL2, xr, cross_y - bus / 2, cx0 - M2_SPACE, cross_y + bus / 2)
    d.box(METAL1, xr, cross_y - CROSS_W / 2, dx0, cross_y + CROSS_W / 2)

    for p in (xsc, xsd):
        _widen(d, p, shunt)
    for port, y in (("C", c_y), ("D", d_y)):
        d.port(port, METAL1, width - 0.4, y - 0.2, width, y + 0.2)

    # SUPPLIES AND GATES
    _dpdt_supplies(d, rows, (xsa, xsb), (xsc, xsd), width, height, xs)
    names = {"xac": "GAC", "xbd": "GBD", "xsa": "GSA", "xsb": "GSB"}
    _gate_ports(d, [p for p in placed if p.name in names], names)
    _gate_to_edge(d, xsc, height, "GSC")
    _gate_to_edge(d, xsd, 0, "GSD")
    _riser(d, rows["xad"], height, "GAD")
    _riser(d, rows["xbc"], 0, "GBC")
    return Composite(cell, width, height, isolbox_records(placed))


def _join(d, one, other):
    """Metal2 over the rings between two facing buses, JOIN_W along them from their common left end."""
    top, bottom = (one, other) if one.center().y > other.center().y else (other, one)
    x0 = max(top.left, bottom.left)
    d.box(METAL2, x0, bottom.top, min(top.right, bottom.right, x0 + JOIN_W), top.bottom)


def _widen(d, p, shunt, clear=0.0):
    """Metal2 beside a shunt's bus on the side away from its rail, out to the cell's edge less `clear`, and
    Metal1 where the isolbox leaves room, so that the line through the shunt is wider than its bus."""
    bus = p.box(shunt.buses["A"])
    cell = p.bbox()
    iso = p.box(shunt.isolboxes[0].box)
    if cell.top - bus.top < bus.bottom - cell.bottom:
        y0, y1 = bus.top, cell.top - clear
    else:
        y0, y1 = cell.bottom + clear, bus.bottom
    d.box(METAL2, bus.left, y0, bus.right, y1)
    d.box(METAL1, iso.right + RUN_M1_CLEAR, y0, bus.right, y1)


def _trunk(d, x0, y0, x1, y1):
    """Metal1 and Metal2 with Via1 all along, at the spacing that V1.b1 asks of large arrays."""
    d.box(METAL1, x0, y0, x1, y1)
    d.box(METAL2, x0, y0, x1, y1)
    d.via_row(VIA1, VIA1_SIZE, ARRAY_SPACE, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)


def _line(d, x0, x1, y, width):
    """A horizontal RF line on Metal1 and Metal2, joined by the vias of the buses at its ends."""
    d.box(METAL1, x0, y - width / 2, x1, y + width / 2)
    d.box(METAL2, x0, y - width / 2, x1, y + width / 2)


def _stub_stack(d, p, extend_to=None):
    """VDD stub of a placed switch up to the Metal4 bus over a rail: Metal2, a Metal3 pad, Via2 and Via3.
    With extend_to, the stub first runs on Metal2 to that rail's centre."""
    metal, local = p.switch.ports["VDD"]
    stub = p.box(local)
    if extend_to is not None:
        y = extend_to
        d.box(METAL2, stub.left, min(stub.bottom, y - 0.2), stub.right, max(stub.top, y + 0.2))
        stub = db.DBox(stub.left, y - 0.2, stub.right, y + 0.2)
    d.box(METAL2, stub.left, stub.bottom, stub.right, stub.top)
    d.box(METAL3, stub.left - 0.07, stub.bottom, stub.right + 0.07, stub.top)
    d.via2(stub.left + 0.02, stub.bottom + 0.02, stub.right - 0.02, stub.top - 0.02)
    d.via3(stub.left + 0.02, stub.bottom + 0.02, stub.right - 0.02, stub.top - 0.02)


def _dpdt_supplies(d, rows, corner_shunts, middle_shunts, width, height, xs):
    """VSS rails along the top and bottom edges, the middle rows' rails joined to them by a Metal3 strap, VDD
    buses on Metal4 over every row rail and a Metal4 strap; the middle shunts reach the edge rails on their own."""
    d.box(METAL1, 0, 0, width, RAIL_H)
    d.box(METAL1, 0, height - RAIL_H, width, height)
    d.box(METAL4, 0, 0, width, RAIL_H)
    d.box(METAL4, 0, height - RAIL_H, width, height)
    # the rows' own rails, the shared middle one once
    rails = [p.box(p.switch.ports["VSS"][1]) for p in rows.values()]
    merged = []
    for y0, y1 in sorted((rail.bottom, rail.top) for rail in rails):
        if merged and y0 <= merged[-1][1] + 1e-6:
            merged[-1] = (merged[-1][0], max(merged[-1][1], y1))
        else:
            merged.append((y0, y1))
    row_box = rows["xac"].bbox()
    for y0, y1 in merged:
        d.box(METAL4, row_box.left, y0, row_box.right, y1)

    # VSS strap: Via1 and Via2 on every rail; Metal2 pads at both edges for the core's risers
    vss_x = xs + VSS_X
    d.box(METAL3, vss_x - SUPPLY_W / 2, 0, vss_x + SUPPLY_W / 2, height)
    for y0, y1 in merged:
        d.box(METAL2, vss_x - 0.2, y0 + 0.05, vss_x + 0.2, y1 - 0.05)
        d.via1(vss_x - 0.2, y0 + 0.05, vss_x + 0.2, y1 - 0.05)
        d.via2(vss_x - 0.2, y0 + 0.05, vss_x + 0.2, y1 - 0.05)
    vdd_x = xs + VDD_X
    d.box(METAL4, vdd_x - SUPPLY_W / 2, 0, vdd_x + SUPPLY_W / 2, height)

    for p in list(rows.values()) + list(corner_shunts):
        _stub_stack(d, p)

    # middle shunts: rail to the edge rail on Metal1 beside the cell, VDD stub along Metal2
    for p in middle_shunts:
        rail = p.box(p.switch.ports["VSS"][1])
        up = rail.center().y > p.y("A")
        edge_rail = (height - RAIL_H / 2) if up else RAIL_H / 2
        x0 = rail.right - SHUNT_TIE_X
        d.box(METAL1, x0, min(rail.center().y, edge_rail), x0 + 0.6, max(rail.center().y, edge_rail))
        _stub_stack(d, p, extend_to=edge_rail)

    d.port("VSS", METAL2, vss_x - 0.2, 0.05, vss_x + 0.2, RAIL_H - 0.05)
    d.port("VDD", METAL4, vdd_x - SUPPLY_W / 2, 0, vdd_x + SUPPLY_W / 2, RAIL_H)


def _gate_to_edge(d, placed, edge_y, name):
    """A gate stub carried on Metal2 to the cell's edge at edge_y, where its pin stops STUB_END short."""
    metal, local = placed.switch.ports["G"]
    stub = placed.box(local)
    up = edge_y > stub.center().y
    pin_y = edge_y - STUB_END if up else edge_y + STUB_END
    d.box(METAL2, stub.left, min(stub.bottom, pin_y), stub.right, max(stub.top, pin_y))
    d.port(name, METAL2, stub.left, pin_y - 0.4 if up else pin_y, stub.right, pin_y if up else pin_y + 0.4)


def _riser(d, placed, edge_y, name):
    """Via stack on a gate stub, clear of the rail, and a Metal5 line from it to the cell edge at edge_y."""
    metal, local = placed.switch.ports["G"]
    port = placed.box(local)
    stub = [box for box in d.shapes_of_cell(placed.switch.cell, METAL2) if box.overlaps(db.DBox(*local))]
    if len(stub) != 1:
        raise RuntimeError(f"{placed.name}: found {len(stub)} Metal2 gate stubs")
    stub = placed.box((stub[0].left, stub[0].bottom, stub[0].right, stub[0].top))
    rail_y = (port.bottom + port.top) / 2
    toward = 1 if edge_y > rail_y else -1
    along = 1 if stub.center().y > rail_y else -1
    y = rail_y + along * RISER_LIFT
    if not stub.bottom + 0.3 < y < stub.top - 0.3:
        raise RuntimeError(f"{placed.name}: the gate stub is too short for the riser")
    centre = (stub.left + stub.right) / 2
    x0, x1 = min(stub.left, centre - 0.25), max(stub.right, centre + 0.25)
    y0, y1 = y - 0.3, y + 0.3
    for metal, via, size in ((METAL3, VIA2, VIA2_SIZE), (METAL4, VIA3, VIA3_SIZE), (METAL5, VIA4, VIA4_SIZE)):
        d.box(metal, x0, y0, x1, y1)
        d.via_row(via, size, 0.22, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
    d.box(METAL5, centre - RISER_W / 2, min(y0, edge_y), centre + RISER_W / 2, max(y1, edge_y))
    d.port(name, METAL5, centre - RISER_W / 2, edge_y - 0.4 if toward > 0 else edge_y,
           centre + RISER_W / 2, edge_y if toward > 0 else edge_y + 0.4)
