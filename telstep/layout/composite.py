from dataclasses import dataclass, field, replace

import klayout.db as db

from telstep.layout import kit
from telstep.layout.kit import (METAL1, METAL2, METAL3, METAL4, METAL5, VIA2, VIA2_SIZE, VIA3, VIA3_SIZE, VIA4,
                                VIA4_SIZE, Drawer)
from telstep.layout.switch import BUS_W, RAIL_H

GAP = 0.0                   # switch cells keep their isolboxes 1.2 inside their edges
TRUNK_GAP = 2.2             # right of the dpdt series column, for the two RF trunks
TRUNK_W = 1.0
STRAP_COLUMN = 1.4          # VSS (Metal2) and VDD (Metal3) straps at the right edge
RISER_W = 0.5               # Metal5 gate risers of the dpdt's middle rows
RISER_LIFT = 3.0            # rail edge to the riser's via stack on the gate stub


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

    def left(self):
        return self.trans.disp.x

    def right(self):
        return self.trans.disp.x + self.switch.width


def place_switch(d, name, switch, x, row_y0, row_h, mirrored):
    """Place a switch with its rail on the row's outer edge: bottom, or top when mirrored."""
    if mirrored:
        trans = db.DCplxTrans(1.0, 0, True, db.DVector(kit.um(x), kit.um(row_y0 + row_h)))
    else:
        trans = db.DCplxTrans(1.0, 0, False, db.DVector(kit.um(x), kit.um(row_y0)))
    d.cell.insert(db.DCellInstArray(switch.cell.cell_index(), trans))
    return Placed(name, switch, trans)


def _rf_h(d, x0, x1, y):
    d.strapped(min(x0, x1), y - BUS_W / 2, max(x0, x1), y + BUS_W / 2)


def _rf_v(d, x, y0, y1):
    d.strapped(x - BUS_W / 2, min(y0, y1) - BUS_W / 2, x + BUS_W / 2, max(y0, y1) + BUS_W / 2)


def _plain_h(d, x0, x1, y):
    """Metal1 alone, where the line passes under a Metal2 strap or trunk."""
    d.box(METAL1, min(x0, x1), y - BUS_W / 2, max(x0, x1), y + BUS_W / 2)


def _trunk(d, x, y0, y1):
    """Metal2 and Metal3 with Via2 along; lines join it on Metal2."""
    y0, y1 = min(y0, y1) - BUS_W / 2, max(y0, y1) + BUS_W / 2
    d.box(METAL2, x - TRUNK_W / 2, y0, x + TRUNK_W / 2, y1)
    d.box(METAL3, x - TRUNK_W / 2, y0, x + TRUNK_W / 2, y1)
    d.via2(x - TRUNK_W / 2 + 0.06, y0 + 0.06, x + TRUNK_W / 2 - 0.06, y1 - 0.06)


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
        metal, local = p.switch.ports["VDD"]
        stub = p.box(local)
        d.box(METAL2, stub.left, stub.bottom, stub.right, stub.top)
        d.box(METAL3, stub.left - 0.07, stub.bottom, stub.right + 0.07, stub.top)
        d.via2(stub.left + 0.02, stub.bottom + 0.02, stub.right - 0.02, stub.top - 0.02)
        d.via3(stub.left + 0.02, stub.bottom + 0.02, stub.right - 0.02, stub.top - 0.02)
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

    # C joins the two A buses at the left edge
    c_low, c_high = x1.y("A"), x0.y("A")
    _rf_v(d, BUS_W / 2, c_low, c_high)
    d.port("C", METAL1, 0, (c_low + c_high) / 2 - 0.2, 0.4, (c_low + c_high) / 2 + 0.2)

    # each throw: series Z up to the shunt's A bus, which runs on to the right edge
    for sw, sh, port in ((x0, xs0, "P0"), (x1, xs1, "P1")):
        _rf_v(d, series.width, sw.y("Z"), sh.y("A"))
        _plain_h(d, width - 0.3, width + STRAP_COLUMN, sh.y("A"))
        y = sh.y("A")
        d.port(port, METAL1, width + STRAP_COLUMN - 0.4, y - 0.2, width + STRAP_COLUMN, y + 0.2)

    _supplies(d, placed, width, [0, 2 * row_h - RAIL_H])
    _gate_ports(d, placed, {"x0": "G0", "x1": "G1", "xs0": "GS0", "xs1": "GS1"})
    return Composite(cell, width + STRAP_COLUMN, 2 * row_h, isolbox_records(placed))


def draw_dpdt(layout, series, shunt):
    """Rows AC, AD, BC, BD from the top, mirrored in pairs so that A and B meet over short bars.
    The crossing costs two Metal2 trunks, C over rows 1 to 3 and D over rows 2 to 4."""
    cell = layout.create_cell("dpdt")
    d = Drawer(layout, cell)
    row_h = max(series.height, shunt.height)
    sx = shunt.width + GAP
    rx = sx + series.width + TRUNK_GAP
    width = rx + shunt.width

    rows = {}
    for k, name in enumerate(("xac", "xad", "xbc", "xbd")):
        y0 = (3 - k) * row_h
        rows[name] = place_switch(d, name, series, sx, y0, row_h, k % 2 == 0)
    xsa = place_switch(d, "xsa", shunt, 0, 3 * row_h, row_h, True)
    xsc = place_switch(d, "xsc", shunt, rx, 3 * row_h, row_h, True)
    xsb = place_switch(d, "xsb", shunt, 0, 0, row_h, False)
    xsd = place_switch(d, "xsd", shunt, rx, 0, row_h, False)
    placed = list(rows.values()) + [xsa, xsc, xsb, xsd]

    # A and B: the shunt's bus into the upper row's A, a bar down to the lower row's A
    for top, low, sh, port in (("xac", "xad", xsa, "A"), ("xbc", "xbd", xsb, "B")):
        ys = (sh.y("A"), rows[top].y("A"), rows[low].y("A"))
        _rf_v(d, sx, min(ys), max(ys))
        d.port(port, METAL1, 0, sh.y("A") - 0.2, 0.4, sh.y("A") + 0.2)

    # C and D: Z buses out to two trunks; D's row 2 line passes under the C trunk on Metal1
    series_right = sx + series.width
    c_x = series_right + 0.3 + TRUNK_W / 2
    d_x = c_x + TRUNK_W + 0.6
    under = (c_x - TRUNK_W / 2 - 0.3, c_x + TRUNK_W / 2 + 0.3)
    for name, trunk_x in (("xac", c_x), ("xbc", c_x), ("xbd", d_x)):
        _rf_h(d, series_right - 0.3, trunk_x, rows[name].y("Z"))
    y2 = rows["xad"].y("Z")
    _rf_h(d, series_right - 0.3, under[0], y2)
    _plain_h(d, under[0] - 0.2, under[1] + 0.2, y2)
    _rf_h(d, under[1], d_x, y2)

    for trunk_x, ys, sh, port in ((c_x, (rows["xac"].y("Z"), rows["xbc"].y("Z")), xsc, "C"),
                                  (d_x, (rows["xad"].y("Z"), rows["xbd"].y("Z")), xsd, "D")):
        y_sh = sh.y("A")
        _trunk(d, trunk_x, min(*ys, y_sh), max(*ys, y_sh))
        _rf_h(d, trunk_x, rx + 0.3, y_sh)
        _plain_h(d, width - 0.3, width + STRAP_COLUMN, y_sh)
        d.port(port, METAL1, width + STRAP_COLUMN - 0.4, y_sh - 0.2, width + STRAP_COLUMN, y_sh + 0.2)

    _supplies(d, placed, width, [0, 2 * row_h - RAIL_H, 2 * row_h, 4 * row_h - RAIL_H])
    names = {"xac": "GAC", "xbd": "GBD", "xsa": "GSA", "xsb": "GSB", "xsc": "GSC", "xsd": "GSD"}
    _gate_ports(d, [p for p in placed if p.name in names], names)

    # The middle rows' gates sit on the shared middle rails, under the VDD bus, so each rises from
    # its stub on Metal5 to the outer edge of the cell.
    _riser(d, rows["xad"], 4 * row_h, "GAD")
    _riser(d, rows["xbc"], 0, "GBC")
    return Composite(cell, width + STRAP_COLUMN, 4 * row_h, isolbox_records(placed))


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
    y = rail_y + toward * RISER_LIFT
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
