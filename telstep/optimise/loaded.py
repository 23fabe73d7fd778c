import argparse
import math
import os
import sys
from dataclasses import dataclass, replace

import numpy as np

from telstep import bitcells, core, corners as cornerfile, decode, design as designfile, nport, spec as specfile, spirals
from telstep.devices import RF_PORTS
from telstep.equations import capacitor, inductor, measured, nodal, resistor, switch

SWITCH_CELLS = ("spdt", "dpdt")
BAND_HZ = np.linspace(12e9, 16e9, 17)
CENTRE_HZ = 14e9
WEIGHTS = tuple(decode.WEIGHTS)
SINGLE_CODES = tuple(1 << index for index in range(len(WEIGHTS)))
MINIMAX_ROUNDS = 40
MIN_STEP_GUARD_DB = 0.1         # the optimiser's hold on the smallest step, room for Monte Carlo
# The Monte Carlo runs at tt, where 40 samples reach about 0.1 dB past the nominal RMS amplitude error
# (the own run on the design of eef0ec5), and the model reads tt up to 0.035 dB under the core's own run,
# so the fit holds tt 0.13 dB under the other corners.
SAMPLE_ROOM_DB = {"tt": 0.13}


class LoadedError(ValueError):
    pass


@dataclass(frozen=True)
class Model:
    """What the closed forms need besides the sized design: the spec and the measured fixed cells."""
    spec: object
    data: dict              # cell_data: switch cells as measured, bit cells' port wiring, inductor leads
    junctions: bool = True  # the isolbox junctions, the leads' inductance and the spirals' coupling, as the
                            # own run holds them


def model(spec, junctions=True, path=measured.DATA):
    return Model(spec, measured.load(path), junctions)


# STAMPS

def _state(cell, levels, pins):
    """The state of a switch cell from the levels of the gate nets on its ports."""
    on = {port for port, net in pins.items() if levels.get(net)}
    found = [state for state, gates in nport.states_of(cell).items() if set(gates) == on]
    if len(found) != 1:
        raise LoadedError(f"{cell}: gates on at {', '.join(sorted(on)) or 'none'} give no state")
    return found[0]


def _block(network, chain_model, cell, state, nodes, corner_name):
    g, c = measured.block(chain_model.data, cell, state, corner_name, chain_model.junctions)
    network.block(nodes, g, c)


def _wiring(network, data, cell, pins):
    for port, net in pins.items():
        key = f"{port}_ff"
        if key in data["port"].get(cell, {}):
            network.capacitor(net, nodal.GROUND, data["port"][cell][key] * 1e-15)


def y_of(s, z0_ohm=50.0):
    unit = np.eye(s.shape[-1])
    return np.linalg.solve(unit + s, unit - s) / z0_ohm


def parts_y(design, cell, corner, freq_hz):
    """Y between a bit cell's RF ports from its parts alone, no wiring, as (frequency, port, port)."""
    found = nodal.Network(freq_hz)
    ports = RF_PORTS[cell]
    _parts(found, design, core.Instance("x", cell, {port: port for port in ports} | {"VSS": "VSS"}), corner, {}, None)
    return y_of(found.n_port(list(ports)))


def _local(instance, node):
    if node == "VSS":
        return nodal.GROUND
    return instance.pins.get(node, f"{instance.name}.{node}")


def _parts(network, design, instance, corner, levels, chain_model):
    for part in bitcells.parts(design, instance.cell):
        nodes = [_local(instance, node) for node in part.nodes]
        if part.kind in resistor.KINDS:
            network.resistor(nodes[0], nodes[1], resistor.resistance_ohm(part.kind, part.w_um, part.l_um, corner))
        elif part.kind == "cap_cmim":
            network.capacitor(nodes[0], nodes[1], capacitor.capacitance_ff(part.w_um, part.l_um, corner) * 1e-15)
        elif part.kind == "sw_shunt":
            state = "on" if levels[instance.pins[part.nodes[1]]] else "off"
            _block(network, chain_model, "sw_shunt", state, nodes[:1], corner["name"])
        else:
            raise LoadedError(f"{instance.cell}: no closed form for a part of kind {part.kind}")


def _inductor(network, instance, geometry, leads, corner, lead_inductance=True, coupled=None):
    pins = {port: _local(instance, port) for port in ("A", "Z")}
    pin_a, pin_z = f"{instance.name}.pin_a", f"{instance.name}.pin_z"
    scale = 1e-12 if lead_inductance else 0.0
    network.series_rl(pins["A"], pin_a, leads["lead_a_ohm"], leads["lead_a_ph"] * scale)
    network.series_rl(pin_z, pins["Z"], leads["lead_z_ohm"], leads["lead_z_ph"] * scale)
    network.capacitor(pins["A"], nodal.GROUND, leads["a_ff"] * 1e-15)
    network.capacitor(pins["Z"], nodal.GROUND, leads["z_ff"] * 1e-15)
    network.capacitor(pins["A"], pins["Z"], leads["az_ff"] * 1e-15)

    # the own model's pi network
    pi = inductor.pi_network(geometry, corner["temp"])
    if coupled is None:
        network.series_rl(pin_a, pin_z, pi["rs"], pi["ls"])
    else:
        coupled[instance.cell] = (pin_a, pin_z, pi["rs"], pi["ls"], network.owner)
    network.capacitor(pin_a, pin_z, pi["cs"])
    omega = network.omega
    substrate = 1 / (1j * omega * pi["cox"]) + 1 / (1 / pi["rsub"] + 1j * omega * pi["csub"])
    network.admittance(pin_a, nodal.GROUND, 1 / substrate)
    network.admittance(pin_z, nodal.GROUND, 1 / substrate)


def _stamp(found, design, chain_model, instance, levels, corner, geometries, coupled=None):
    cell = instance.cell
    found.owner = instance.name
    if cell in SWITCH_CELLS:
        state = _state(cell, levels, instance.pins)
        _block(found, chain_model, cell, state, [instance.pins[port] for port in RF_PORTS[cell]], corner["name"])
    elif cell in geometries:
        leads = {key: measured.value(chain_model.data, "lead", cell, key) for key in measured.LEAD_KEYS}
        _inductor(found, instance, geometries[cell], leads, corner, chain_model.junctions, coupled)
    elif cell in chain_model.data["correction"]:
        # a T's parts from the equations, and what its extraction adds to them as measured
        _parts(found, design, instance, corner, levels, chain_model)
        g, c = measured.correction(chain_model.data, cell, corner["name"])
        found.block([instance.pins[port] for port in RF_PORTS[cell]], g, c)
    else:
        _parts(found, design, instance, corner, levels, chain_model)
        _wiring(found, chain_model.data, cell, instance.pins)


def _fixed(instance, geometries):
    return instance.cell in geometries or (instance.cell not in SWITCH_CELLS
                                           and bitcells.kind_of(instance.cell) in ("tee", "pad"))


def _coupled(chain_model):
    """Where the spirals' series branches wait for their coupling, or None in a model without it."""
    return {} if chain_model.junctions else None


def _couple(network, design, chain_model, coupled):
    """The spirals' series branches, with the mutual inductance of every two in one row."""
    if coupled is None:
        return
    names = list(coupled)
    index = {name: k for k, name in enumerate(names)}
    mutual = np.zeros((len(names), len(names)))
    for first, second, ph in spirals.mutuals(chain_model.spec, design.order):
        if first not in index or second not in index:
            raise LoadedError(f"{first} and {second} share a row, but the chain has no such spiral")
        mutual[index[first], index[second]] = mutual[index[second], index[first]] = ph * 1e-12
    network.owner = None
    network.coupled_rl([coupled[name] for name in names], mutual)


def _base(design, chain_model, corner, freq_hz):
    """The elements that no code changes: inductors, T cells and pads."""
    geometries = spirals.geometries(chain_model.spec)
    found = nodal.Network(freq_hz)
    coupled = _coupled(chain_model)
    for instance in core.instances(design):
        if _fixed(instance, geometries):
            _stamp(found, design, chain_model, instance, {}, corner, geometries, coupled)
    _couple(found, design, chain_model, coupled)
    return found, geometries


def _code(base, geometries, design, chain_model, code, corner):
    levels = decode.line_levels(design, code)
    found = base.branch()
    for instance in core.instances(design):
        if not _fixed(instance, geometries):
            _stamp(found, design, chain_model, instance, levels, corner, geometries)
    return found


def network(design, chain_model, corner, code, freq_hz=BAND_HZ):
    """The network of one code stamped whole, without a branch, so every element keeps its instance."""
    geometries = spirals.geometries(chain_model.spec)
    levels = decode.line_levels(design, code)
    found = nodal.Network(freq_hz)
    coupled = _coupled(chain_model)
    for instance in core.instances(design):
        _stamp(found, design, chain_model, instance, levels, corner, geometries, coupled)
    _couple(found, design, chain_model, coupled)
    return found


def sweep(design, chain_model, corner, codes=range(64), freq_hz=BAND_HZ):
    """S11, S21 and S22 of every code as (code, frequency) arrays."""
    base, geometries = _base(design, chain_model, corner, freq_hz)
    rows = [_code(base, geometries, design, chain_model, code, corner).two_port("RFIN", "RFOUT") for code in codes]
    return tuple(np.array([row[index] for row in rows]) for index in range(3))


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


# LOADED BIT VALUES

def bit_errors(design, chain_models, corners, freq_hz=BAND_HZ):
    """Each bit's own step (its code less code 0) less its weight, per model and corner, as (bit, frequency)
    arrays keyed (junctions, corner)."""
    codes = (0,) + SINGLE_CODES
    found = {}
    for chain_model in chain_models:
        for name, corner in corners.items():
            _, s21, _ = sweep(design, chain_model, corner, codes, freq_hz)
            loss = loss_db(s21)
            found[(chain_model.junctions, name)] = loss[1:] - loss[0] - np.array(WEIGHTS)[:, None]
    return found


def bit_cell(design, weight):
    names = [name for name, cell in design.cells.items()
             if math.isclose(cell.target_db, weight) and name not in designfile.PAD_NAMES]
    if len(names) != 1:
        raise LoadedError(f"{design.path}: {len(names)} cells carry the {weight:g} dB bit")
    return names[0]


def with_trims(design, trims):
    cells = dict(design.cells)
    for weight, trim in trims.items():
        name = bit_cell(design, weight)
        cells[name] = replace(cells[name], trim_db=round(float(trim), 4))
    return replace(design, cells=cells)


def code_errors(design, chain_models, corners, freq_hz=BAND_HZ):
    """A(code) - A(0) - 0.5 dB x code for codes 1 to 63, per model and corner, as (code, frequency) arrays."""
    found = {}
    for chain_model in chain_models:
        for name, corner in corners.items():
            _, s21, _ = sweep(design, chain_model, corner, range(64), freq_hz)
            loss = loss_db(s21)
            found[(chain_model.junctions, name)] = loss[1:] - loss[0] - 0.5 * np.arange(1, 64)[:, None]
    return found


def _room(errors, room_db):
    """Each case's room in dB, by the corner in its key."""
    return np.array([room_db.get(key[-1], 0.0) for key in errors])


def least_squares_trims(errors, reweights=MINIMAX_ROUNDS, room_db=None):
    """The change of every bit's trim that brings the worst case's RMS code error down, each trim taken to
    move its own bit's step one for one. A least-squares fit over every case and frequency, then Lawson's
    reweighting: each case's weight is multiplied by its RMS error and the fit repeated, which moves the
    fit toward the least worst case. A case with room counts its RMS error plus that room."""
    room = _room(errors, room_db or {})
    bits = np.array([[code >> index & 1 for index in range(len(WEIGHTS))] for code in range(1, 64)], float)
    stacked = np.stack(list(errors.values()))                   # case, code, frequency
    cases = stacked.shape[0]
    rows = np.broadcast_to(bits[None, :, None, :], stacked.shape + (len(WEIGHTS),)).reshape(cases, -1, len(WEIGHTS))
    targets = -stacked.reshape(cases, -1)
    weights = np.ones(cases)
    best = None
    for _ in range(reweights + 1):
        scale = np.sqrt(weights / weights.sum())[:, None]
        change, *_ = np.linalg.lstsq((rows * scale[:, :, None]).reshape(-1, len(WEIGHTS)),
                                     (targets * scale).reshape(-1), rcond=None)
        residual = stacked + (bits @ change)[None, :, None]
        per_case = np.sqrt(np.mean(residual ** 2, axis=1)).max(axis=1) + room
        if best is None or per_case.max() < best[0]:
            best = (per_case.max(), change)
        weights = weights * per_case
        if not weights.sum() > 0:
            break
    return best[1]


def guarded_trims(errors, guard_db=MIN_STEP_GUARD_DB, room_db=None):
    """The change of every bit's trim that minimises the worst case's RMS code error while every step from
    one code to the next stays at guard_db or more, in every case and at every frequency, on the same
    linear model as least_squares_trims. It starts from that fit; where SLSQP finds no point that holds
    the guard, the result is None."""
    from scipy.optimize import minimize

    bits = np.array([[code >> index & 1 for index in range(len(WEIGHTS))] for code in range(64)], float)
    stacked = np.stack(list(errors.values()))                   # case, code 1 to 63, frequency
    padded = np.concatenate([np.zeros_like(stacked[:, :1]), stacked], axis=1)
    # step k -> k + 1 = 0.5 + e(k + 1) - e(k) + (b(k + 1) - b(k)) . change
    steps = (0.5 + padded[:, 1:] - padded[:, :-1]).transpose(0, 2, 1).reshape(-1, 63)
    flips = bits[1:] - bits[:-1]
    start = least_squares_trims(errors, room_db=room_db)
    room = np.repeat(_room(errors, room_db or {}), stacked.shape[2])

    def rms(change):
        residual = stacked + (bits[1:] @ change)[None, :, None]
        return np.sqrt(np.mean(residual ** 2, axis=1)).reshape(-1) + room

    constraints = [{"type": "ineq", "fun": lambda x: x[-1] - rms(x[:-1])},
                   {"type": "ineq", "fun": lambda x: (steps + (flips @ x[:-1])[None, :] - guard_db).reshape(-1),
                    "jac": lambda x: np.hstack([np.tile(flips, (steps.shape[0], 1)),
                                                np.zeros((steps.size, 1))])}]
    first = np.append(start, rms(start).max())
    found = minimize(lambda x: x[-1], first, jac=lambda x: np.eye(len(x))[-1], constraints=constraints,
                     method="SLSQP", options={"maxiter": 200, "ftol": 1e-9})
    change = found.x[:-1]
    held = (steps + (flips @ change)[None, :]).min() >= guard_db - 1e-6
    return change if found.success and held else None


def worst_rms_db(errors, room_db=None):
    """The worst case's RMS code error, each case's plus its room."""
    room = room_db or {}
    return max(float(np.sqrt(np.mean(value ** 2, axis=0)).max()) + room.get(key[-1], 0.0)
               for key, value in errors.items())


def min_step_db(errors):
    """The smallest step from one code to the next over every case and frequency."""
    stacked = np.stack(list(errors.values()))
    padded = np.concatenate([np.zeros_like(stacked[:, :1]), stacked], axis=1)
    return float((0.5 + padded[:, 1:] - padded[:, :-1]).min())


def fit_trims(design, chain_models, corners, rounds=3, freq_hz=BAND_HZ, guard_db=MIN_STEP_GUARD_DB,
              room_db=SAMPLE_ROOM_DB):
    """Rounds of trims on the chain model, each the guarded fit where one exists, else the fit guarded at
    half the guard, else the Lawson fit. The design kept is the one with the least worst-case RMS
    amplitude error, each corner's plus its room, among those whose smallest step holds the guard, else
    half of it, else among all; that worst case after every round is returned with it."""
    current = design
    errors = code_errors(current, chain_models, corners, freq_hz)
    history = [worst_rms_db(errors, room_db)]

    def score(found):
        step = min_step_db(found)
        return (step < guard_db, step < guard_db / 2, worst_rms_db(found, room_db))

    best = (score(errors), current)
    for _ in range(rounds):
        # where no fit holds the guard, half of it is still worth holding
        change = guarded_trims(errors, guard_db, room_db)
        if change is None:
            change = guarded_trims(errors, guard_db / 2, room_db)
        if change is None:
            change = least_squares_trims(errors, room_db=room_db)
        current = with_trims(current, {weight: current.cells[bit_cell(current, weight)].trim_db + change[index]
                                       for index, weight in enumerate(WEIGHTS)})
        errors = code_errors(current, chain_models, corners, freq_hz)
        history.append(worst_rms_db(errors, room_db))
        if score(errors) < best[0]:
            best = (score(errors), current)
    return best[1], history


# AGAINST THE CORE'S OWN RUN

STEP_TOLERANCE_DB = 0.1         # each bit's own step at 14 GHz
LOSS_TOLERANCE_DB = 0.3         # code 0
PHASE_TOLERANCE_DEG = 1.0       # each bit's own phase step at 14 GHz
FOLDERS = {True: "coupled", False: "plain"}


def compare(design, chain_models, corners, root):
    """The model against the core's sp64 run at 14 GHz, off gates at -0.9 V, where the switch cells were
    measured: rows of (netlist, corner, figure, model, run, limit)."""
    from telstep import measure, sp64

    codes = (0,) + SINGLE_CODES
    rows = []
    for chain_model in chain_models:
        for name, corner in corners.items():
            folder = os.path.join(root, name, FOLDERS[chain_model.junctions])
            try:
                freq, raw = measure.read_sp64_run(folder, "sp64")
            except measure.MeasureError as error:
                raise LoadedError(f"{folder}: {error}") from error
            column = measure.centre_column(freq)
            simulated = raw[sp64.LEVELS[0]]["s_2_1"][list(codes), column]
            modelled = sweep(design, chain_model, corner, codes, [freq[column]])[1][:, 0]
            label = "junctions, leads and coupling" if chain_model.junctions else "stitched"
            loss = loss_db(np.array([modelled, simulated]))
            rows.append((label, name, "code 0 loss (dB)", loss[0, 0], loss[1, 0], LOSS_TOLERANCE_DB))
            for index, weight in enumerate(WEIGHTS):
                rows.append((label, name, f"{weight:g} dB step (dB)", loss[0, index + 1] - loss[0, 0],
                             loss[1, index + 1] - loss[1, 0], STEP_TOLERANCE_DB))
                phase = np.degrees(np.angle(np.array([modelled, simulated])[:, index + 1]
                                            / np.array([modelled, simulated])[:, 0]))
                rows.append((label, name, f"{weight:g} dB phase step (deg)", phase[0], phase[1], PHASE_TOLERANCE_DEG))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m telstep.optimise.loaded")
    parser.add_argument("spec", nargs="?", default="spec/ku_dsa.toml")
    parser.add_argument("--design", default="design/ku_dsa.sized.toml")
    parser.add_argument("--without-junctions", action="store_true")
    args = parser.parse_args(argv)
    try:
        spec = specfile.load(args.spec)
        design = designfile.load(args.design)
        chain_model = model(spec, junctions=not args.without_junctions)
        corners = cornerfile.load()
        print("| corner | code 0 loss at 14 GHz (dB) | " + " | ".join(f"{w:g} dB" for w in WEIGHTS) + " |")
        print("|---|---|" + "---|" * len(WEIGHTS))
        column = int(np.argmin(np.abs(BAND_HZ - CENTRE_HZ)))
        for name in cornerfile.NAMES:
            _, s21, _ = sweep(design, chain_model, corners[name], (0,) + SINGLE_CODES)
            loss = loss_db(s21)[:, column]
            print(f"| {name} | {loss[0]:.3f} | " + " | ".join(f"{value - loss[0]:.3f}" for value in loss[1:]) + " |")
    except (specfile.SpecError, designfile.DesignError, switch.FitError, measured.CellDataError,
            nodal.NodalError, LoadedError, cornerfile.CornerError, spirals.PlanError) as error:
        print(f"loaded: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
