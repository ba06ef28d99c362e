"""Import graph of the bench modules"""

import ast
import pathlib

PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "phomap"
LOWER = {"decks", "stimulus", "kit", "wires", "plots"}


def imports(path):
    """Return the phomap modules that one file imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "phomap":
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("phomap."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("phomap.")}
    return found


def graph():
    modules = {path.stem: path for path in PACKAGE.glob("*.py") if path.stem != "__init__"}
    return {name: imports(path) & set(modules) for name, path in modules.items()}


def cycle(edges):
    """Return one import cycle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(edges[name]):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_cycle_finder_sees_a_circle():
    print("checking that a made-up circle is found in either order")
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": set(), "c": {"b"}}) is None
    assert cycle({"b": {"a"}, "a": {"b"}}) == ["a", "b", "a"]


def test_no_import_cycle():
    print("checking the import graph of phomap/")
    edges = graph()
    assert "model" in edges and "access" in edges, "the graph misses the bench modules"
    assert cycle(edges) is None, f"import cycle {cycle(edges)}"


def test_lower_modules_import_no_bench():
    print("checking that the deck, stimulus, kit and wire modules import only each other")
    edges = graph()
    for name in LOWER & set(edges):
        assert edges[name] <= LOWER, f"{name} imports {sorted(edges[name] - LOWER)}"


def test_model_imports_no_bench():
    print("checking that the model imports no bench")
    assert graph()["model"] <= LOWER
