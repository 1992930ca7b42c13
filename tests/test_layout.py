import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "tocsin"
WINGS = ("stage", "cell", "xtalk")
TOP = ("bench", "cli")


def module_name(path, root):
    parts = path.relative_to(root.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(path, known):
    """tocsin modules that a file imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            found.add(node.module)
            found.update(f"{node.module}.{alias.name}" for alias in node.names)
    return {name for name in found if name in known}


def import_graph(root):
    files = {module_name(path, root): path for path in root.rglob("*.py")}
    return {name: imported(path, files) - {name} for name, path in files.items()}


def cycle(graph):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for child in sorted(graph.get(name, ())):
            if state.get(child) == "open":
                return trail[trail.index(child):] + [child]
            if child not in state:
                found = visit(child, trail + [child])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


# LAYOUT
def test_three_wings_stand():
    graph = import_graph(PACKAGE)
    for wing in WINGS:
        assert f"tocsin.{wing}" in graph
        assert any(name.startswith(f"tocsin.{wing}.") for name in graph)


def test_no_import_circle():
    assert cycle(import_graph(PACKAGE)) is None


def test_no_wing_imports_cli_or_bench():
    graph = import_graph(PACKAGE)
    upward = {name: sorted(graph[name] & {f"tocsin.{top}" for top in TOP}) for name in graph
              if name.split(".")[1:2] and name.split(".")[1] in WINGS}
    assert {name: found for name, found in upward.items() if found} == {}


# THE CHECK ITSELF
@pytest.mark.parametrize("graph, expected", [
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, ["a", "b", "c", "a"]),
    ({"a": {"b", "c"}, "b": {"c"}, "c": set()}, None),
])
def test_cycle_found(graph, expected):
    assert cycle(graph) == expected


def test_function_level_import_counts(tmp_path):
    root = tmp_path / "tocsin"
    (root / "stage").mkdir(parents=True)
    (root / "__init__.py").write_text("")
    (root / "stage" / "__init__.py").write_text("")
    (root / "cli.py").write_text("from tocsin.stage import model\n")
    (root / "stage" / "model.py").write_text("def built():\n    from tocsin.cli import BUILT\n"
                                             "    return BUILT\n")
    graph = import_graph(root)
    assert graph["tocsin.stage.model"] == {"tocsin.cli"}
    assert cycle(graph) == ["tocsin.cli", "tocsin.stage.model", "tocsin.cli"]
