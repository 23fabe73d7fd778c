import re
import subprocess

from conftest import ROOT

README = open(f"{ROOT}/README.md").read()
# words that the README uses for each step of the test target
STEP_WORDS = {"pytest": "pytest", "inductor-check": "inductor check", "welltie": "well-tie check",
              "junctions": "junction bench", "connectivity": "connectivity check",
              "core-junctions": "core's own run", "chain-model": "chain model's check",
              "lead-paths": "leads' resistance from pin to device",
              "nport": "per-cell S-parameters", "signoff": "signoff configuration"}


def _row(command):
    rows = [line for line in README.splitlines() if line.startswith(f"| `{command}` |")]
    assert len(rows) == 1, command
    return rows[0]


def _recipe(target):
    text = open(f"{ROOT}/Makefile").read()
    match = re.search(rf"^{target}:.*\n((?:\t.*\n)+)", text, re.M)
    assert match, target
    return match.group(1)


def test_main_command_installs_before_it_imports():
    lines = subprocess.run(["make", "-n"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.splitlines()
    steps = [k for k, line in enumerate(lines) if " -m " in line]
    assert steps and " -m pip install " in lines[steps[0]]


def test_readme_names_every_step_of_the_test_target():
    row = _row("make test")
    steps = re.findall(r"-m (pytest)|\$\(MAKE\) ([\w-]+)", _recipe("test"))
    names = [module or target for module, target in steps]
    assert names == ["pytest", "inductor-check", "welltie", "junctions", "connectivity", "core-junctions",
                     "chain-model", "lead-paths", "nport", "signoff"]
    assert all(STEP_WORDS[name] in row for name in names)


def test_readme_folders_exist():
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    folders = {path.rsplit("/", 1)[0] + "/" for path in tracked.splitlines() if "/" in path}
    table = README.split("## Layout of the repository", 1)[1]
    for line in table.splitlines():
        match = re.match(r"\| `([\w/]+)/` \| (.*) \|$", line)
        if not match:
            continue
        top, words = match.groups()
        assert any(folder.startswith(top + "/") for folder in folders), top
        for sub in re.findall(r"`(\w+)/`", words):
            assert any(folder.startswith(f"{top}/{sub}/") for folder in folders), f"{top}/{sub}"


def test_isolbox_tool_row_says_what_signoff_does():
    rows = [line for line in open(f"{ROOT}/signoff/pending") if line.split(None, 1)[:1] == ["telstep:signoff:isolbox_junctions"]]
    assert len(rows) == 1
    reason = rows[0].split(None, 1)[1]
    assert reason.startswith("tool: ")
    assert "lvs refuses an isolbox in a schematic" in reason
    assert "takes an own netlist with isolboxes only against such a schematic" in reason


def test_every_listed_miss_names_a_written_test():
    from conftest import listed_misses

    sources = "".join(open(path).read() for path in __import__("glob").glob(f"{ROOT}/tests/test_*.py"))
    for name in listed_misses():
        function = name.split("[", 1)[0]
        assert re.search(rf"^def {re.escape(function)}\(", sources, re.M), f"telstep:miss:{name} names no test"
