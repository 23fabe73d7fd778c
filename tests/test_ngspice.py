import os

import pytest

from conftest import CASES
from telstep import ngspice


def _deck(name):
    with open(os.path.join(CASES, "ngspice", name)) as stream:
        return stream.read()


def test_deck_without_count_limits_is_refused(tmp_path):
    deck = _deck("no_solution.sp").replace("optran 1 10 10 0 0 0\n", "")
    with pytest.raises(ngspice.RunError, match="no count limits"):
        ngspice.run(str(tmp_path), deck)
    assert not (tmp_path / "run.log").exists()


@pytest.mark.parametrize("line", ["optran 1 1 1 0 0 0", "optran 1 10 10 100n 10u 0", "* optran 1 10 10 0 0 0"])
def test_adaptive_stepping_or_transient_op_is_refused(tmp_path, line):
    deck = _deck("no_solution.sp").replace("optran 1 10 10 0 0 0", line)
    with pytest.raises(ngspice.RunError, match="no count limits"):
        ngspice.run(str(tmp_path), deck)


def test_circuit_without_solution_ends_and_names_its_log(tmp_path):
    # with ngspice's defaults this deck ends on a transient op and prints v(n1) = 1e4
    with pytest.raises(ngspice.RunError) as caught:
        ngspice.run(str(tmp_path), _deck("no_solution.sp"))
    log = str(tmp_path / "run.log")
    assert log in str(caught.value)
    text = open(log).read()
    assert "Transient op started" not in text
    assert "v(n1) = " not in text
