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
