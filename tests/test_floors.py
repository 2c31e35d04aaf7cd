# ------------------------------------------------------------------------------
# test_floors.py
# Imports of sim, model and the bench scripts
# ------------------------------------------------------------------------------

import ast
import shutil
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# each floor and the packages that it may import
FLOORS = {"sim": {"sim"}, "model": {"sim", "model"}, "rxlane": {"sim", "model", "rxlane"}}


def module_name(root, path):
    parts = path.relative_to(root).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def is_script(tree):
    # a main run under if __name__ == "__main__"
    for node in tree.body:
        test = node.test if isinstance(node, ast.If) else None
        if (isinstance(test, ast.Compare) and isinstance(test.left, ast.Name) and test.left.id == "__name__"
                and any(isinstance(value, ast.Constant) and value.value == "__main__" for value in test.comparators)):
            return True
    return False


def commands(root, modules):
    """Modules that the lane's sign-off configuration runs as a bench command."""
    table = tomllib.loads((root / "signoff" / "rx_lane.toml").read_text())
    named = set()
    for bench in table.get("bench", []):
        words = bench.get("command", "").split()
        if "-m" in words[:-1]:
            name = words[words.index("-m") + 1]
        elif len(words) > 1 and words[1].endswith(".py"):
            name = module_name(root, root / words[1])
        else:
            continue
        named.add(f"{name}.__main__" if f"{name}.__main__" in modules else name)
    return named


def imports(tree, modules):
    """(module, line, late) of each project import; late when it is not a statement of the module itself."""
    top = {id(node) for node in tree.body}
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            names = [f"{node.module}.{alias.name}" if f"{node.module}.{alias.name}" in modules else node.module
                     for alias in node.names]
        else:
            continue
        for name in names:
            if name.split(".")[0] in FLOORS:
                yield name, node.lineno, id(node) not in top


def violations(root):
    root = Path(root)
    paths = {module_name(root, path): path for floor in FLOORS for path in sorted((root / floor).rglob("*.py"))}
    trees = {name: ast.parse(path.read_text(), str(path)) for name, path in paths.items()}
    scripts = {name for name, tree in trees.items() if is_script(tree)} | commands(root, trees)
    found, graph = [], {}
    for name, tree in trees.items():
        floor = name.split(".")[0]
        where = paths[name].relative_to(root)
        graph[name] = set()
        for imported, line, late in imports(tree, trees):
            if imported.split(".")[0] not in FLOORS[floor]:
                found.append(f"{where}:{line}: {floor} imports {imported}")
            if late:
                found.append(f"{where}:{line}: {imported} imported inside a function")
            if name in scripts and imported in scripts and imported != name:
                found.append(f"{where}:{line}: bench script {name} imports bench script {imported}")
            if imported in trees and imported != name:
                graph[name].add(imported)

    # a circle of imports, within a floor as well
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for imported in sorted(graph[name]):
            if state.get(imported) == "open":
                found.append("circle: " + " -> ".join(trail[trail.index(imported):] + [imported]))
            elif imported not in state:
                visit(imported, trail + [imported])
        state[name] = "done"

    for name in sorted(graph):
        if name not in state:
            visit(name, [name])
    return found


# ------------------------------------------------------------------------------
# Project
# ------------------------------------------------------------------------------

def test_project_keeps_its_floors():
    assert violations(ROOT) == []


def test_bench_scripts_are_found():
    trees = {module_name(ROOT, path): ast.parse(path.read_text()) for path in (ROOT / "rxlane").glob("*.py")}
    scripts = {name for name, tree in trees.items() if is_script(tree)}
    assert {"rxlane.lane", "rxlane.logic_bench", "rxlane.margin", "rxlane.plots"} <= scripts
    assert "rxlane.training" not in scripts
    assert {"rxlane.lane", "rxlane.trim_settling", "rxlane.decision_timing"} <= commands(ROOT, trees)


# ------------------------------------------------------------------------------
# Planted imports
# ------------------------------------------------------------------------------

@pytest.fixture
def copy(tmp_path):
    for floor in FLOORS:
        shutil.copytree(ROOT / floor, tmp_path / floor, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "rx_lane.toml", tmp_path / "signoff")
    return tmp_path


def plant(root, file, text):
    path = root / file
    path.write_text(path.read_text() + text)


PLANTED = [
    ("sim/prbs.py", "\nfrom model import pda\n", "sim/prbs.py:{line}: sim imports model.pda"),
    ("sim/measure.py", "\nimport rxlane.demux_stimulus\n", "sim/measure.py:{line}: sim imports rxlane.demux_stimulus"),
    ("model/link.py", "\nfrom rxlane import crosstalk\n", "model/link.py:{line}: model imports rxlane.crosstalk"),
    ("rxlane/plots.py", "\nfrom rxlane import lane\n",
     "rxlane/plots.py:{line}: bench script rxlane.plots imports bench script rxlane.lane"),
    ("model/card.py", "\n\ndef late():\n    from sim import prbs\n",
     "model/card.py:{line}: sim.prbs imported inside a function"),
]


@pytest.mark.parametrize("file, text, expected", PLANTED)
def test_planted_import_is_found(copy, file, text, expected):
    assert violations(copy) == []
    line = len((copy / file).read_text().splitlines()) + len(text.rstrip("\n").splitlines())
    plant(copy, file, text)
    assert violations(copy) == [expected.format(line=line)]


def test_command_bench_counts_as_a_script(copy):
    # crosstalk loses its main guard but stays a sign-off command
    path = copy / "rxlane" / "crosstalk.py"
    text = path.read_text()
    path.write_text(text[:text.index('if __name__ == "__main__":')])
    plant(copy, "rxlane/lane.py", "\nfrom rxlane import crosstalk\n")
    assert [entry.split(": ", 1)[1] for entry in violations(copy)] == [
        "bench script rxlane.lane imports bench script rxlane.crosstalk"]


def test_circle_within_a_floor_is_found(copy):
    plant(copy, "model/card.py", "\nfrom model import frontend\n")
    found = violations(copy)
    assert len(found) == 1 and found[0].startswith("circle: ")
    assert set(found[0].removeprefix("circle: ").split(" -> ")) == {"model.card", "model.frontend"}
