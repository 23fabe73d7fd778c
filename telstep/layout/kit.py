import math
import os
import sys

import klayout.db as db

# GDS LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
PSD = (14, 0)
NSD = (7, 0)
TEXT = (63, 0)

GRID_UM = 0.005
PIN_DATATYPE = 2
LABEL_DATATYPE = 25

# VIA RULES, um
CONT_SIZE = 0.16
VIA1_SIZE = 0.19
VIA1_SPACE = 0.22
VIA2_SIZE = 0.19
VIA2_SPACE = 0.22
VIA3_SIZE = 0.19
VIA3_SPACE = 0.22
VIA4_SIZE = 0.19
VIA4_SPACE = 0.22
TV1_SIZE = 0.42
TV1_SPACE = 0.42
TV1_M5 = 0.10               # Metal5 around a TopVia1
TV1_TM1 = 0.42              # TopMetal1 around a TopVia1

_loaded = False


def load_pcells():
    """Register the kit's SG13_dev PCell library once per process."""
    global _loaded
    if _loaded:
        return
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(python):
        raise RuntimeError(f"no ihp-sg13g2 KLayout PCells under {python}")
    for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    _loaded = True


def new_layout():
    load_pcells()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def um(value):
    """Snap a length in um to the 5 nm grid."""
    return round(round(value / GRID_UM) * GRID_UM, 4)


class Drawer:
    """Shape helpers on one cell, lengths in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1):
        x0, x1 = sorted((um(x0), um(x1)))
        y0, y1 = sorted((um(y0), um(y1)))
        self.cell.shapes(self.layer(spec)).insert(db.DBox(x0, y0, x1, y1))
        return db.DBox(x0, y0, x1, y1)

    def place(self, child, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1.0, rotation, mirror, db.DVector(um(x), um(y)))
        return self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def shapes_of(self, instance, spec):
        """Merged shapes of one layer of a placed child, in this cell's um."""
        region = db.Region(instance.cell.begin_shapes_rec(self.layer(spec)))
        region.merge()
        trans = instance.dcplx_trans
        return sorted((p.bbox().to_dtype(self.layout.dbu).transformed(trans) for p in region.each()),
                      key=lambda b: (round(b.left, 3), round(b.bottom, 3)))

    def shapes_of_cell(self, child, spec):
        """Merged shapes of one layer of a child cell, in its own um."""
        region = db.Region(child.begin_shapes_rec(self.layer(spec)))
        return [p.bbox().to_dtype(self.layout.dbu) for p in region.merged().each()]

    def via_row(self, via, size, space, x0, y0, x1, y1):
        """Fill a box with as many vias as fit, centred, leaving out any that would crowd a via
        already in the cell or its children (lines in a composite overlap the buses of its cells)."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        # centred, then floored onto the grid: an odd spare would leave every cut half a step off
        sx = math.floor(round((x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2) / GRID_UM, 6)) * GRID_UM
        sy = math.floor(round((y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2) / GRID_UM, 6)) * GRID_UM
        layer = self.layer(via)
        dbu = self.layout.dbu
        search = db.DBox(x0 - space, y0 - space, x1 + space, y1 + space).to_itype(dbu)
        existing = db.Region(self.cell.begin_shapes_rec_touching(layer, search))
        placed = 0
        for i in range(nx):
            for j in range(ny):
                cut = db.DBox(um(sx + i * pitch), um(sy + j * pitch), um(sx + i * pitch + size), um(sy + j * pitch + size))
                keepout = db.Region(cut.enlarged(space - 0.001, space - 0.001).to_itype(dbu))
                if not (existing & keepout).is_empty():
                    continue
                self.cell.shapes(layer).insert(cut)
                existing.insert(cut.to_itype(dbu))
                placed += 1
        return placed

    def via1(self, x0, y0, x1, y1):
        return self.via_row(VIA1, VIA1_SIZE, VIA1_SPACE, x0, y0, x1, y1)

    def via2(self, x0, y0, x1, y1):
        return self.via_row(VIA2, VIA2_SIZE, VIA2_SPACE, x0, y0, x1, y1)

    def via3(self, x0, y0, x1, y1):
        return self.via_row(VIA3, VIA3_SIZE, VIA3_SPACE, x0, y0, x1, y1)

    def strapped(self, x0, y0, x1, y1):
        """An RF bus: Metal1 and Metal2 with Via1 along it, since one via is 9 ohm."""
        self.box(METAL1, x0, y0, x1, y1)
        self.box(METAL2, x0, y0, x1, y1)
        self.via1(min(x0, x1) + 0.06, min(y0, y1) + 0.06, max(x0, x1) - 0.06, max(y0, y1) - 0.06)

    def port(self, name, metal, x0, y0, x1, y1, drawn=True):
        """Pin shape and label of a port on a metal of the top cell; with drawn=False the metal under it
        belongs to a subcell."""
        if drawn:
            self.box(metal, x0, y0, x1, y1)
        self.box((metal[0], PIN_DATATYPE), x0, y0, x1, y1)
        text = db.DText(name, db.DTrans(db.DVector(um((x0 + x1) / 2), um((y0 + y1) / 2))))
        self.cell.shapes(self.layer((metal[0], LABEL_DATATYPE))).insert(text)
