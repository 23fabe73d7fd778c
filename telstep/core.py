from dataclasses import dataclass

from telstep import design as designfile
from telstep.decode import DPDT_NAMES, label, lines

CELL = "dsa_core"
RF_PORTS = ("RFIN", "RFOUT")
SUPPLIES = ("VDD", "VSS")


class CoreError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict              # cell port -> core net, in the cell's port order


# RF NETS

def path_nets(weight):
    """Nets of one steered bit: ref path in and out, attenuating path in, middle (inductor to T) and out."""
    name = f"t{label(weight)}"
    return {"ref_in": f"{name}_ref_in", "ref_out": f"{name}_ref_out",
            "att_in": f"{name}_att_in", "att_mid": f"{name}_att_mid", "att_out": f"{name}_att_out"}


def instances(design):
    """Every leaf instance of the core in chain order from RFIN, with the net on each of its ports."""
    order = design.order
    if sorted(order) != [2, 4, 8, 16]:
        raise CoreError(f"{design.path}: the steered bits must be 2, 4, 8 and 16 dB, got {order}")
    tee = {weight: designfile.cell_name(weight, "steered_tee") for weight in order}
    found = []
    supply = {"VDD": "VDD", "VSS": "VSS"}

    # input end
    node = "RFIN"
    if "pad_in" in design.pads:
        found.append(Instance("xpad_in", "pad_in", {"A": node, "Z": "in_pad", "VSS": "VSS"}))
        node = "in_pad"
    found.append(Instance("xsh0p5", designfile.cell_name(0.5, "switched_shunt"),
                          {"A": node, "G": "S0P5", **supply}))
    found.append(Instance("xind_in", "ind_in", {"A": node, "Z": "in_spdt", "VSS": "VSS"}))
    first = label(order[0])
    found.append(Instance("xspdt_in", "spdt", {
        "C": "in_spdt", "P0": path_nets(order[0])["ref_in"], "P1": path_nets(order[0])["att_in"],
        "G0": f"T{first}R", "G1": f"T{first}A", "GS0": f"T{first}A", "GS1": f"T{first}R", **supply}))

    # steered bits, a dpdt between neighbours
    for index, weight in enumerate(order):
        nets = path_nets(weight)
        name = label(weight)
        found.append(Instance(f"xind_t{name}_ref", f"ind_t{name}_ref",
                              {"A": nets["ref_in"], "Z": nets["ref_out"], "VSS": "VSS"}))
        inductor = Instance(f"xind_t{name}_att", f"ind_t{name}_att",
                            {"A": nets["att_in"], "Z": nets["att_mid"], "VSS": "VSS"})
        pad = Instance(f"x{tee[weight]}", tee[weight], {"TA": nets["att_mid"], "TB": nets["att_out"], "VSS": "VSS"})
        # The last bit's T comes first, so that spdt_out meets an inductor's pad on both throws, as spdt_in does.
        if index + 1 == len(order):
            inductor = Instance(inductor.name, inductor.cell, {"A": nets["att_mid"], "Z": nets["att_out"], "VSS": "VSS"})
            pad = Instance(pad.name, pad.cell, {"TA": nets["att_in"], "TB": nets["att_mid"], "VSS": "VSS"})
            found += [pad, inductor]
        else:
            found += [inductor, pad]
        if index + 1 == len(order):
            continue
        following = path_nets(order[index + 1])
        position = DPDT_NAMES[index].upper()
        other = label(order[index + 1])
        found.append(Instance(f"xdpdt_{DPDT_NAMES[index]}", "dpdt", {
            "A": nets["ref_out"], "B": nets["att_out"], "C": following["ref_in"], "D": following["att_in"],
            "GAC": f"D{position}AC", "GAD": f"D{position}AD", "GBC": f"D{position}BC", "GBD": f"D{position}BD",
            "GSA": f"T{name}A", "GSB": f"T{name}R", "GSC": f"T{other}A", "GSD": f"T{other}R", **supply}))

    # output end
    last = path_nets(order[-1])
    name = label(order[-1])
    found.append(Instance("xspdt_out", "spdt", {
        "C": "out_spdt", "P0": last["ref_out"], "P1": last["att_out"],
        "G0": f"T{name}R", "G1": f"T{name}A", "GS0": f"T{name}A", "GS1": f"T{name}R", **supply}))
    node = "out_pad" if "pad_out" in design.pads else "RFOUT"
    found.append(Instance("xind_out", "ind_out", {"A": "out_spdt", "Z": node, "VSS": "VSS"}))
    found.append(Instance("xsh1", designfile.cell_name(1, "switched_shunt"), {"A": node, "G": "S1", **supply}))
    if "pad_out" in design.pads:
        found.append(Instance("xpad_out", "pad_out", {"A": node, "Z": "RFOUT", "VSS": "VSS"}))
    return found


def ports(design):
    return list(RF_PORTS) + list(SUPPLIES) + lines(design)


def leaf_cells(design):
    """Each leaf cell once, in chain order."""
    return list(dict.fromkeys(instance.cell for instance in instances(design)))


def rf_nets(design):
    """Every net of the core that carries the signal."""
    gates = set(lines(design)) | set(SUPPLIES)
    return sorted({net for instance in instances(design) for net in instance.pins.values()} - gates)

