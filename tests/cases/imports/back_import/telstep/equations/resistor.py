from telstep.devices import SWITCH_CELLS
from telstep.equations import switch


def width(cell):
    from telstep import netlist

    return netlist.width(cell, SWITCH_CELLS, switch)
