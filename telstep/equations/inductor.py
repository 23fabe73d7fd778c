import math
from dataclasses import dataclass

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
TNOM_C = 27.0
MODEL_FREQ_HZ = 14e9

# METAL STACK
# SG13G2 Process Specification, Rev. 1.2: sheet resistance, its temperature coefficient and the
# substrate resistivity in section 2.13, TopVia2 in section 2.14, thicknesses in section 2.16,
# TopMetal2 to TopMetal1 area capacitance in section 2.17, the epitaxial layer and silicon
# permittivity in the cross-section of section 1.1.
TOPMETAL2 = "TopMetal2"
TOPMETAL1 = "TopMetal1"
THICKNESS_UM = {TOPMETAL2: 3.0, TOPMETAL1: 2.0}
SHEET_OHM = {TOPMETAL2: 0.011, TOPMETAL1: 0.018}
TC1 = {TOPMETAL2: 3700e-6, TOPMETAL1: 3500e-6}
TOPVIA2_OHM = 1.1                   # one 0.9 um cut
METAL1_SHEET_OHM = 0.110            # the kit's Magic extraction rules, nominal, for the leads' tongues
VIA_OHM = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": TOPVIA2_OHM}
TM2_TM1_AF_UM2 = 13.0
SUBSTRATE_OHM_M = 0.50              # 50 ohm cm bulk
EPI_OHM_M = 0.20                    # 20 ohm cm
EPI_UM = 3.75
EPS_SI = 11.9

# The kit's Magic extraction rules (style ngspice, nominal variant) give each top metal's
# capacitance to the substrate as an area and a perimeter term. The area term of TopMetal2,
# 3.233 aF/um2, is the oxide of section 2.16 (11.23 um at a relative permittivity of 4.1).
AREA_AF_UM2 = {TOPMETAL2: 3.233, TOPMETAL1: 5.649}
FRINGE_AF_UM = {TOPMETAL2: 31.175, TOPMETAL1: 37.383}
# sidewall coupling per um of run: coefficient / (gap + offset), in aF um / um
SIDEWALL = {TOPMETAL2: (227.323, 1.893), TOPMETAL1: (162.172, 0.343)}

# PCELL GEOMETRY
# inductors_code.py of the kit's SG13_dev library: the keep-out octagon sits 30 um outside the
# outermost turn, pins stand 1 um below it, and turns step out by s + w + 0.01 um.
KEEPOUT_UM = 30.0
PIN_UM = 1.0
TURN_EXTRA_UM = 0.01
W_MIN_UM = 2.0
S_MIN_UM = 2.1
D_GRID_UM = 0.02                    # the PCell halves d and w, snaps down to 10 nm and doubles
VIA_STEP_UM = 1.96
DEVICES = {"inductor2": 1, "inductor3": 2}
OCTAGON_SIDE = math.tan(math.pi / 8)
# Grover's shape constant of a regular octagon: a closed loop of perimeter p and wire radius a has
# L = mu0 p / 2 pi (ln(p / a) - theta), from the Neumann integral over its sides
OCTAGON_THETA = 1.8675

# the substrate tie sits at the keep-out's edge, so the substrate current runs about that far
SUBSTRATE_DEPTH_UM = KEEPOUT_UM


class InductorError(ValueError):
    pass


@dataclass(frozen=True)
class Geometry:
    device: str
    w_um: float
    s_um: float
    d_um: float
    turns: int

    def params(self):
        """The device line's parameters, as the netlists and the kit's LVS read them."""
        return f"w={self.w_um:g}u s={self.s_um:g}u d={self.d_um:g}u nr_r={self.turns}"


# MODEL EXPRESSIONS
# One list per device, in the subset of expression syntax that ngspice's .param and Python share.
# Lengths are in m. The same text is evaluated here and written to the model library, so the
# library and the equations can never drift apart.
_COMMON_HEAD = [
    ("pitch", "s + w + 1e-8"),
    ("dout", "d + 2*(nr_r - 1)*pitch + 2*w"),
    ("davg", "(d + dout)/2"),
    ("fill", "(dout - d)/(dout + d)"),
    # the plan's current-sheet expression (Mohan et al. 1999), kept for comparison only
    ("lsheet", "1.2566370614e-06*nr_r**2*davg*0.535*(ln(2.29/fill) + 0.19*fill**2)"),
    ("lenturns", f"8*{OCTAGON_SIDE!r}*(nr_r*(d + w) + pitch*nr_r*(nr_r - 1))"),
    # geometric mean radius of the trace's cross-section
    ("radius", f"0.2235*(w + {THICKNESS_UM[TOPMETAL2] * 1e-6!r})"),
    ("perim0", f"8*{OCTAGON_SIDE!r}*(d + w)"),
    ("ring0", f"2e-7*perim0*(ln(perim0/radius) - {OCTAGON_THETA!r})"),
]

_LEAD_PAIR = [
    # two parallel bars carrying opposite currents: 2 (L - M), Grover's partial inductances
    ("lbar", "2e-7*lenlead*(ln(2*lenlead/(w + tlead)) + 0.50049 + (w + tlead)/(3*lenlead))"),
    ("mbar", "2e-7*lenlead*(ln(lenlead/plead + sqrt(1 + (lenlead/plead)**2)) - sqrt(1 + (plead/lenlead)**2) + plead/lenlead)"),
    ("lleads", "2*(lbar - mbar)"),
    ("ls", "lspiral + lleads"),
]


def _skin(metal):
    rho = SHEET_OHM[metal] * THICKNESS_UM[metal] * 1e-6
    depth = math.sqrt(rho / (math.pi * MODEL_FREQ_HZ * MU0))
    t = THICKNESS_UM[metal] * 1e-6
    # current in a shell one skin depth deep on all four faces of the bar
    return f"w*{t!r}/(w*{t!r} - max(w - {2 * depth!r}, 0)*max({t!r} - {2 * depth!r}, 0))"


def _tail():
    h = SUBSTRATE_DEPTH_UM * 1e-6
    rho = (EPI_UM * EPI_OHM_M + (SUBSTRATE_DEPTH_UM - EPI_UM) * SUBSTRATE_OHM_M) / SUBSTRATE_DEPTH_UM
    oxide_m = EPS0 * 4.1 / (AREA_AF_UM2[TOPMETAL2] * 1e-6)      # 11.23 um
    return [
        ("rdc", "res2 + res1 + rvia"),
        ("rac", f"res2*{_skin(TOPMETAL2)} + res1*{_skin(TOPMETAL1)} + rvia"),
        ("tcr", f"({TC1[TOPMETAL2]!r}*res2 + {TC1[TOPMETAL1]!r}*res1)/(res2 + res1)"),
        ("cox", f"{AREA_AF_UM2[TOPMETAL2] * 1e-6!r}*w*len2 + {FRINGE_AF_UM[TOPMETAL2] * 1e-12!r}*2*len2"
                f" + {AREA_AF_UM2[TOPMETAL1] * 1e-6!r}*w*len1 + {FRINGE_AF_UM[TOPMETAL1] * 1e-12!r}*2*len1"),
        # the substrate under the metal and one oxide height either side of it
        ("asub", f"(len2 + len1)*(w + {2 * oxide_m!r})"),
        ("rsub", f"{rho * h!r}/asub"),
        ("csub", f"{EPS_SI * EPS0 / h!r}*asub"),
    ]


def _inductor2():
    t2 = THICKNESS_UM[TOPMETAL2] * 1e-6
    sidewall, offset = SIDEWALL[TOPMETAL2]
    return _COMMON_HEAD + [
        ("lenlead", f"{(KEEPOUT_UM + PIN_UM) * 1e-6!r} + w/2"),
        ("plead", "w + s"),
        ("tlead", f"{t2!r}"),
        # the ring is open between the lead centres, where the leads take over
        ("lspiral", "ring0*(1 - (w + s)/perim0)"),
    ] + _LEAD_PAIR + [
        ("lenspiral", "lenturns - (w + s)"),
        ("len2", "lenspiral + 2*lenlead"),
        ("len1", "0"),
        ("res2", f"{SHEET_OHM[TOPMETAL2]!r}*len2/w"),
        ("res1", "0"),
        ("rvia", "0"),
        ("cs", f"{sidewall * 1e-18!r}*lenlead/(s + {offset * 1e-6!r})"),
    ] + _tail()


def _inductor3():
    t1 = THICKNESS_UM[TOPMETAL1] * 1e-6
    sidewall, offset = SIDEWALL[TOPMETAL1]
    return _COMMON_HEAD + [
        ("lenlead", f"{(KEEPOUT_UM + PIN_UM) * 1e-6!r} + 1.5*w + s"),
        ("plead", "2*(w + s)"),
        ("tlead", f"{t1!r}"),
        # two rings and their coupling, as a loop whose wire radius is the turn pitch
        ("perim1", f"8*{OCTAGON_SIDE!r}*(d + w + 2*pitch)"),
        ("ring1", f"2e-7*perim1*(ln(perim1/radius) - {OCTAGON_THETA!r})"),
        ("couple", f"2e-7*(perim0 + perim1)/2*(ln((perim0 + perim1)/2/pitch) - {OCTAGON_THETA!r})"),
        ("lspiral", "ring0*(1 - 2*(w + s)/perim0) + ring1 + 2*couple"),
    ] + _LEAD_PAIR + [
        # the TopMetal1 bridge where the turns cross, and TopVia2 arrays at its ends and at the leads
        ("xvia", "w/sqrt(2) + s/2 + 0.4143*s + 2e-8"),
        ("lenbridge", "2*(xvia + w) + (w + s)*0.41421356"),
        ("lenspiral", "lenturns - 2*(w + s) - lenbridge"),
        ("len2", "lenspiral"),
        ("len1", "2*lenlead + lenbridge"),
        ("res2", f"{SHEET_OHM[TOPMETAL2]!r}*len2/w"),
        ("res1", f"{SHEET_OHM[TOPMETAL1]!r}*len1/w"),
        ("vias", f"floor((w + 6e-8)/{VIA_STEP_UM * 1e-6!r})**2"),
        ("rvia", f"4*{TOPVIA2_OHM!r}/vias"),
        ("cs", f"{sidewall * 1e-18!r}*lenlead/(w + 2*s + {offset * 1e-6!r}) + 3*{TM2_TM1_AF_UM2 * 1e-6!r}*w**2"),
    ] + _tail()


EXPRESSIONS = {"inductor2": _inductor2(), "inductor3": _inductor3()}

_FUNCTIONS = {"sqrt": math.sqrt, "ln": math.log, "exp": math.exp, "max": max, "min": min, "floor": math.floor,
              "abs": abs, "atan": math.atan}


def evaluate(geometry):
    """Every named value of the model at one geometry, in SI units."""
    check(geometry)
    values = {"w": geometry.w_um * 1e-6, "s": geometry.s_um * 1e-6, "d": geometry.d_um * 1e-6,
              "nr_r": geometry.turns}
    for name, text in EXPRESSIONS[geometry.device]:
        scope = dict(_FUNCTIONS, **values)
        try:
            values[name] = float(eval(text, {"__builtins__": {}}, scope))
        except (ArithmeticError, ValueError) as error:
            raise InductorError(f"{geometry.device} {geometry.params()}: {name} can't be computed ({error})") from error
    return values


# GEOMETRY RULES
def _pcell_round(value):
    return math.floor(value / (D_GRID_UM / 2) + 1e-6) * (D_GRID_UM / 2)


def d_min_um(device, w_um, s_um):
    """The PCell's smallest inner diameter (inductor_minD); a smaller d is drawn at this one."""
    turns = DEVICES[device]
    if turns == 1:
        return 2 * _pcell_round((s_um + 2 * w_um) * (1 + math.sqrt(2)) / 2 + 0.02)
    corner = _pcell_round(w_um / math.sqrt(2) + s_um / 2) + _pcell_round(s_um * 0.4143)
    return _pcell_round((corner + 0.02 + w_um) * 2 * (1 + math.sqrt(2)) + 0.01)


def _on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def check(geometry):
    """Refuse what the PCell would draw otherwise than asked."""
    name = f"{geometry.device} {geometry.params()}"
    if geometry.device not in DEVICES:
        raise InductorError(f"{geometry.device}: not a kit inductor ({', '.join(DEVICES)})")
    if geometry.turns != DEVICES[geometry.device]:
        raise InductorError(f"{name}: {geometry.device} is modelled with {DEVICES[geometry.device]} turns only")
    for key, value in (("w", geometry.w_um), ("s", geometry.s_um), ("d", geometry.d_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InductorError(f"{name}: {key} must be a number")
    if geometry.w_um < W_MIN_UM - 1e-9 or not _on_grid(geometry.w_um, D_GRID_UM):
        raise InductorError(f"{name}: w must be at least {W_MIN_UM:g} um on a {D_GRID_UM:g} um grid")
    if geometry.s_um < S_MIN_UM - 1e-9 or not _on_grid(geometry.s_um, D_GRID_UM / 2):
        raise InductorError(f"{name}: s must be at least {S_MIN_UM:g} um on a {D_GRID_UM / 2:g} um grid")
    if not _on_grid(geometry.d_um, D_GRID_UM):
        raise InductorError(f"{name}: d must lie on a {D_GRID_UM:g} um grid")
    smallest = d_min_um(geometry.device, geometry.w_um, geometry.s_um)
    if geometry.d_um < smallest - 1e-9:
        raise InductorError(f"{name}: d is under the PCell's smallest {smallest:g} um")
    # the PCell counts TopVia2 cuts with round(x - 0.5), which differs from floor(x) at whole x
    step = (geometry.w_um + 0.06) / VIA_STEP_UM
    if geometry.device == "inductor3" and abs(step - round(step)) < 1e-9 and round(step - 0.5) != math.floor(step):
        raise InductorError(f"{name}: the PCell's TopVia2 count is ambiguous at this w")


# FIGURES
def inductance_ph(geometry):
    return evaluate(geometry)["ls"] * 1e12


def dc_resistance_ohm(geometry):
    return evaluate(geometry)["rdc"]


def keepout_um(geometry):
    """Flat-to-flat width of the keep-out octagon."""
    check(geometry)
    turns = geometry.turns
    return geometry.d_um + 2 * turns * (geometry.s_um + geometry.w_um + TURN_EXTRA_UM) - 2 * geometry.s_um + 2 * KEEPOUT_UM


def box_um(geometry):
    """Width and height of the keep-out with the pins below it."""
    width = keepout_um(geometry)
    return width, width + PIN_UM


def pi_network(geometry, temp_c=TNOM_C):
    """Series branch and one side's shunt branch of the pi model, in ohm, H and F."""
    values = evaluate(geometry)
    scale = 1 + values["tcr"] * (temp_c - TNOM_C)
    return {"ls": values["ls"], "rs": (values["rac"] - values["rvia"]) * scale + values["rvia"],
            "cs": values["cs"], "cox": values["cox"] / 2, "rsub": 2 * values["rsub"], "csub": values["csub"] / 2}


def one_port_z(geometry, freq_hz, temp_c=TNOM_C, load_f=0.0):
    """Impedance into LA with LB on the substrate, as a bench sees a series inductor."""
    net = pi_network(geometry, temp_c)
    omega = 2 * math.pi * freq_hz
    series = 1 / (1 / (net["rs"] + 1j * omega * net["ls"]) + 1j * omega * net["cs"])
    shunt = 1 / (1j * omega * net["cox"]) + 1 / (1 / net["rsub"] + 1j * omega * net["csub"])
    admittance = 1 / series + 1 / shunt + 1j * omega * load_f
    return 1 / admittance


def quality(geometry, freq_hz=MODEL_FREQ_HZ, temp_c=TNOM_C):
    z = one_port_z(geometry, freq_hz, temp_c)
    return z.imag / z.real


# GEOMETRY FOR A VALUE
def pick(value_ph, w_um, s_um=S_MIN_UM):
    """The geometry with the smallest box whose inductance is nearest to value_ph on the PCell's grid."""
    if isinstance(value_ph, bool) or not isinstance(value_ph, (int, float)) or not value_ph > 0:
        raise InductorError(f"inductance must be a positive number of pH, got {value_ph!r}")
    found = []
    for device, turns in DEVICES.items():
        low = d_min_um(device, w_um, s_um)
        low = math.ceil(low / D_GRID_UM - 1e-6) * D_GRID_UM
        trial = Geometry(device, w_um, s_um, round(low, 4), turns)
        if inductance_ph(trial) > value_ph * 1.001:
            continue
        high = low
        while inductance_ph(Geometry(device, w_um, s_um, round(high, 4), turns)) < value_ph:
            high *= 2
            if high > 2000:
                raise InductorError(f"{device}: no d up to 2 mm reaches {value_ph:g} pH")
        # bisection on the grid
        lo, hi = round(low / D_GRID_UM), round(high / D_GRID_UM)
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if inductance_ph(Geometry(device, w_um, s_um, round(mid * D_GRID_UM, 4), turns)) < value_ph:
                lo = mid
            else:
                hi = mid
        candidates = [Geometry(device, w_um, s_um, round(k * D_GRID_UM, 4), turns) for k in (lo, hi)]
        best = min(candidates, key=lambda g: abs(inductance_ph(g) - value_ph))
        found.append(best)
    if not found:
        raise InductorError(f"{value_ph:g} pH is under the smallest inductor2 at w = {w_um:g} um")
    return min(found, key=lambda g: (box_um(g)[0], g.device))


# COUPLING OF TWO SPIRALS
def _octagon(flat_um, centre_x):
    """Corners of a regular octagon with flats on the axes, as the PCell draws its turns."""
    radius = flat_um / 2 / math.cos(math.pi / 8)
    return [(centre_x + radius * math.cos(math.pi / 8 + k * math.pi / 4), radius * math.sin(math.pi / 8 + k * math.pi / 4))
            for k in range(8)]


def mutual_ph(first, second, pitch_um, points=24):
    """Mutual inductance of two coplanar spirals whose centres sit pitch_um apart along x, each turn
    taken as a closed octagon on its centreline (Neumann's integral by Gauss-Legendre quadrature).
    Side by side, the field of one threads the other against its own, so the result is negative."""
    import numpy as np

    nodes, weights = np.polynomial.legendre.leggauss(points)
    nodes, weights = (nodes + 1) / 2, weights / 2

    def sides(geometry, centre_x):
        found = []
        for turn in range(geometry.turns):
            flat = geometry.d_um + geometry.w_um + 2 * turn * (geometry.s_um + geometry.w_um + TURN_EXTRA_UM)
            corners = _octagon(flat, centre_x)
            found += [(np.array(corners[k]), np.array(corners[(k + 1) % 8]) - np.array(corners[k])) for k in range(8)]
        return found

    outer = [(geometry.d_um + 2 * (geometry.turns - 1) * (geometry.s_um + geometry.w_um) + 2 * geometry.w_um)
             for geometry in (first, second)]
    if pitch_um < (outer[0] + outer[1]) / 2:
        raise InductorError(f"spirals of {outer[0]:.1f} and {outer[1]:.1f} um overlap at {pitch_um:g} um pitch")
    total = 0.0
    for start_a, along_a in sides(first, 0.0):
        a = start_a + nodes[:, None] * along_a
        for start_b, along_b in sides(second, pitch_um):
            b = start_b + nodes[:, None] * along_b
            distance = np.sqrt(((a[:, None, :] - b[None, :, :]) ** 2).sum(-1))
            total += float(along_a @ along_b) * float(weights @ (1 / distance) @ weights)
    return MU0 / (4 * math.pi) * total * 1e-6 * 1e12


# PHASE DRIFT OF A BIT
def phase_drift_deg(delta_ph, r_ratio, c_ratio, z0_ohm, freq_hz=MODEL_FREQ_HZ):
    """Phase error at a corner of a bit whose paths differ by delta_ph, with the compensation fitted at tt.

    The difference turns into a phase atan(omega dL / 2 Z0) between the paths, which the bit's RC
    compensation cancels at tt. That compensation scales with the T's R and its cmim, which move
    with the corner while the inductors do not, so the error left is that phase times (R C / R C at
    tt - 1)."""
    for name, value in (("r_ratio", r_ratio), ("c_ratio", c_ratio), ("z0_ohm", z0_ohm)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or not math.isfinite(value):
            raise InductorError(f"{name} must be a positive number, got {value!r}")
    path = math.degrees(math.atan(2 * math.pi * freq_hz * delta_ph * 1e-12 / (2 * z0_ohm)))
    return path * (r_ratio * c_ratio - 1)


def rms_factor(drifting, bits):
    """RMS over codes 1 to 2^bits - 1 of the error when `drifting` of the bits each add the same e
    in the same sense, in units of e. Code 0 is the reference and carries no error."""
    if not 0 < drifting <= bits:
        raise InductorError(f"{drifting} drifting bits of {bits}")
    codes = range(1, 2 ** bits)
    return math.sqrt(sum(bin(code >> (bits - drifting)).count("1") ** 2 for code in codes) / len(codes))


def drift_limit_deg(rms_limit_deg, share, drifting, bits):
    """One bit's drift when all `drifting` bits drift alike and together take `share` of the RMS row."""
    if not 0 < share <= 1:
        raise InductorError(f"the share of the phase row must be in (0, 1], got {share!r}")
    return share * rms_limit_deg / rms_factor(drifting, bits)


# MODEL LIBRARY
def library_text(generator):
    lines = [f"* generated by {generator}; do not edit",
             "* Pi model of the kit's spiral inductors: series L and R (skin effect at 14 GHz, metal TC1) with",
             "* the coupling across the ports, and at each port the oxide capacitance over a substrate R || C.",
             ""]
    pins = {"inductor2": "LA LB SUB", "inductor3": "LA LC LB SUB"}
    defaults = {"inductor2": "w=2u s=2.1u d=15.48u nr_r=1", "inductor3": "w=2u s=2.1u d=25.84u nr_r=2"}
    for device, expressions in EXPRESSIONS.items():
        lines.append(f".subckt {device} {pins[device]} {defaults[device]}")
        for name, text in expressions:
            lines.append(f".param {name}={{{text}}}")
        lines += ["L1 LA mid {ls}",
                  "R1 mid mvia {rac - rvia} tc1={tcr}",
                  "R2 mvia LB {max(rvia, 1e-6)}",
                  "C1 LA LB {cs}",
                  "C2 LA sa {cox/2}",
                  "R3 sa SUB {2*rsub}",
                  "C3 sa SUB {csub/2}",
                  "C4 LB sb {cox/2}",
                  "R4 sb SUB {2*rsub}",
                  "C5 sb SUB {csub/2}",
                  f".ends {device}", ""]
    return "\n".join(lines)


def main(argv=None):
    import argparse
    import os
    import tempfile

    parser = argparse.ArgumentParser(prog="python3 -m telstep.equations.inductor")
    parser.add_argument("--out", default="models/inductors.lib")
    args = parser.parse_args(argv)
    folder = os.path.dirname(args.out) or "."
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".tmp_")
    with os.fdopen(handle, "w") as stream:
        stream.write(library_text("telstep.equations.inductor"))
    os.replace(temporary, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
