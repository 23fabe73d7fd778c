import os

import numpy as np
import pytest

from conftest import ROOT
from telstep import corners, design, spec as specfile
from telstep.equations import measured
from telstep.optimise import loaded

SPEC = os.path.join(ROOT, "spec", "ku_dsa.toml")
SIZED = os.path.join(ROOT, "design", "ku_dsa.sized.toml")
BITS = np.array([[code >> index & 1 for index in range(6)] for code in range(1, 64)], float)


def _errors(offsets, frequencies=3):
    """Code errors of a chain whose bits are off by the given dB and do not load each other."""
    return np.repeat((BITS @ np.asarray(offsets, float))[:, None], frequencies, axis=1)


# TRIMS FROM CODE ERRORS
def test_independent_offsets_come_back_exactly():
    offsets = [0.05, -0.1, 0.3, 0.2, -0.15, 0.6]
    change = loaded.least_squares_trims({(True, "tt"): _errors(offsets)})
    assert change == pytest.approx([-value for value in offsets], abs=1e-9)


@pytest.mark.parametrize("order", [("mild", "hard"), ("hard", "mild")])
def test_worst_case_pulls_the_fit_in_either_order(order):
    cases = {"mild": _errors([0, 0, 0.1, 0, 0, 0]), "hard": _errors([0, 0, 0.5, 0, 0, 0])}
    errors = {name: cases[name] for name in order}
    plain = loaded.least_squares_trims(errors, reweights=0)
    leaning = loaded.least_squares_trims(errors)
    assert plain[2] == pytest.approx(-0.3, abs=1e-9)
    # with two cases the minimax trim sits midway, -0.3 dB, as the plain fit does
    assert leaning[2] == pytest.approx(-0.3, abs=1e-3)

    cases = {"mild": _errors([0, 0, 0.1, 0, 0, 0]), "hard": _errors([0, 0, 0.5, 0, 0, 0]),
             "hard2": _errors([0, 0, 0.5, 0, 0, 0])}
    errors = {name: cases[name] for name in (order + ("hard2",))}
    plain = loaded.least_squares_trims(errors, reweights=0)
    leaning = loaded.least_squares_trims(errors)
    worst = [max(np.sqrt(np.mean((value + (BITS @ change)[:, None]) ** 2, axis=0)).max()
                 for value in errors.values()) for change in (plain, leaning)]
    assert worst[1] < worst[0]


def test_worst_rms_picks_the_largest_case_and_frequency():
    low, high = _errors([0.1, 0, 0, 0, 0, 0]), _errors([0, 0, 0, 0, 0, 0.2])
    high[:, 1] *= 2
    expected = float(np.sqrt(np.mean((BITS @ [0, 0, 0, 0, 0, 0.4]) ** 2)))
    assert loaded.worst_rms_db({"a": low, "b": high}) == pytest.approx(expected)
    assert loaded.worst_rms_db({"b": high, "a": low}) == pytest.approx(expected)


def _fake_rounds(monkeypatch, rounds):
    """code_errors hands out the given (constant error, drop at code 32) rounds in turn."""
    seen = iter(rounds)

    def fake_errors(current, models, corner_list, freq_hz=None):
        level, drop = next(seen)
        found = np.full((63, 1), level)
        found[31:] -= drop
        return {(True, "ss_hot"): found}

    monkeypatch.setattr(loaded, "code_errors", fake_errors)
    monkeypatch.setattr(loaded, "guarded_trims", lambda errors, guard, room: None)
    monkeypatch.setattr(loaded, "least_squares_trims", lambda errors, room_db: np.full(6, 0.01))


def test_fit_keeps_the_round_with_the_least_worst_error(monkeypatch):
    sized = design.load(SIZED)
    _fake_rounds(monkeypatch, [(0.9, 0.0), (0.3, 0.0), (0.5, 0.0)])
    kept, history = loaded.fit_trims(sized, [], {}, rounds=2)
    assert history == pytest.approx([0.9, 0.3, 0.5])
    assert kept.cells["tpad_8db"].trim_db == pytest.approx(round(sized.cells["tpad_8db"].trim_db + 0.01, 4))


# (error, drop at code 32) of the start and two rounds; a step is 0.5 - drop
@pytest.mark.parametrize("rounds, kept_round", [
    ([(0.9, 0.0), (0.3, 0.41), (0.5, 0.0)], 2),     # round 1 leaves 0.09 dB, short of the guard
    ([(0.9, 0.0), (0.3, 0.39), (0.5, 0.0)], 1),
    ([(0.9, 0.47), (0.3, 0.46), (0.5, 0.44)], 2),   # nothing holds the guard; round 2 holds half of it
    ([(0.9, 0.47), (0.3, 0.44), (0.5, 0.44)], 1),
], ids=["guard-broken", "guard-held", "half-broken", "half-held"])
def test_the_kept_round_holds_the_guard_else_half_of_it(monkeypatch, rounds, kept_round):
    sized = design.load(SIZED)
    _fake_rounds(monkeypatch, rounds)
    kept, _ = loaded.fit_trims(sized, [], {}, rounds=2)
    trim = sized.cells["tpad_8db"].trim_db
    expected = round(round(trim + 0.01, 4) + 0.01, 4) if kept_round == 2 else round(trim + 0.01, 4)
    assert kept.cells["tpad_8db"].trim_db == pytest.approx(expected)


def test_where_no_fit_holds_the_guard_half_of_it_is_tried(monkeypatch):
    sized = design.load(SIZED)
    _fake_rounds(monkeypatch, [(0.9, 0.0), (0.3, 0.0)])
    tried = []

    def guarded(errors, guard, room):
        tried.append(guard)
        return None if guard > 0.06 else np.full(6, 0.02)

    monkeypatch.setattr(loaded, "guarded_trims", guarded)
    kept, _ = loaded.fit_trims(sized, [], {}, rounds=1)
    assert tried == [0.1, 0.05]
    assert kept.cells["tpad_8db"].trim_db == pytest.approx(round(sized.cells["tpad_8db"].trim_db + 0.02, 4))


def test_min_step_picks_the_smallest_in_either_order():
    falling = _errors([0, 0, 0, 0, 0, -0.45])
    rising = _errors([0, 0, 0, 0, 0, 0.2])
    expected = 0.5 - 0.45 - (BITS[30] @ [0, 0, 0, 0, 0, -0.45])
    assert loaded.min_step_db({"a": falling, "b": rising}) == pytest.approx(expected)
    assert loaded.min_step_db({"b": rising, "a": falling}) == pytest.approx(expected)


def test_guarded_fit_holds_the_guard_on_the_linear_model():
    # the 16 dB bit 0.5 dB short breaks the step from 31 to 32; the guarded fit mends it
    errors = {"tt": _errors([0.1, 0.1, 0.1, 0.1, 0.1, -0.5]), "ff_cold": _errors([0.1, 0.1, 0.1, 0.1, 0.1, -0.3])}
    assert loaded.min_step_db(errors) < 0.1
    change = loaded.guarded_trims(errors, 0.1)
    moved = {name: value + (BITS @ change)[:, None] for name, value in errors.items()}
    assert loaded.min_step_db(moved) >= 0.1 - 1e-6


# ROOM FOR THE MONTE CARLO AT TT
@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_room_holds_its_corner_lower_in_either_order(order):
    # the 2 dB bit 0.3 dB long at tt and short at ss_hot: without room the trim is 0; with 0.1 dB at tt the
    # minimax sits where c |0.3 + t| + 0.1 = c |0.3 - t|, c = sqrt(32 / 63), so t = -0.1 / (2 c)
    cases = {"tt": _errors([0, 0, 0.3, 0, 0, 0]), "ss_hot": _errors([0, 0, -0.3, 0, 0, 0])}
    errors = {(True, name): cases[name] for name in order}
    scale = np.sqrt(32 / 63)
    assert loaded.least_squares_trims(errors)[2] == pytest.approx(0.0, abs=1e-3)
    assert loaded.least_squares_trims(errors, room_db={"tt": 0.1})[2] == pytest.approx(-0.1 / (2 * scale), abs=2e-3)
    assert loaded.guarded_trims(errors, 0.1, {"tt": 0.1})[2] == pytest.approx(-0.1 / (2 * scale), abs=1e-4)


def test_worst_rms_adds_each_corners_room():
    errors = {(True, "tt"): _errors([0, 0, 0.3, 0, 0, 0]), (False, "ss_hot"): _errors([0, 0, 0.35, 0, 0, 0])}
    scale = np.sqrt(32 / 63)
    assert loaded.worst_rms_db(errors) == pytest.approx(0.35 * scale)
    assert loaded.worst_rms_db(errors, {"tt": 0.1}) == pytest.approx(0.3 * scale + 0.1)
    assert loaded.worst_rms_db(errors, {"tt": 0.01}) == pytest.approx(0.35 * scale)


def test_fit_that_does_not_converge_gives_none(monkeypatch):
    import scipy.optimize

    class Failed:
        success = False
        x = np.zeros(7)

    monkeypatch.setattr(scipy.optimize, "minimize", lambda *args, **kwargs: Failed())
    assert loaded.guarded_trims({"tt": _errors([0.1, 0.1, 0.1, 0.1, 0.1, -0.5])}, 0.1) is None


# THE CHAIN MODEL
@pytest.fixture(scope="module")
def chain():
    spec = specfile.load(SPEC)
    return design.load(SIZED), loaded.model(spec, True), loaded.model(spec, False), corners.load()


def test_steps_follow_the_code(chain):
    sized, joined, _, corner_list = chain
    _, s21, _ = loaded.sweep(sized, joined, corner_list["tt"], range(64), [14e9])
    loss = loaded.loss_db(s21[:, 0])
    # within a dB of the ideal staircase, and the 16 dB bit is at least 15 dB
    assert np.all(np.abs(loss - loss[0] - 0.5 * np.arange(64)) < 1.0)
    assert loss[32] - loss[0] > 15.0


def test_junctions_cost_loss_at_every_corner(chain):
    sized, joined, bare, corner_list = chain
    for name in ("tt", "ss_hot", "ff_cold"):
        with_junctions = loaded.loss_db(loaded.sweep(sized, joined, corner_list[name], (0,), [14e9])[1])
        without = loaded.loss_db(loaded.sweep(sized, bare, corner_list[name], (0,), [14e9])[1])
        assert with_junctions[0, 0] > without[0, 0]


def test_ss_hot_loses_more_than_ff_cold(chain):
    sized, joined, _, corner_list = chain
    hot = loaded.loss_db(loaded.sweep(sized, joined, corner_list["ss_hot"], (0,), [14e9])[1])[0, 0]
    cold = loaded.loss_db(loaded.sweep(sized, joined, corner_list["ff_cold"], (0,), [14e9])[1])[0, 0]
    assert hot > cold + 2.0


def test_missing_cell_data_fails_with_its_path(tmp_path):
    with pytest.raises(measured.CellDataError, match=str(tmp_path / "none.toml")):
        loaded.model(specfile.load(SPEC), path=str(tmp_path / "none.toml"))


def test_bit_of_no_cell_fails(chain):
    with pytest.raises(loaded.LoadedError, match="3 dB"):
        loaded.bit_cell(chain[0], 3.0)


def test_the_own_runs_model_couples_the_spirals_and_the_other_does_not(chain, monkeypatch):
    from telstep import spirals

    sized, joined, bare, corner_list = chain
    network = loaded.network(sized, joined, corner_list["tt"], 0, [14e9])
    assert len(network.coupled) == 1 and len(network.coupled[0][0]) == 10
    assert loaded.network(sized, bare, corner_list["tt"], 0, [14e9]).coupled == []

    # with the mutuals at zero the steps move, so the coupling is in the sweep
    coupled = loaded.sweep(sized, joined, corner_list["tt"], (0, 32), [14e9])[1]
    pairs = spirals.mutuals(joined.spec, sized.order)
    monkeypatch.setattr(spirals, "mutuals", lambda spec, order: [(a, b, 0.0) for a, b, _ in pairs])
    uncoupled = loaded.sweep(sized, joined, corner_list["tt"], (0, 32), [14e9])[1]
    assert not np.allclose(coupled, uncoupled, rtol=1e-4)


def test_a_row_pair_outside_the_chain_fails(chain, monkeypatch):
    from telstep import spirals

    sized, joined, _, corner_list = chain
    monkeypatch.setattr(spirals, "mutuals", lambda spec, order: [("ind_in", "ind_t32_ref", -1.0)])
    with pytest.raises(loaded.LoadedError, match="ind_t32_ref"):
        loaded.sweep(sized, joined, corner_list["tt"], (0,), [14e9])
