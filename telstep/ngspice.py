import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

import numpy as np

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
# operating point bounded by count: Newton, fixed gmin and source ladders, no transient op
COUNT_LIMITS = re.compile(r"^\s*optran\s+1\s+([2-9]|[1-9]\d+)\s+([2-9]|[1-9]\d+)\s+0\s+0\s+0\s*$", re.M | re.I)
_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find|unknown subckt|no such|singular matrix|"
                    r"timestep too small|simulation\(s\) aborted|operating point failed", re.I)
_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
_STATE_LINE = re.compile(r"^telstep state (\S+) plot (\S+)$")
_PORT = re.compile(r"\bportnum\s+(\d+)", re.I)
DONE = "telstep run complete"
# ngspice-45's sp analysis never returns with ten or more ports (seen with plain resistors), and no
# count limit reaches it, so such a deck is refused before it starts
MAX_PORTS = 9


class RunError(RuntimeError):
    """An ngspice run that failed, with the path of its log."""


def header(corner, seed=None):
    """Model sections and conditions of one corner, as signoff writes them; with a seed, one mismatch sample
    on the kit's mismatch sections, as signoff draws its samples."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    models = os.path.join(root, MODELS)
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise RunError(f"a mismatch seed must be a positive whole number, got {seed!r}")
    mismatch = "" if seed is None else "_mismatch"
    lines = [f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C, res {res}, cap {cap}"
             + ("" if seed is None else f", mismatch sample {seed}"),
             f".lib {models}/cornerMOSlv.lib mos_{process}{mismatch}",
             f".lib {models}/cornerMOShv.lib mos_{process}{mismatch}",
             f".lib {models}/cornerRES.lib res_{res}{mismatch}",
             f".lib {models}/cornerCAP.lib cap_{cap}{mismatch}",
             f".lib {models}/cornerDIO.lib dio_{process}",
             f".option seed={1 if seed is None else seed}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def bench_body(deck_path):
    """A bench deck without its title line."""
    with open(deck_path) as stream:
        return stream.read().split("\n", 1)[1]


def run(folder, deck_text, name="run"):
    """Run one deck in its own folder with one ngspice thread; return the log path."""
    if not COUNT_LIMITS.search(deck_text):
        raise RunError(f"deck for {folder} has no count limits: 'optran 1 N N 0 0 0' in its control section")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    deck = os.path.abspath(os.path.join(folder, f"{name}.sp"))
    log = os.path.abspath(os.path.join(folder, f"{name}.log"))
    with open(deck, "w") as stream:
        stream.write(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=env)
    with open(log, errors="replace") as stream:
        for line in stream:
            if _ERROR.search(line):
                raise RunError(f"ngspice error in {log}: {line.strip()}")
    if result.returncode != 0:
        raise RunError(f"ngspice exited {result.returncode}, see {log}")
    return log


# STATES IN ONE PROCESS

@dataclass(frozen=True)
class State:
    name: str
    sources: dict = field(default_factory=dict)     # DC source name -> volts


@dataclass(frozen=True)
class Job:
    name: str               # candidate
    corner: dict
    circuit: str            # cells, instances and sources, no models and no control
    states: tuple
    analysis: str           # for example "sp lin 17 12g 16g"
    vectors: tuple          # written for every state, for example ("s_1_1", "s_2_1")
    points: int             # rows that the analysis gives
    header: str = ""        # models and conditions in place of the corner's own, such as signoff's


@dataclass
class Result:
    job: str
    corner: str
    log: str
    freq: np.ndarray
    data: dict              # state -> vector -> complex array


def _check(job):
    if not _NAME.match(job.name) or not _NAME.match(job.corner.get("name", "")):
        raise RunError(f"job '{job.name}' at '{job.corner.get('name')}': names must be lower-case words")
    if not job.states:
        raise RunError(f"job {job.name}: no states")
    names = [state.name for state in job.states]
    if len(set(names)) != len(names) or not all(_NAME.match(name) for name in names):
        raise RunError(f"job {job.name}: state names must be distinct lower-case words")
    if not job.vectors or job.points < 1:
        raise RunError(f"job {job.name}: no vectors or no points")
    ports = sorted(int(number) for number in _PORT.findall(job.circuit))
    if len(ports) > MAX_PORTS:
        raise RunError(f"job {job.name}: {len(ports)} sp ports; ngspice's sp hangs beyond {MAX_PORTS}")
    if ports != list(range(1, len(ports) + 1)):
        raise RunError(f"job {job.name}: sp ports {ports} are not numbered 1 to {len(ports)}")


def deck(job):
    """One deck: the corner's models once, then every state by alter, with no reset between."""
    _check(job)
    lines = [f"* {job.name} at {job.corner['name']}: {len(job.states)} states", (job.header or header(job.corner)).rstrip(),
             job.circuit.rstrip(), ".control", "set num_threads=1", "optran 1 10 10 0 0 0"]
    for state in job.states:
        for source, volts in state.sources.items():
            if not _NAME.match(source.lower()):
                raise RunError(f"job {job.name}: state {state.name} alters '{source}', not a source name")
            lines.append(f"alter {source.lower()} dc = {float(volts):.9g}")
        lines += [job.analysis, f"echo telstep state {state.name} plot $curplot",
                  f"wrdata state_{state.name}.txt {' '.join(job.vectors)}"]
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_table(path, vectors, points, log=None):
    """Complex vectors of one wrdata file: frequency, real and imaginary for each vector."""
    see = f", see {log}" if log else ""
    if not os.path.isfile(path):
        raise RunError(f"missing output {path}{see}")
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            try:
                row = [float(word) for word in line.split()]
            except ValueError:
                raise RunError(f"unparsed line {number} of {path}: {line.strip()[:60]}{see}") from None
            if len(row) != 3 * len(vectors):
                raise RunError(f"line {number} of {path} has {len(row)} columns, expected {3 * len(vectors)}{see}")
            rows.append(row)
    table = np.array(rows)
    if table.shape[0] != points:
        raise RunError(f"{path}: {table.shape[0]} rows, expected {points}{see}")
    if not np.all(np.isfinite(table)):
        raise RunError(f"{path}: a value is not finite{see}")
    freq = table[:, 0]
    data = {}
    for k, vector in enumerate(vectors):
        if not np.array_equal(table[:, 3 * k], freq):
            raise RunError(f"{path}: the frequencies of {vector} differ from the first vector's{see}")
        data[vector] = table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2]
    return freq, data


def _read_states(job, folder, log):
    """Every state must have run its own analysis, in order, and the deck must have ended."""
    with open(log, errors="replace") as stream:
        text = stream.read()
    seen = [match.groups() for match in map(_STATE_LINE.match, text.splitlines()) if match]
    expected = [state.name for state in job.states]
    if [name for name, _ in seen] != expected:
        raise RunError(f"states ran as {[name for name, _ in seen]}, expected {expected}, see {log}")
    plots = [plot for _, plot in seen]
    if len(set(plots)) != len(plots):
        raise RunError(f"a state reused the plot of another, so its analysis did not run, see {log}")
    if DONE not in text:
        raise RunError(f"the deck did not reach its end, see {log}")

    freq, data = None, {}
    for state in job.states:
        grid, data[state.name] = read_table(os.path.join(folder, f"state_{state.name}.txt"), job.vectors,
                                            job.points, log)
        if freq is None:
            freq = grid
        elif not np.array_equal(grid, freq):
            raise RunError(f"state {state.name} is on another frequency grid, see {log}")
    return freq, data


def run_job(job, root="runs"):
    """Run one candidate at one corner in its own folder and read every state."""
    folder = os.path.join(root, job.name, job.corner["name"])
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    log = run(folder, deck(job))
    freq, data = _read_states(job, folder, log)
    return Result(job.name, job.corner["name"], log, freq, data)


def _run_one(arguments):
    job, root = arguments
    try:
        return run_job(job, root)
    except RunError as error:
        return error


def run_jobs(jobs, root="runs", workers=None):
    """Run candidates and corners on a pool that shares the cores; any failure fails the batch."""
    jobs = list(jobs)
    folders = [(job.name, job.corner["name"]) for job in jobs]
    if len(set(folders)) != len(folders):
        raise RunError("two jobs share a run folder")
    workers = max(1, min(workers or os.cpu_count() or 1, len(jobs)))
    if workers == 1:
        outcomes = [_run_one((job, root)) for job in jobs]
    else:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            outcomes = list(pool.map(_run_one, [(job, root) for job in jobs]))
    failures = [outcome for outcome in outcomes if isinstance(outcome, RunError)]
    if failures:
        raise failures[0]
    return outcomes
