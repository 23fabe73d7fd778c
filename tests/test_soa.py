import os

import pytest

from conftest import CASES, TT
from telstep import ngspice
from telstep.metrics import MeasureError, soa_violations


def _run(tmp_path, deck):
    with open(os.path.join(CASES, "soa", deck)) as stream:
        body = stream.read().split("\n", 1)[1]
    log = ngspice.run(str(tmp_path), ngspice.header(TT) + body)
    with open(log) as stream:
        return soa_violations(stream.read())


def test_gate_just_past_limit_is_counted(tmp_path):
    # 1.61 V exceeds Vgs, Vgd and Vgb of the thin-oxide nmos (VGB_MAX = 1.6 V)
    assert _run(tmp_path, "vgb_1p61.sp") == 3


def test_gate_just_under_limit_is_clean(tmp_path):
    assert _run(tmp_path, "vgb_1p59.sp") == 0


def _log(name):
    with open(os.path.join(CASES, "soa", name)) as stream:
        return stream.read()


def test_lines_before_marker_and_repeats_count_once():
    # the 1.9 V line sits before the marker; three pairs follow, one of them twice
    assert soa_violations(_log("repeated.out")) == 3


@pytest.mark.parametrize("name", ["garbled.out", "no_marker.out", "stepping.out"])
def test_broken_log_fails(name):
    with pytest.raises(MeasureError):
        soa_violations(_log(name))


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        soa_violations("")
