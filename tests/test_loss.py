import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from telstep import cli, core, corners as cornerfile, design, spec as specfile
from telstep.equations import nodal
from telstep.optimise import loaded, loss

SPEC = os.path.join(ROOT, "spec", "ku_dsa.toml")
SIZED = os.path.join(ROOT, "design", "ku_dsa.sized.toml")
GARBLED = os.path.join(CASES, "loss", "garbled.toml")
F = np.array(loss.FREQ_HZ)


# THE COMMITTED DESIGN
@pytest.fixture(scope="module")
def committed():
    return specfile.load(SPEC), design.load(SIZED), cornerfile.load()


@pytest.mark.parametrize("junctions", [True, False])
def test_committed_budget_closes_at_every_corner(committed, junctions):
    spec, sized, corners = committed
    chain_model = loaded.model(spec, junctions=junctions)
    order = [instance.name for instance in core.instances(sized)]
    for name in cornerfile.NAMES:
        found = loss.budget(loaded.network(sized, chain_model, corners[name], 0, F), order)
        assert list(found.dissipated) == order
        total = found.reflected + found.transmitted + sum(found.dissipated.values())
        assert np.allclose(total, 1.0, rtol=1e-9, atol=0), name

        # the whole network gives the branched sweep's S21, and the dB figures add up to it
        s21 = loaded.sweep(sized, chain_model, corners[name], (0,), F)[1][0]
        assert np.allclose(loss.chain_db(found), loaded.loss_db(s21), rtol=1e-9, atol=0), name
        mismatch = -10 * np.log10(1 - found.reflected)
        assert np.allclose(mismatch + sum(loss.reaching_db(found).values()), loaded.loss_db(s21), rtol=1e-9), name


def test_printed_rows_follow_the_chain(committed, capsys):
    _, sized, _ = committed
    assert loss.main([SPEC, "--design", SIZED, "--without-junctions"]) == 0
    text = capsys.readouterr().out
    first = text.split("\n\n")[2].splitlines()
    assert text.split("\n\n")[1].startswith("tt: chain loss ")
    names = [line.split(" | ")[0][2:] for line in first[2:]]
    assert names == ["reflected at RFIN"] + [instance.name for instance in core.instances(sized)] \
        + ["transmitted to RFOUT", "sum"]
    assert first[-1].startswith("| sum | 100.00 | ")
    assert max(len(line) for line in text.splitlines() if line.startswith("|")) <= 140


# HAND CALCULATIONS
def test_series_resistor_by_hand():
    net = nodal.Network(F)
    net.owner = "r"
    net.resistor("a", "b", 10.0)
    found = loss.budget(net, ["r"], "a", "b")
    # I = 2 V / 110 ohm, P = 0.5 I^2 10 ohm against 4 V^2 / (8 x 50 ohm) available
    assert np.allclose(found.dissipated["r"], 4000 / 24200, rtol=1e-12)
    assert round(100 * found.dissipated["r"][1], 2) == 16.53


def test_shunt_resistor_by_hand():
    # both ports sit on the node, which the divider of 50 ohm into 50 ohm || 2 kohm sets
    net = nodal.Network(F)
    net.owner = "r"
    net.resistor("m", "0", 2000.0)
    found = loss.budget(net, ["r"], "m", "m")
    parallel = 50 * 2000 / 2050
    voltage = 2 * parallel / (50 + parallel)
    assert np.allclose(found.dissipated["r"], 0.5 * voltage ** 2 / 2000 / 0.01, rtol=1e-12)
    assert round(100 * found.dissipated["r"][1], 2) == 2.44


# TWO OWNERS IN EITHER ORDER
# 10 and 30 ohm in series take 2000 and 6000 of 19600 parts whichever comes first, and RFIN reflects 1600
# parts; the dB figure of each is of what is left when it is reached.
SHARES = {"a": 2000 / 19600, "b": 6000 / 19600}
REACHING = {("a", "b"): {"a": 10 * math.log10(18000 / 16000), "b": 10 * math.log10(16000 / 10000)},
            ("b", "a"): {"b": 10 * math.log10(18000 / 12000), "a": 10 * math.log10(12000 / 10000)}}


def _series(order):
    ohms = {"a": 10.0, "b": 30.0}
    net = nodal.Network(F)
    net.owner = order[0]
    net.resistor("in", "m", ohms[order[0]])
    net.owner = order[1]
    net.resistor("m", "out", ohms[order[1]])
    return loss.budget(net, list(order), "in", "out")


def _check(found, order):
    assert list(found.dissipated) == list(order)
    for owner, share in SHARES.items():
        assert np.allclose(found.dissipated[owner], share, rtol=1e-12), owner
    reaching = loss.reaching_db(found)
    for owner, value in REACHING[order].items():
        assert np.allclose(reaching[owner], value, rtol=1e-12), owner


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_each_owner_keeps_its_own_share_in_either_order(order):
    found = _series(order)
    _check(found, order)
    assert np.allclose(found.reflected, 1600 / 19600, rtol=1e-12)
    assert np.allclose(found.transmitted, 10000 / 19600, rtol=1e-12)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_swapped_owners_are_caught(order):
    found = _series(order)
    swapped = loss.Budget(found.freq_hz, found.reflected, {order[0]: found.dissipated[order[1]],
                                                           order[1]: found.dissipated[order[0]]}, found.transmitted)
    with pytest.raises(AssertionError):
        _check(swapped, order)


# OWNERS THAT DON'T MATCH THE CHAIN
def test_element_without_instance_fails():
    net = nodal.Network(F)
    net.owner = "a"
    net.resistor("in", "m", 10.0)
    net.owner = None
    net.resistor("m", "out", 30.0)
    with pytest.raises(loss.LossError, match="elements of None belong to no instance"):
        loss.budget(net, ["a"], "in", "out")


def test_instance_without_element_fails():
    net = nodal.Network(F)
    net.owner = "a"
    net.resistor("in", "out", 10.0)
    with pytest.raises(loss.LossError, match="b stamped no element"):
        loss.budget(net, ["a", "b"], "in", "out")


def test_branch_has_no_owners_for_its_base():
    base = nodal.Network(F)
    base.owner = "a"
    base.resistor("in", "m", 10.0)
    branch = base.branch()
    branch.owner = "b"
    branch.resistor("m", "out", 30.0)
    with pytest.raises(nodal.NodalError, match="no owners"):
        loss.budget(branch, ["a", "b"], "in", "out")


# BAD INPUT
@pytest.mark.parametrize("option, path", [("--data", os.path.join(CASES, "loss", "none.toml")), ("--data", GARBLED),
                                          ("--design", os.path.join(CASES, "loss", "none.toml"))])
def test_unreadable_input_fails_with_its_path(capsys, option, path):
    assert loss.main([SPEC, "--design", SIZED, option, path]) == 1
    captured = capsys.readouterr()
    assert path in captured.err and not captured.out


def test_missing_spec_fails_with_its_path(tmp_path, capsys):
    missing = str(tmp_path / "none.toml")
    assert cli.main(["loss", missing, "--design", SIZED]) == 1
    assert f"{missing}: -: cannot read" in capsys.readouterr().err


def test_command_exits_non_zero_on_garbled_data():
    run = subprocess.run([sys.executable, "-m", "telstep.cli", "loss", SPEC, "--data", GARBLED], cwd=ROOT,
                         env={**os.environ, "PYTHONPATH": ROOT}, capture_output=True, text=True)
    assert run.returncode == 1
    assert f"can't read the cell data {GARBLED}" in run.stderr
