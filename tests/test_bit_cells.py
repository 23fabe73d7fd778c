import cmath
import math
import os

import pytest

from conftest import PAD_CELLS, ROOT
from telstep import bitcells, cascade, corners, design, devices, inductors, ngspice, nport, spec, wiring
from telstep.equations import capacitor, resistor

SIZED = os.path.join(ROOT, "design", "ku_dsa.sized.toml")
CODE0_RL_DB = 8.3
CELLS = bitcells.cells(design.load(SIZED))
COMPOSITES = [(cell, port) for cell in CELLS if cell not in wiring.SWITCHES for port in devices.RF_PORTS[cell]]
PAD_PORTS = [(cell, port) for cell in PAD_CELLS for port in devices.RF_PORTS[cell]]


@pytest.fixture(scope="module")
def sized():
    return design.load(SIZED)


@pytest.fixture(scope="module")
def touchstones(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("nport")
    nport.extract(CELLS, str(extracted), str(folder / "touchstone"), str(folder / "runs"))
    return folder / "touchstone"


@pytest.fixture(scope="module")
def junction_touchstones(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("nport_junctions")
    gds = extracted.parent.parent / "gds"
    nport.extract(CELLS, str(extracted), str(folder / "touchstone"), str(folder / "runs"), gds=str(gds))
    return folder / "touchstone"


@pytest.fixture(scope="module")
def pad_touchstones(padded_extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("nport_pads")
    nport.extract(PAD_CELLS, str(padded_extracted), str(folder / "touchstone"), str(folder / "runs"), workers=2)
    return folder / "touchstone"


@pytest.fixture(scope="module")
def own_inductors(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inductors")
    inductors.extract_leads(spec.load(os.path.join(ROOT, "spec", "ku_dsa.toml")), str(folder / "own"),
                            str(folder / "work"))
    return folder / "own"


@pytest.fixture(scope="module")
def inductor_touchstones(extracted, own_inductors, tmp_path_factory):
    """The chain's cells with and without the isolbox junctions, and the inductor cells."""
    folder = tmp_path_factory.mktemp("nport_inductors")
    gds = extracted.parent.parent / "gds"
    cells = CELLS + list(devices.INDUCTOR_CELLS)
    for netlists, junctions in (("magic", None), ("junctions", str(gds))):
        nport.extract(cells, str(extracted), str(folder / netlists), str(folder / f"runs_{netlists}"), gds=junctions,
                      inductors=str(own_inductors))
    return folder


# WIRING OF EVERY RF PORT
# the end pads from the case that holds them, with their schematics beside their extractions
@pytest.mark.parametrize("cell, port", COMPOSITES + PAD_PORTS,
                         ids=[f"{cell}-{port}" for cell, port in COMPOSITES + PAD_PORTS])
def test_rf_port_within_budget(request, cell, port):
    if cell in PAD_CELLS:
        extracted = request.getfixturevalue("padded_extracted")
        schematics = extracted.parent.parent / "cells"
    else:
        extracted, schematics = request.getfixturevalue("extracted"), os.path.join(ROOT, "cells")
    row = {row.port: row for row in wiring.rows(cell, str(extracted), str(schematics))}[port]
    print(f"{cell} {port}: {row.added_ff:.2f} fF added ({row.total_ff:.2f} fF in all, {row.switch_ff:.2f} fF in its "
          f"switch cells), budget {wiring.BUDGET_FF:g} fF")
    assert row.passed, f"{cell} {port} adds {row.added_ff:.2f} fF against the {wiring.BUDGET_FF:g} fF budget"


# PER-CELL S-PARAMETERS
def test_every_state_of_every_cell_is_written_and_read_back(touchstones, pad_touchstones):
    for folder, cells in ((touchstones, CELLS), (pad_touchstones, PAD_CELLS)):
        for corner in corners.NAMES:
            for cell in cells:
                for state in nport.states_of(cell):
                    network = nport.read(nport.touchstone_path(str(folder), corner, cell, state),
                                         len(devices.RF_PORTS[cell]))
                    assert network.nports == len(devices.RF_PORTS[cell])


# CODE 0 FROM THE EXTRACTED CELLS
@pytest.mark.parametrize("netlists, corner", [("magic", "ss_hot"), ("magic", "ff_cold"),
                                              ("junctions", "ss_hot"), ("junctions", "ff_cold")])
def test_code0_return_loss(request, sized, netlists, corner):
    """Magic's netlists, then the same with one kit isolbox per drawn isolbox, the netlist whose figures count."""
    folder = request.getfixturevalue("touchstones" if netlists == "magic" else "junction_touchstones")
    chain = cascade.chain(cascade.load(str(folder), corner, sized), sized, cascade.reference(sized))
    rl_in, rl_out = cascade.return_loss_db(chain, cascade.RL_FREQUENCY_HZ)
    print(f"code 0 on {netlists} netlists at {corner}, 16 GHz: return loss {rl_in:.3f} dB in, {rl_out:.3f} dB out")
    assert min(rl_in, rl_out) >= CODE0_RL_DB, f"{rl_in:.2f} dB in, {rl_out:.2f} dB out at {corner}"


@pytest.mark.parametrize("netlists, corner", [("magic", "ss_hot"), ("magic", "ff_cold"),
                                              ("junctions", "ss_hot"), ("junctions", "ff_cold")])
def test_code0_return_loss_with_inductors(inductor_touchstones, sized, netlists, corner):
    """Code 0 with the inductor cells of the spec at RFIN, RFOUT and in both paths of every steered bit."""
    networks = cascade.load(str(inductor_touchstones / netlists), corner, sized, inductors=True)
    chain = cascade.chain(networks, sized, cascade.reference(sized), inductors=True)
    rl_in, rl_out = cascade.return_loss_db(chain, cascade.RL_FREQUENCY_HZ)
    loss, worst_in, worst_out = cascade.band_worst(chain)
    print(f"code 0 with inductors on {netlists} netlists at {corner}: return loss at 16 GHz {rl_in:.3f} dB in, "
          f"{rl_out:.3f} dB out; over 12 to 16 GHz loss up to {loss:.3f} dB, return loss down to {worst_in:.3f} "
          f"and {worst_out:.3f} dB")
    assert min(rl_in, rl_out) >= CODE0_RL_DB, f"{rl_in:.2f} dB in, {rl_out:.2f} dB out at {corner}"


# 16 DB T IN CLOSED FORM
def test_tee_16db_at_12ghz_in_closed_form(sized, tmp_path):
    """Schematic tpad_16db in ngspice against the closed form of a bridged T of its drawn resistors and cmim."""
    tt = corners.load()["tt"]
    with open(os.path.join(ROOT, "cells", "tpad_16db.spice")) as stream:
        result = ngspice.run_job(nport.job("tpad_16db", stream.read(), tt), str(tmp_path))
    network = nport.networks(result, "tpad_16db")["pass"]
    s21, s11 = network.s[0, 1, 0], network.s[0, 0, 0]
    assert network.f[0] == 12e9

    # the T as a pi (star to delta), with the cmim across the series arms or beside R2
    parts = {part.name: part for part in bitcells.parts(sized, "tpad_16db")}
    r1 = resistor.resistance_ohm("rppd", parts["R1A"].w_um, parts["R1A"].l_um, tt)
    r2 = resistor.resistance_ohm("rppd", parts["R2"].w_um, parts["R2"].l_um, tt)
    farad = capacitor.capacitance_ff(parts["C1"].w_um, parts["C1"].l_um, tt) * 1e-15
    cap = 2j * math.pi * 12e9 * farad
    bridge = tuple(parts["C1"].nodes) == ("TA", "TB")
    arm = r2 if bridge else 1 / (1 / r2 + cap)
    star = r1 * r1 + 2 * r1 * arm
    across = arm / star + (cap if bridge else 0)
    shunt = r1 / star
    y0 = 1 / 50
    denominator = (y0 + across + shunt) ** 2 - across ** 2
    s21_closed = 2 * across * y0 / denominator
    s11_closed = (y0 ** 2 - (across + shunt) ** 2 + across ** 2) / denominator

    loss, loss_closed = -20 * math.log10(abs(s21)), -20 * math.log10(abs(s21_closed))
    phase, phase_closed = math.degrees(cmath.phase(s21)), math.degrees(cmath.phase(s21_closed))
    print(f"tpad_16db at 12 GHz, tt: {loss:.4f} dB and {phase:+.3f} deg by ngspice, "
          f"{loss_closed:.4f} dB and {phase_closed:+.3f} deg in closed form; |S11| {abs(s11):.4f} and {abs(s11_closed):.4f}")
    # the rppd model's own capacitance to the substrate, left out of the closed form, lags about 0.2 degrees
    assert loss == pytest.approx(loss_closed, abs=0.05)
    assert phase == pytest.approx(phase_closed, abs=0.5)
    assert abs(s11) == pytest.approx(abs(s11_closed), abs=0.01)
