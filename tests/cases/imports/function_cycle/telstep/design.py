from telstep.netlist import write_atomic


def size(path):
    write_atomic(path, "")
