import os
import re
import shutil
import subprocess

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
# operating point bounded by count: Newton, fixed gmin and source ladders, no transient op
COUNT_LIMITS = re.compile(r"^\s*optran\s+1\s+([2-9]|[1-9]\d+)\s+([2-9]|[1-9]\d+)\s+0\s+0\s+0\s*$", re.M | re.I)
_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find|unknown subckt|no such|singular matrix|"
                    r"timestep too small|simulation\(s\) aborted", re.I)


class RunError(RuntimeError):
    """An ngspice run that failed, with the path of its log."""


def header(corner):
    """Model sections and conditions of one corner, as signoff writes them."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    models = os.path.join(root, MODELS)
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    lines = [f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C, res {res}, cap {cap}",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{res}",
             f".lib {models}/cornerCAP.lib cap_{cap}",
             f".lib {models}/cornerDIO.lib dio_{process}",
             ".option seed=1",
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
