# Bias resistors of every switch: rhigh of 16.5 kOhm at tt and 14.5 kOhm at ff_cold by the kit
# model, so the gate, body and ring float at RF.
BIAS_RES_W_UM = 0.5
BIAS_RES_L_UM = 5.0

SWITCH_CELLS = ("sw_series", "sw_shunt", "spdt", "dpdt")

PORTS = {
    "sw_series": ("A", "Z", "G", "VDD", "VSS"),
    "sw_shunt": ("A", "G", "VDD", "VSS"),
    "spdt": ("C", "P0", "P1", "G0", "G1", "GS0", "GS1", "VDD", "VSS"),
    "dpdt": ("A", "B", "C", "D", "GAC", "GAD", "GBC", "GBD", "GSA", "GSB", "GSC", "GSD", "VDD", "VSS"),
}

# RF ports of every cell, in netlist order
RF_PORTS = {
    "sw_series": ("A", "Z"),
    "sw_shunt": ("A",),
    "spdt": ("C", "P0", "P1"),
    "dpdt": ("A", "B", "C", "D"),
    "tpad_2db": ("TA", "TB"), "tpad_4db": ("TA", "TB"), "tpad_8db": ("TA", "TB"), "tpad_16db": ("TA", "TB"),
    "shunt_0p5db": ("A",), "shunt_1db": ("A",),
    "pad_in": ("A", "Z"), "pad_out": ("A", "Z"),
}
# in chain order from RFIN, as the inductor bench writes them
INDUCTOR_CELLS = ("ind_in",) + tuple(f"ind_t{weight}_{path}" for weight in (2, 4, 8, 16) for path in ("ref", "att")) \
    + ("ind_out",)
RF_PORTS.update({cell: ("A", "Z") for cell in INDUCTOR_CELLS})
