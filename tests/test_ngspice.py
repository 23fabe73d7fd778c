import os

import pytest

from conftest import CASES, TT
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


# STATES IN ONE PROCESS

def _circuit(name):
    with open(os.path.join(CASES, "runner", name)) as stream:
        return stream.read().split("\n", 1)[1]


def _job(circuit="diode.cir", states=None, vectors=("s_1_1", "s_2_1"), name="diode", corner=TT, points=3):
    states = states or (ngspice.State("low", {"vb": 0.5}), ngspice.State("high", {"vb": 0.8}))
    return ngspice.Job(name=name, corner=corner, circuit=_circuit(circuit), states=tuple(states),
                       analysis="sp lin 3 1g 3g", vectors=vectors, points=points)


def test_states_by_alter_match_separate_runs(tmp_path):
    both = ngspice.run_job(_job(), str(tmp_path))
    low = ngspice.run_job(_job(name="low_alone", states=[ngspice.State("low", {"vb": 0.5})]), str(tmp_path))
    high = ngspice.run_job(_job(name="high_alone", states=[ngspice.State("high", {"vb": 0.8})]), str(tmp_path))
    assert both.freq.tolist() == [1e9, 2e9, 3e9]
    assert abs(both.data["low"]["s_1_1"] - low.data["low"]["s_1_1"]).max() < 1e-9
    assert abs(both.data["high"]["s_2_1"] - high.data["high"]["s_2_1"]).max() < 1e-9

    # the bias must reach the diode: forward at 0.8 V it loads the ports more than at 0.5 V
    assert abs(both.data["high"]["s_2_1"]).max() < abs(both.data["low"]["s_2_1"]).min() - 0.05

    # models once, no reset
    deck = open(both.log.replace(".log", ".sp")).read()
    assert deck.count("cornerMOSlv.lib") == 1 and deck.count(" sp lin") + deck.count("\nsp lin") == 2
    assert "reset" not in deck


def test_ngspice_error_names_its_log(tmp_path):
    with pytest.raises(ngspice.RunError, match=r"ngspice error in .*run\.log.*nocell"):
        ngspice.run_job(_job("unknown_cell.cir"), str(tmp_path))


def test_non_convergence_names_its_log(tmp_path):
    with pytest.raises(ngspice.RunError) as caught:
        ngspice.run_job(_job("no_solution.cir"), str(tmp_path))
    assert str(tmp_path / "diode" / "tt" / "run.log") in str(caught.value)


def test_missing_vector_names_its_log(tmp_path):
    with pytest.raises(ngspice.RunError, match=r"run\.log.*no such vector s_9_9"):
        ngspice.run_job(_job(vectors=("s_1_1", "s_9_9")), str(tmp_path))


@pytest.mark.parametrize("case, message", [("garbled_state.txt", "unparsed line 2"),
                                           ("short_state.txt", "line 2 .* has 2 columns")])
def test_unparsed_output_line_fails(case, message):
    with pytest.raises(ngspice.RunError, match=message + r".*see some\.log"):
        ngspice.read_table(os.path.join(CASES, "runner", case), ("s_1_1",), 3, "some.log")


def test_missing_or_short_output_fails(tmp_path):
    with pytest.raises(ngspice.RunError, match="missing output"):
        ngspice.read_table(str(tmp_path / "none.txt"), ("s_1_1",), 3, "some.log")
    with pytest.raises(ngspice.RunError, match="3 rows, expected 4"):
        ngspice.read_table(_write(tmp_path, "good.txt", "1e9 1 0\n2e9 1 0\n3e9 1 0\n"), ("s_1_1",), 4, "some.log")
    with pytest.raises(ngspice.RunError, match="not finite"):
        ngspice.read_table(_write(tmp_path, "nan.txt", "1e9 1 0\n2e9 nan 0\n3e9 1 0\n"), ("s_1_1",), 3, "some.log")


def _write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def test_state_that_reused_a_plot_fails(tmp_path):
    job = _job()
    log = _write(tmp_path, "run.log", open(os.path.join(CASES, "runner", "reused_plot.out")).read())
    with pytest.raises(ngspice.RunError, match="reused the plot"):
        ngspice._read_states(job, str(tmp_path), log)


def test_deck_that_stopped_early_fails(tmp_path):
    job = _job()
    log = _write(tmp_path, "run.log", "telstep state low plot sp1\n")
    with pytest.raises(ngspice.RunError, match=r"states ran as \['low'\]"):
        ngspice._read_states(job, str(tmp_path), log)
    log = _write(tmp_path, "run.log", "telstep state low plot sp1\ntelstep state high plot sp2\n")
    with pytest.raises(ngspice.RunError, match="did not reach its end"):
        ngspice._read_states(job, str(tmp_path), log)


def test_pool_runs_every_corner_in_its_own_folder(tmp_path):
    hot = dict(TT, name="hot", temp=125)
    results = ngspice.run_jobs([_job(), _job(corner=hot)], str(tmp_path), workers=2)
    assert [(result.job, result.corner) for result in results] == [("diode", "tt"), ("diode", "hot")]
    assert os.path.isfile(tmp_path / "diode" / "hot" / "state_high.txt")
    assert abs(results[0].data["low"]["s_2_1"] - results[1].data["low"]["s_2_1"]).max() > 1e-3


def test_pool_fails_when_one_job_fails(tmp_path):
    with pytest.raises(ngspice.RunError, match="nocell"):
        ngspice.run_jobs([_job(), _job("unknown_cell.cir", name="broken")], str(tmp_path), workers=2)


def test_shared_folder_or_bad_names_are_refused(tmp_path):
    with pytest.raises(ngspice.RunError, match="share a run folder"):
        ngspice.run_jobs([_job(), _job()], str(tmp_path))
    with pytest.raises(ngspice.RunError, match="distinct"):
        ngspice.deck(_job(states=[ngspice.State("low"), ngspice.State("low")]))
    with pytest.raises(ngspice.RunError, match="lower-case"):
        ngspice.deck(_job(name="../up"))
    with pytest.raises(ngspice.RunError, match="not a source name"):
        ngspice.deck(_job(states=[ngspice.State("low", {"vb; quit": 1.0})]))


def test_ten_ports_or_a_gap_in_their_numbers_is_refused(tmp_path):
    # ngspice-45's sp never returns with ten ports, so the deck must not start
    def ports(numbers):
        return "\n".join(f"V{n} p{n} 0 dc 0 ac 1 portnum {n} z0 50\nR{n} p{n} 0 100" for n in numbers) + "\n"

    nine = ngspice.Job(name="ports", corner=TT, circuit=ports(range(1, 10)), states=(ngspice.State("only"),),
                       analysis="sp lin 1 1g 1g", vectors=("s_9_1",), points=1)
    assert ngspice.run_job(nine, str(tmp_path / "nine")).data["only"]["s_9_1"].shape == (1,)
    with pytest.raises(ngspice.RunError, match="10 sp ports"):
        ngspice.run_job(ngspice.Job(**dict(vars(nine), circuit=ports(range(1, 11)))), str(tmp_path))
    assert not (tmp_path / "ports").exists()
    with pytest.raises(ngspice.RunError, match=r"not numbered 1 to 2"):
        ngspice.deck(ngspice.Job(**dict(vars(nine), circuit=ports((1, 3)))))


# MISMATCH SAMPLES
def _resistor_volts(folder, header):
    # 1 mA through a small rppd; the mismatch sections draw its sheet and ends per sample
    deck = header + "\n".join(["XR1 n1 0 0 rppd w=1u l=1u", "I1 0 n1 1m", ".control", "optran 1 10 10 0 0 0", "op",
                               "print v(n1)", ".endc", ".end", ""])
    log = ngspice.run(folder, deck)
    for line in open(log):
        if line.startswith("v(n1) = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no v(n1) in {log}")


def test_sample_header_takes_the_mismatch_sections_and_its_seed():
    text = ngspice.header(TT, seed=7)
    assert "cornerRES.lib res_typ_mismatch" in text and "cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".option seed=7" in text
    assert "cornerDIO.lib dio_tt\n" in text
    nominal = ngspice.header(TT)
    assert "_mismatch" not in nominal and ".option seed=1" in nominal


def test_samples_differ_from_each_other_and_stay_near_nominal(tmp_path):
    nominal = _resistor_volts(str(tmp_path / "nominal"), ngspice.header(TT))
    first = _resistor_volts(str(tmp_path / "one"), ngspice.header(TT, seed=1))
    again = _resistor_volts(str(tmp_path / "again"), ngspice.header(TT, seed=1))
    second = _resistor_volts(str(tmp_path / "two"), ngspice.header(TT, seed=2))
    assert first == again
    assert first != second
    assert abs(first / nominal - 1) < 0.2 and abs(second / nominal - 1) < 0.2


@pytest.mark.parametrize("seed", [0, -1, 1.5, True, "3"])
def test_a_seed_that_is_no_positive_whole_number_is_refused(seed):
    with pytest.raises(ngspice.RunError, match="positive whole number"):
        ngspice.header(TT, seed=seed)
