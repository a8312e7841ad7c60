import ast
import sys

from edeclk.spice import ROOT

# each module may import only those listed before it in its own chain
CHAINS = (
    ("provenance", "model"),
    ("model", "blocks"),
    ("model", "pump"),
    ("model", "phases"),
    ("blocks", "crossing_checks"),
    ("crossing_conditions", "crossing_checks", "crossing_runs", "crossings"),
    ("crossing_conditions", "crossing_checks", "crossing_note", "crossings"),
    ("model", "fit_check"),
)


def imports(name):
    tree = ast.parse((ROOT / "edeclk" / f"{name}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module:
            parts = node.module.split(".")
            if parts[0] == "edeclk" and len(parts) > 1:
                found.add(parts[1])
            elif parts == ["edeclk"] or node.level:
                found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("edeclk.")}
    return found


def importers(name):
    return {path.stem for path in (ROOT / "edeclk").glob("*.py") if name in imports(path.stem)}


def test_provenance_imports_nothing_of_the_project():
    assert imports("provenance") <= {"errors"}


def test_imports_run_one_way():
    for chain in CHAINS:
        for k, lower in enumerate(chain):
            above = set(chain[k + 1:]) & imports(lower)
            assert not above, f"{lower} imports {', '.join(sorted(above))}"


def test_no_bench_or_model_imports_a_study():
    studies = {"crossings", "crossing_conditions", "crossing_checks", "crossing_runs", "crossing_note"}
    for name in ("model", "provenance", "blocks", "pump", "phases", "spice", "track", "noise", "drift", "loop"):
        assert not imports(name) & studies, name
    assert importers("crossings") == set()


def test_reader_finds_a_known_import():
    assert "provenance" in imports("model") and "model" in imports("blocks")
    assert {"crossing_runs", "crossing_note"} <= imports("crossings")


def test_no_import_circle():
    names = {path.stem for path in (ROOT / "edeclk").glob("*.py")}
    graph = {name: imports(name) & names for name in names}
    for start in names:
        seen, frontier = set(), set(graph[start])
        while frontier:
            name = frontier.pop()
            assert name != start, f"{start} imports itself back"
            if name not in seen:
                seen.add(name)
                frontier |= graph[name]


def test_circle_finder_sees_a_circle(monkeypatch):
    stand_in = {"model": {"provenance"}, "provenance": {"model"}}
    monkeypatch.setattr(sys.modules[__name__], "imports", lambda name: stand_in.get(name, set()))
    try:
        test_no_import_circle()
    except AssertionError:
        return
    raise AssertionError("a circle of two modules was not found")
