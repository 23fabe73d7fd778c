import ast
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT

PACKAGE = "telstep"
EQUATIONS = "telstep.equations"
EQUATIONS_MAY_IMPORT = ("telstep.corners", "telstep.devices")      # pure data
FAULT = Path(ROOT) / "tests" / "faults" / "equations_back_import.patch"


class ImportCheckError(ValueError):
    pass


# GRAPH FROM THE SOURCE

def modules(root):
    """Dotted name of every module of the package under root, keyed to its path."""
    top = Path(root) / PACKAGE
    found = {}
    for path in sorted(top.rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    if not found:
        raise ImportCheckError(f"no module of {PACKAGE} under {root}")
    return found


def _targets(node, name, is_package, known):
    """Modules of the package that one import statement names."""
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names if alias.name.split(".")[0] == PACKAGE]
    base = node.module or ""
    if node.level:
        package = name if is_package else name.rpartition(".")[0]
        anchor = package.split(".")
        if node.level - 1 >= len(anchor):
            raise ImportCheckError(f"{name}: relative import beyond the top of the package")
        anchor = anchor[:len(anchor) - (node.level - 1)]
        base = ".".join(anchor + ([base] if base else []))
    if base.split(".")[0] != PACKAGE:
        return []
    # `from telstep import netlist` names the submodule, `from telstep.netlist import x` the module
    return [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base for alias in node.names]


def graph(root):
    """{module: {imported module: first line}}, from every import at module level or inside a function."""
    paths = modules(root)
    edges = {}
    for name, path in paths.items():
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except (SyntaxError, UnicodeDecodeError, ValueError) as error:
            raise ImportCheckError(f"can't parse {path}: {error}") from error
        edges[name] = {}
        for node in ast.walk(tree):
            if isinstance(node, (ast.Import, ast.ImportFrom)):
                for target in _targets(node, name, path.name == "__init__.py", paths):
                    if target != name:
                        edges[name].setdefault(target, node.lineno)
    return edges


# CHECKS

def cycles(edges):
    """One cycle, as a list of modules that ends where it starts, for each strongly connected group."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(start):
        work = [(start, iter(sorted(edges.get(start, {}))))]
        index[start] = low[start] = len(index)
        stack.append(start)
        on_stack.add(start)
        while work:
            node, children = work[-1]
            child = next(children, None)
            if child is not None:
                if child not in index:
                    index[child] = low[child] = len(index)
                    stack.append(child)
                    on_stack.add(child)
                    work.append((child, iter(sorted(edges.get(child, {})))))
                elif child in on_stack:
                    low[node] = min(low[node], index[child])
                continue
            work.pop()
            if work:
                low[work[-1][0]] = min(low[work[-1][0]], low[node])
            if low[node] == index[node]:
                group = set()
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    group.add(member)
                    if member == node:
                        break
                if len(group) > 1:
                    groups.append(group)

    for module in sorted(edges):
        if module not in index:
            visit(module)
    return [_loop(edges, group) for group in groups]


def _loop(edges, group):
    """Shortest cycle through the first module of the group, by breadth-first search inside it."""
    start = min(group)
    came_from, frontier = {start: None}, [start]
    while frontier:
        following = []
        for node in frontier:
            for child in sorted(edges.get(node, {})):
                if child == start:
                    path = [node]
                    while came_from[path[-1]] is not None:
                        path.append(came_from[path[-1]])
                    return path[::-1] + [start]
                if child in group and child not in came_from:
                    came_from[child] = node
                    following.append(child)
        frontier = following
    raise ImportCheckError(f"no cycle through {start}")


def back_imports(edges):
    """Every import from the equations to a module outside the equations and the data they may read."""
    return sorted((source, target, line) for source, targets in edges.items()
                  if source == EQUATIONS or source.startswith(EQUATIONS + ".")
                  for target, line in targets.items()
                  if not (target == EQUATIONS or target.startswith(EQUATIONS + ".") or target in EQUATIONS_MAY_IMPORT))


def _describe(edges, loop):
    return " -> ".join(f"{source} (line {edges[source][target]})" for source, target in zip(loop, loop[1:])) \
        + f" -> {loop[-1]}"


# THE PACKAGE

# the netlister, the core, the decoder, the inductor cells and the layout's floor plan still reach each
# other: write_atomic lives in the netlister, and telstep.inductors both feeds the floor plan and reads it
def test_package_imports_form_no_cycle():
    edges = graph(ROOT)
    found = cycles(edges)
    for loop in found:
        print("cycle:", _describe(edges, loop))
    assert not found, f"{len(found)} import cycles: " + "; ".join(_describe(edges, loop) for loop in found)


def test_equations_import_only_equations_and_data():
    found = back_imports(graph(ROOT))
    for source, target, line in found:
        print(f"{source} line {line} imports {target}")
    assert not found, "the equations import " + ", ".join(f"{target} ({source} line {line})"
                                                         for source, target, line in found)


def test_equations_are_seen():
    edges = graph(ROOT)
    assert {"telstep.equations.switch", "telstep.equations.resistor", "telstep.optimise.equations"} <= set(edges)
    assert "telstep.equations.switch" in edges["telstep.optimise.switch_fit"]


# CHECKS OF THE CHECK ITSELF

def _case(name):
    return os.path.join(CASES, "imports", name)


def test_clean_case_passes():
    edges = graph(_case("clean"))
    assert cycles(edges) == [] and back_imports(edges) == []
    assert edges["telstep.netlist"] == {"telstep.equations.switch": 1, "telstep.corners": 2}


def test_cycle_through_a_function_level_import_is_found():
    edges = graph(_case("function_cycle"))
    assert cycles(edges) == [["telstep.design", "telstep.netlist", "telstep.design"]]
    assert edges["telstep.netlist"]["telstep.design"] == 6


def test_three_module_cycle_is_found_from_relative_imports():
    edges = graph(_case("relative_cycle"))
    assert cycles(edges) == [["telstep.layout.a", "telstep.layout.b", "telstep.layout.c", "telstep.layout.a"]]


def test_two_separate_cycles_are_both_found():
    edges = {"telstep.a": {"telstep.b": 1}, "telstep.b": {"telstep.a": 1},
             "telstep.c": {"telstep.d": 1}, "telstep.d": {"telstep.c": 1, "telstep.a": 2}}
    assert cycles(edges) == [["telstep.a", "telstep.b", "telstep.a"], ["telstep.c", "telstep.d", "telstep.c"]]


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_shortest_cycle_is_printed_in_either_order(order):
    long = {"telstep.a": {"telstep.b": 1}, "telstep.b": {"telstep.c": 1}, "telstep.c": {"telstep.a": 1}}
    short = {"telstep.a": {"telstep.c": 1}, "telstep.c": {"telstep.a": 1}}
    first, second = (long, short) if order == (1, 2) else (short, long)
    edges = {}
    for part in (first, second):
        for source, targets in part.items():
            edges.setdefault(source, {}).update(targets)
    assert cycles(edges) == [["telstep.a", "telstep.c", "telstep.a"]]


def test_back_import_from_the_equations_is_found():
    found = back_imports(graph(_case("back_import")))
    assert found == [("telstep.equations.resistor", "telstep.netlist", 6),
                     ("telstep.equations.switch", "telstep.spec", 3)]


def test_garbled_module_fails():
    with pytest.raises(ImportCheckError, match="can't parse .*broken.py"):
        graph(_case("garbled"))


def test_missing_package_fails(tmp_path):
    with pytest.raises(ImportCheckError, match="no module of telstep"):
        graph(str(tmp_path))


# PLANTED FAULT

def test_planted_back_import_fails_the_import_check(tmp_path):
    copy = tmp_path / "repo"
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, check=True).stdout
    for name in listed.decode().split("\0"):
        if name and (Path(ROOT) / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(Path(ROOT) / name, copy / name)
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_imports.py",
                          "-k", "test_equations_import_only_equations_and_data"], cwd=copy,
                         capture_output=True, text=True)
    assert run.returncode == 1 and "1 failed" in run.stdout, run.stdout + run.stderr
    assert "telstep.equations.resistor line 4 imports telstep.netlist" in run.stdout

    loop = ["telstep.bitcells", "telstep.equations.resistor", "telstep.netlist", "telstep.bitcells"]
    assert loop in cycles(graph(copy))
    assert loop not in cycles(graph(ROOT))
