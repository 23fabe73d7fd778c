import math

import numpy as np
import pytest

from telstep.metrics import (STATES, STEP_DB, MeasureError, attenuation_db, chain_figures, il_ref_db,
                             min_step_db, nonmonotonic_steps, phase_error_deg, rl_db, rl_in_db,
                             rl_out_db, rms_amp_db, rms_phase_deg)

CODES = np.arange(STATES)[:, None]
ALTERNATE = np.where(CODES == 0, 0.0, (-1.0) ** CODES)    # +1, -1 from code 1 on, 0 at code 0
FREQ = np.array([12e9, 14e9, 16e9])


def ideal(columns=3, base=3.0):
    return base + STEP_DB * CODES + np.zeros((1, columns))


def chain(attenuation, phase=30.0):
    return 10 ** (-np.asarray(attenuation) / 20) * np.exp(1j * np.radians(phase))


def reflection(worst_db, worst_at, second_db, second_at):
    loss = np.full((STATES, 3), 20.0)
    loss[worst_at] = worst_db
    loss[second_at] = second_db
    return chain(loss)


# HAND CASE

def test_hand_calculated_chain():
    attenuation = ideal(columns=1)
    attenuation[5, 0] += 0.3
    attenuation[40, 0] -= 0.4
    phase = np.full((STATES, 1), 30.0)
    phase[7, 0] = 24.0
    s21 = chain(attenuation, phase)

    assert attenuation_db(s21)[5, 0] == pytest.approx(3 + 2.5 + 0.3, rel=1e-9)
    assert rms_amp_db(s21) == pytest.approx(math.sqrt((0.3 ** 2 + 0.4 ** 2) / 63), rel=1e-9)
    assert il_ref_db(s21) == pytest.approx(3.0, rel=1e-9)
    assert nonmonotonic_steps(s21) == 0
    assert min_step_db(s21) == pytest.approx(0.1, rel=1e-9)     # code 39 to 40

    error = phase_error_deg(s21)
    assert error.shape == (STATES, 1)
    assert error[7, 0] == pytest.approx(-6.0, abs=1e-12)
    assert error[7, 0] < 0
    assert np.all(np.abs(np.delete(error, 7, axis=0)) < 1e-12)
    assert rms_phase_deg(s21) == pytest.approx(math.sqrt(6.0 ** 2 / 63), rel=1e-9)


def test_lagging_code_reads_negative():
    s21 = np.full((STATES, 1), 0.7 * np.exp(1j * 0.4))
    s21[9, 0] = s21[0, 0] * np.exp(-1j * np.radians(10))
    assert phase_error_deg(s21)[9, 0] == pytest.approx(-10.0, abs=1e-12)


def test_chain_figures_match_the_functions():
    attenuation = ideal()
    attenuation[20, 1] += 0.7
    phase = 30.0 + 3.0 * ALTERNATE * np.array([1.0, 2.0, 0.5])
    s21 = chain(attenuation, phase)
    s11 = reflection(12.0, (3, 0), 15.0, (50, 2))
    s22 = reflection(11.0, (60, 1), 14.0, (0, 0))

    figures = chain_figures(FREQ, s11, s21, s22)
    assert figures == {
        "rms_amp_db": rms_amp_db(s21),
        "rms_phase_deg": rms_phase_deg(s21),
        "il_ref_db": il_ref_db(s21),
        "rl_in_db": rl_in_db(s11),
        "rl_out_db": rl_out_db(s22),
        "nonmonotonic_steps": nonmonotonic_steps(s21),
        "min_step_db": min_step_db(s21),
    }
    assert figures["rl_in_db"] == pytest.approx(12.0, rel=1e-9)
    assert figures["rl_out_db"] == pytest.approx(11.0, rel=1e-9)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["rms_phase_deg"] == pytest.approx(6.0, rel=1e-9)


# PHASE WRAPPING

def test_phase_wraps_across_180():
    s21 = np.ones((STATES, 3), complex)
    s21[:, 0] = np.exp(1j * np.radians(175))
    s21[1, 0] = np.exp(1j * np.radians(-175))
    s21[:, 1] = 1j
    s21[2, 1] = -1j
    s21[3, 2] = complex(-1.0, -0.0)

    error = phase_error_deg(s21)
    assert error[1, 0] == pytest.approx(10.0, abs=1e-12)
    assert error[2, 1] == 180.0
    assert error[3, 2] == 180.0
    assert np.all((error > -180) & (error <= 180))
    assert rms_phase_deg(s21[:, :1]) == pytest.approx(math.sqrt(10.0 ** 2 / 63), rel=1e-9)


# LIMITS AND WORST PICKS

@pytest.mark.parametrize("errors, expected", [
    ((0.501, 0.3, 0.499), 0.501),
    ((0.499, 0.3, 0.501), 0.501),
    ((0.499, 0.3, 0.2), 0.499),
    ((0.2, 0.3, 0.499), 0.499),
])
def test_rms_amp_worst_frequency(errors, expected):
    s21 = chain(ideal() + ALTERNATE * np.array(errors))
    figure = rms_amp_db(s21)
    assert figure == pytest.approx(expected, rel=1e-9)
    assert (figure > 0.5) == (expected > 0.5)


@pytest.mark.parametrize("errors, expected", [
    ((5.01, 2.0, 4.99), 5.01),
    ((4.99, 2.0, 5.01), 5.01),
    ((4.99, 2.0, 1.0), 4.99),
    ((1.0, 2.0, 4.99), 4.99),
])
def test_rms_phase_worst_frequency(errors, expected):
    s21 = chain(ideal(), -170.0 + ALTERNATE * np.array(errors))
    figure = rms_phase_deg(s21)
    assert figure == pytest.approx(expected, rel=1e-9)
    assert (figure > 5.0) == (expected > 5.0)


@pytest.mark.parametrize("bases, expected", [
    ((10.01, 6.0, 9.99), 10.01),
    ((9.99, 6.0, 10.01), 10.01),
    ((9.99, 6.0, 5.0), 9.99),
    ((5.0, 6.0, 9.99), 9.99),
])
def test_il_ref_worst_frequency(bases, expected):
    s21 = chain(ideal(base=np.array(bases)))
    figure = il_ref_db(s21)
    assert figure == pytest.approx(expected, rel=1e-9)
    assert (figure > 10.0) == (expected > 10.0)


@pytest.mark.parametrize("function", [rl_in_db, rl_out_db, rl_db])
@pytest.mark.parametrize("worst_at, second_at", [
    ((0, 0), (63, 2)),
    ((63, 2), (0, 0)),
    ((63, 0), (0, 2)),
    ((0, 2), (63, 0)),
    ((31, 1), (0, 0)),
])
@pytest.mark.parametrize("worst_db", [7.99, 8.01])
def test_return_loss_worst_state_and_frequency(function, worst_at, second_at, worst_db):
    figure = function(reflection(worst_db, worst_at, 9.0, second_at))
    assert figure == pytest.approx(worst_db, rel=1e-9)
    assert (figure < 8.0) == (worst_db < 8.0)


@pytest.mark.parametrize("step, expected", [(0.0, 1), (-0.2, 1), (1e-6, 0)])
def test_nonmonotonic_step_at_zero(step, expected):
    attenuation = ideal()
    attenuation[10, 1] = attenuation[9, 1] + step
    assert nonmonotonic_steps(chain(attenuation)) == expected


def test_nonmonotonic_counts_end_codes_and_every_frequency():
    attenuation = ideal()
    attenuation[1, 0] = attenuation[0, 0]
    attenuation[63, 2] = attenuation[62, 2]
    attenuation[30, :] = attenuation[29, :]
    assert nonmonotonic_steps(chain(attenuation)) == 5


def _with_step(attenuation, code, column, step):
    attenuation[code + 1:, column] += step - STEP_DB
    return attenuation


@pytest.mark.parametrize("worst_at, second_at", [
    ((0, 0), (62, 2)),
    ((62, 2), (0, 0)),
    ((62, 0), (0, 2)),
    ((0, 2), (62, 0)),
])
@pytest.mark.parametrize("least", [0.099, 0.101])
def test_min_step_least_code_and_frequency(worst_at, second_at, least):
    attenuation = _with_step(ideal(), *worst_at, least)
    attenuation = _with_step(attenuation, *second_at, 0.2)
    figure = min_step_db(chain(attenuation))
    assert figure == pytest.approx(least, rel=1e-9)
    assert (figure < 0.1) == (least < 0.1)


# BROKEN INPUT

SINGLE = [attenuation_db, phase_error_deg, rms_amp_db, rms_phase_deg, il_ref_db, rl_db, rl_in_db,
          rl_out_db, nonmonotonic_steps, min_step_db]


def _good():
    return chain(ideal(columns=2))


def _spoilt(code, column, value):
    s = _good()
    s[code, column] = value
    return s


BROKEN = {
    "63 rows": (_good()[:63], "63 rows"),
    "65 rows": (np.vstack([_good(), _good()[:1]]), "65 rows"),
    "1-D": (_good()[:, 0], "1-D"),
    "3-D": (_good()[None], "3-D"),
    "no columns": (_good()[:, :0], "no frequency columns"),
    "NaN": (_spoilt(20, 1, np.nan), "NaN or infinite at code 20, column 1"),
    "inf": (_spoilt(5, 0, np.inf), "NaN or infinite at code 5, column 0"),
    "complex inf": (_spoilt(63, 1, complex(0.1, np.inf)), "NaN or infinite at code 63"),
    "zero": (_spoilt(12, 0, 0), "zero at code 12, column 0"),
    "strings": (np.full((STATES, 2), "0.5"), "not numeric"),
    "None": (None, "not numeric"),
    "None inside": ([[0.5, None]] * STATES, "not numeric"),
    "ragged": ([[0.5, 0.5]] * 63 + [[0.5]], "not a rectangular array"),
}


@pytest.mark.parametrize("function", SINGLE)
@pytest.mark.parametrize("case", BROKEN)
def test_broken_state_array_fails(function, case):
    value, message = BROKEN[case]
    with pytest.raises(MeasureError, match=message):
        function(value)


@pytest.mark.parametrize("port", range(3))
@pytest.mark.parametrize("case", ["63 rows", "NaN", "zero", "strings", "None"])
def test_chain_figures_broken_port_fails(port, case):
    value, message = BROKEN[case]
    arrays = [chain(np.full((STATES, 2), 15.0)), _good(), chain(np.full((STATES, 2), 15.0))]
    arrays[port] = value
    with pytest.raises(MeasureError, match=message):
        chain_figures(FREQ[:2], *arrays)


@pytest.mark.parametrize("shapes", [((STATES, 3), (STATES, 2), (STATES, 2)),
                                    ((STATES, 2), (STATES, 2), (STATES, 3))])
def test_chain_figures_unequal_shapes_fail(shapes):
    arrays = [chain(np.full(shape, 15.0)) for shape in shapes]
    with pytest.raises(MeasureError, match="unequal shapes"):
        chain_figures(FREQ[:2], *arrays)


@pytest.mark.parametrize("freq, message", [
    ([12e9, 14e9, 14e9], "not strictly increasing"),
    ([16e9, 14e9, 12e9], "not strictly increasing"),
    ([12e9, 16e9, 14e9], "not strictly increasing"),
    ([[12e9, 14e9, 16e9]], "2-D, expected 1-D"),
    ([12e9, 14e9], "2 frequencies for 3"),
    ([12e9, 14e9, 16e9, 18e9], "4 frequencies for 3"),
    ([12e9, np.nan, 16e9], "NaN or infinite"),
    ([12e9, 14e9, np.inf], "NaN or infinite"),
    (["12e9", "14e9", "16e9"], "not real numbers"),
    (None, "not real numbers"),
])
def test_chain_figures_broken_frequency_fails(freq, message):
    s = chain(ideal())
    with pytest.raises(MeasureError, match=message):
        chain_figures(freq, s * 0.1, s, s * 0.1)
