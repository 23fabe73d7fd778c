import klayout.db as db

from telstep.bitcells import CellError
from telstep.layout import kit
from telstep.layout.composite import Composite, isolbox_records, place_switch
from telstep.layout.kit import METAL1, Drawer
from telstep.layout.switch import BUS_W, EDGE, RAIL_H

KINDS = ("rppd", "rsil", "cap_cmim", "sw_shunt")
SHUNT_PARTS = {"R1": "rppd", "S1": "sw_shunt"}
PAD_PARTS = {"R1A": "rsil", "R1B": "rsil", "R2": "rppd"}
POLYRES = (128, 0)

# SHUNT BIT FLOOR PLAN, um
RES_TO_EDGE = 0.50          # R1 body to the switch cell's right edge
TAP_TO_BUS = 0.40           # substrate tap below the switch's A bus
LINE_TO_BODY = 0.08         # A line stays off the R1 body
LINE_TO_ISOLBOX = 0.30      # and off the switch's isolbox with its ring contacts
TOP_MARGIN = 1.00           # A line to the top edge, clear of a neighbour's rail

# PAD FLOOR PLAN, um
ARMS_TO_LEG = 0.40          # R2 implant to the series arms' EXTBlock
LEG_LIFT = 0.15             # R2 implant above the rail
TAP_GAP = 0.40              # R2 EXTBlock to the substrate tap


def _check(name, parts, expected):
    """The parts by name, refused unless they are exactly the expected names and kinds."""
    found = {}
    for part in parts:
        if part.kind not in KINDS:
            raise CellError(f"{name}: part {part.name} has an unknown kind {part.kind!r}")
        if part.name not in expected:
            raise CellError(f"{name}: no place for part {part.name} ({part.kind})")
        if part.kind != expected[part.name]:
            raise CellError(f"{name}: part {part.name} is {part.kind}, not {expected[part.name]}")
        if part.name in found:
            raise CellError(f"{name}: part {part.name} is given twice")
        found[part.name] = part
    missing = [f"{part} ({kind})" for part, kind in expected.items() if part not in found]
    if missing:
        raise CellError(f"{name}: missing {', '.join(missing)}")
    return found


class Device:
    """A resistor PCell in its placing frame: rotated, with the body's lower left corner at the origin."""

    def __init__(self, d, part, rotation=0):
        self.cell = kit.pcell(d.layout, part.kind, w=f"{part.w_um:g}u", l=f"{part.l_um:g}u")
        rotate = db.DCplxTrans(1.0, rotation, False, 0, 0)
        body = self._merged(d, POLYRES).bbox().to_dtype(d.layout.dbu).transformed(rotate)
        self.frame = db.DCplxTrans(-body.left, -body.bottom) * rotate
        self.outline = self.cell.dbbox().transformed(self.frame)
        heads = [p.bbox().to_dtype(d.layout.dbu).transformed(self.frame) for p in self._merged(d, METAL1).each()]
        if len(heads) != 2:
            raise RuntimeError(f"{part.name}: {part.kind} PCell gave {len(heads)} Metal1 heads")
        # bottom then top, or left then right when the body lies on its side
        self.heads = sorted(heads, key=lambda b: (b.left, b.bottom) if rotation else (b.bottom, b.left))

    def _merged(self, d, spec):
        return db.Region(self.cell.begin_shapes_rec(d.layer(spec))).merged()

    def place(self, d, x, y):
        """Place with the body's lower left corner at (x, y); return the heads in the cell."""
        x, y = kit.um(x), kit.um(y)
        d.cell.insert(db.DCellInstArray(self.cell.cell_index(), db.DCplxTrans(x, y) * self.frame))
        return [head.moved(x, y) for head in self.heads]


def _substrate_tap(d, x, y, w, l):
    tap = kit.pcell(d.layout, "ptap1", w=f"{w:g}u", l=f"{l:g}u")
    d.place(tap, x, y)


def draw_shunt_bit(layout, name, parts, shunt):
    """R1 from the A line down to the A bus of one sw_shunt, placed as XS1."""
    r1 = _check(name, parts, SHUNT_PARTS)["R1"]
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)
    placed = place_switch(d, "xs1", shunt, 0, 0, shunt.height, False)

    # R1 stands on the switch's A bus, right of the isolbox
    device = Device(d, r1)
    bus_y1 = shunt.rf_y["A"] + shunt.bus_width / 2
    res_x = kit.um(shunt.width - RES_TO_EDGE - r1.w_um)
    res_y = kit.um(bus_y1 - device.heads[0].top)
    bottom, top = device.place(d, res_x, res_y)

    # A line across the cell, over R1's top head
    width = kit.um(shunt.width)
    isolbox_top = max(iso.box[3] for iso in shunt.isolboxes)
    line_y0 = kit.um(max(top.bottom - 0.05, res_y + r1.l_um + LINE_TO_BODY, isolbox_top + LINE_TO_ISOLBOX))
    line_y1 = kit.um(line_y0 + BUS_W)
    if line_y1 < top.top:
        raise RuntimeError(f"{name}: the A line leaves R1's top head uncovered")
    d.strapped(0, line_y0, width, line_y1)
    d.box(METAL1, top.left, top.bottom, top.right, line_y0 + 0.05)
    d.port("A", METAL1, 0, line_y0, 0.5, line_y1)

    # VSS: a substrate tap under R1's foot, on a stub up from the switch's Z bus end
    # The stub stays inside the switch's width, so the A line is no longer than the switch.
    tap_l = 0.5
    tap_x = kit.um(shunt.width - EDGE - BUS_W)
    tap_y = kit.um(shunt.rf_y["A"] - shunt.bus_width / 2 - TAP_TO_BUS - tap_l)
    _substrate_tap(d, tap_x, tap_y, BUS_W, tap_l)
    d.box(METAL1, tap_x, shunt.rf_y["Z"], tap_x + BUS_W, tap_y + tap_l)
    d.port("VSS", METAL1, 0, 0, width, RAIL_H)

    for port in ("G", "VDD"):
        metal, local = shunt.ports[port]
        box = placed.box(local)
        d.port(port, metal, box.left, box.bottom, box.right, box.top)

    height = kit.um(max(shunt.height, line_y1 + TOP_MARGIN))
    return Composite(cell, width, height, isolbox_records([placed]), {"A": kit.um((line_y0 + line_y1) / 2)})


def draw_pad(layout, name, parts):
    """Symmetric T: rsil arms A to mid and mid to Z side by side, rppd R2 from mid down to the rail."""
    found = _check(name, parts, PAD_PARTS)
    r1a, r1b, r2 = found["R1A"], found["R1B"], found["R2"]
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)

    # R2 above the rail, the arms above R2; the arms lie on their side, so their heads run up the cell
    leg, arm_a, arm_b = Device(d, r2), Device(d, r1a, 90), Device(d, r1b, 90)
    r2_y = kit.um(RAIL_H + LEG_LIFT - leg.outline.bottom)
    arm_y = kit.um(r2_y + leg.outline.top + ARMS_TO_LEG - min(arm_a.outline.bottom, arm_b.outline.bottom))
    a_x = kit.um(EDGE - arm_a.outline.left)
    b_x = kit.um(a_x + arm_a.outline.right - arm_b.outline.left)
    a_left, a_right = arm_a.place(d, a_x, arm_y)
    b_left, b_right = arm_b.place(d, b_x, arm_y)
    width = kit.um(b_x + arm_b.outline.right + EDGE)
    height = kit.um(arm_y + max(arm_a.outline.top, arm_b.outline.top) + EDGE)

    # mid: the two inner heads joined along their length
    d.box(METAL1, a_right.left, a_right.bottom, b_left.right, a_right.top)
    centre = (a_right.left + b_left.right) / 2
    r2_x = kit.um(centre - r2.w_um / 2)
    low, high = leg.place(d, r2_x, r2_y)
    d.box(METAL1, high.left, high.bottom, high.right, a_right.bottom + 0.3)
    d.box(METAL1, low.left, 0, low.right, low.top)

    # A and Z lines meet the outer heads at mid height
    rf_y = kit.um((a_left.bottom + a_left.top) / 2)
    line_y0, line_y1 = rf_y - BUS_W / 2, rf_y + BUS_W / 2
    d.box(METAL1, 0, line_y0, a_left.right, line_y1)
    d.box(METAL1, b_right.left, line_y0, width, line_y1)
    d.port("A", METAL1, 0, line_y0, 0.5, line_y1)
    d.port("Z", METAL1, width - 0.5, line_y0, width, line_y1)

    # VSS rail and a substrate tap beside R2's foot
    tap_x = kit.um(r2_x + leg.outline.right + TAP_GAP)
    _substrate_tap(d, tap_x, 0, max(0.5, kit.um(width - EDGE - tap_x)), 0.5)
    d.port("VSS", METAL1, 0, 0, width, RAIL_H)

    return Composite(cell, width, height, [], {"A": rf_y, "Z": rf_y})
