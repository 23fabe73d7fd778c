import re

import numpy as np

SOA_MARKER = "telstep soa count from here"
TRANSIENT_MARKER = "Initial Transient Solution"
_SOA_LINE = re.compile(r"^(?:\S+\s+)?(?P<device>\S+):\s+\S+:\s+(?P<quantity>\w+)=(?P<value>[-+0-9.eE]+)\s+"
                       r"has exceeded\s+(?P<limit_name>\w+)=(?P<limit>[-+0-9.eE]+)\s*$")


class MeasureError(RuntimeError):
    """Raw data that can't give a figure: missing, truncated or unparsed."""


def soa_violations(log_text):
    """Distinct (device, quantity) SOA warnings after the bench's marker.

    The PSP models warn at every evaluation, Newton iterations of the operating point included, so
    only lines after the marker count: our echo after a first `op`, or ngspice's initial transient
    solution. A device that stays past its limit warns at every later step, so a pair counts once."""
    lines = log_text.splitlines()
    starts = [i for i, line in enumerate(lines) if SOA_MARKER in line or TRANSIENT_MARKER in line]
    if not starts:
        raise MeasureError("no SOA marker in the log: the count can't start")
    found = set()
    for line in lines[starts[0] + 1:]:
        if "gmin stepping" in line or "source stepping" in line:
            raise MeasureError("an operating point after the marker needed stepping, "
                               "so trial values may be counted: " + line.strip())
        if "has exceeded" not in line:
            continue
        match = _SOA_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"unparsed SOA line: {line.strip()}")
        found.add((match["device"], match["quantity"]))
    return len(found)


def loss_db(s):
    """-20 log10 |s|, elementwise."""
    magnitude = np.abs(np.asarray(s))
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("an S-parameter is zero or not finite")
    return -20 * np.log10(magnitude)


def y_from_s(s11, s21, s12, s22, z0=50.0):
    """Two-port Y-parameters from S, one 2x2 matrix per frequency."""
    s = np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)
    unit = np.eye(2)
    return (unit - s) @ np.linalg.inv(unit + s) / z0


# CHAIN FIGURES

STATES = 64
STEP_DB = 0.5


def _state_arrays(**arrays):
    """Check S arrays of the chain, one row per code and one column per frequency, and return them."""
    checked = {}
    for name, value in arrays.items():
        try:
            array = np.asarray(value)
        except ValueError as error:
            raise MeasureError(f"{name} is not a rectangular array: {error}") from error
        if array.dtype.kind not in "iufc":
            raise MeasureError(f"{name} is not numeric (dtype {array.dtype})")
        if array.ndim != 2:
            raise MeasureError(f"{name} is {array.ndim}-D, expected 2-D (code, frequency)")
        if array.shape[0] != STATES:
            raise MeasureError(f"{name} has {array.shape[0]} rows, expected one per code ({STATES})")
        if array.shape[1] == 0:
            raise MeasureError(f"{name} has no frequency columns")
        bad = np.argwhere(~np.isfinite(array))
        if len(bad):
            code, column = bad[0]
            raise MeasureError(f"{name} is NaN or infinite at code {code}, column {column}")
        # S11 and S22 too, since an exact zero gives an infinite return loss that passes any limit
        zero = np.argwhere(array == 0)
        if len(zero):
            code, column = zero[0]
            raise MeasureError(f"{name} is zero at code {code}, column {column}")
        checked[name] = array

    shapes = {name: array.shape for name, array in checked.items()}
    if len(set(shapes.values())) > 1:
        raise MeasureError("S arrays of unequal shapes: "
                           + ", ".join(f"{name} {shape}" for name, shape in shapes.items()))
    return list(checked.values())


def _frequencies(freq, columns):
    try:
        array = np.asarray(freq)
    except ValueError as error:
        raise MeasureError(f"frequency vector is not a rectangular array: {error}") from error
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"frequency vector is not real numbers (dtype {array.dtype})")
    if array.ndim != 1:
        raise MeasureError(f"frequency vector is {array.ndim}-D, expected 1-D")
    if len(array) != columns:
        raise MeasureError(f"{len(array)} frequencies for {columns} S-parameter columns")
    if not np.all(np.isfinite(array)):
        raise MeasureError("a frequency is NaN or infinite")
    if np.any(np.diff(array) <= 0):
        raise MeasureError("frequencies are not strictly increasing")
    return array


def attenuation_db(s21):
    """A = -20 log10 |S21| per code and frequency."""
    s21, = _state_arrays(S21=s21)
    return loss_db(s21)


def phase_error_deg(s21):
    """Phase of each code relative to code 0 in degrees, wrapped to (-180, 180]; a lag reads negative."""
    s21, = _state_arrays(S21=s21)
    difference = np.degrees(np.angle(s21) - np.angle(s21[0]))
    # wrapped by hand because np.angle gives -180 for a negative zero imaginary part
    return 180.0 - np.mod(180.0 - difference, 360.0)


def rms_amp_db(s21):
    """RMS over codes 1 to 63 of the error from A(0) + 0.5 dB x code; worst frequency."""
    attenuation = attenuation_db(s21)
    codes = np.arange(1, STATES)[:, None]
    error = attenuation[1:] - attenuation[0] - STEP_DB * codes
    return float(np.max(np.sqrt(np.mean(error ** 2, axis=0))))


def rms_phase_deg(s21):
    """RMS over codes 1 to 63 of the phase error; worst frequency."""
    error = phase_error_deg(s21)[1:]
    return float(np.max(np.sqrt(np.mean(error ** 2, axis=0))))


def il_ref_db(s21):
    """Loss of code 0; worst frequency."""
    return float(np.max(attenuation_db(s21)[0]))


def rl_db(s, name="S"):
    """Return loss; worst of every code and frequency."""
    s, = _state_arrays(**{name: s})
    return float(np.min(loss_db(s)))


def rl_in_db(s11):
    return rl_db(s11, "S11")


def rl_out_db(s22):
    return rl_db(s22, "S22")


def nonmonotonic_steps(s21):
    """Count of (code, frequency) pairs, code 0 to 62, where A(code + 1) <= A(code)."""
    return int(np.count_nonzero(np.diff(attenuation_db(s21), axis=0) <= 0))


def min_step_db(s21):
    """Smallest A(code + 1) - A(code) over codes and frequencies."""
    return float(np.min(np.diff(attenuation_db(s21), axis=0)))


def chain_figures(freq, s11, s21, s22):
    """The chain's figures from S11, S21 and S22 of every code on one frequency grid."""
    s11, s21, s22 = _state_arrays(S11=s11, S21=s21, S22=s22)
    _frequencies(freq, s21.shape[1])
    return {
        "rms_amp_db": rms_amp_db(s21),
        "rms_phase_deg": rms_phase_deg(s21),
        "il_ref_db": il_ref_db(s21),
        "rl_in_db": rl_in_db(s11),
        "rl_out_db": rl_out_db(s22),
        "nonmonotonic_steps": nonmonotonic_steps(s21),
        "min_step_db": min_step_db(s21),
    }
