import ast

import pytest

from conftest import ROOT

PACKAGE = "sentick.sizing"
FOLDER = ROOT / "sentick" / "sizing"

# LAYERS
# A module may import only modules of a lower layer, so that no stage calls back into one above it.
LAYERS = {
    "__init__": 0,
    "facts": 1,
    "passives": 1,
    "budget": 1,
    "codes": 1,
    "mvb": 2,
    "ptat": 2,
    "decks": 3,
    "trim": 4,
    "vcmodel": 4,
    "drift": 4,
    "mismatch": 4,
    "figures": 5,
    "currents": 5,
    "cmp": 5,
    "block": 6,
}


# CHECKER
def _sizing_module(name):
    """The module of the package that an absolute name points into, or None."""
    if name.startswith(PACKAGE + "."):
        return name[len(PACKAGE) + 1:].split(".")[0]
    return None


def imports(source):
    """Modules of the package that a module's source imports, at module level or inside any function."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            found.update(_sizing_module(alias.name) for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                # relative to sentick.sizing, since every module sits directly in the package
                base = PACKAGE.split(".")[:len(PACKAGE.split(".")) - node.level + 1]
                name = ".".join(base + ([node.module] if node.module else []))
            else:
                name = node.module
            if name == PACKAGE:
                found.update(alias.name for alias in node.names)
            else:
                found.add(_sizing_module(name))
    found.discard(None)
    return found


def graph(sources):
    return {name: imports(source) for name, source in sources.items()}


def circle(edges):
    """One circle of imports as a list of modules, first repeated at the end, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for other in sorted(edges.get(name, ())):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other, path + [other])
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


def upward(edges, layers):
    """Every import of a module on the same or a higher layer, as (importer, imported)."""
    return sorted((name, other) for name, targets in edges.items() for other in targets
                  if layers[other] >= layers[name])


def sizing_sources():
    return {path.stem: path.read_text() for path in sorted(FOLDER.glob("*.py"))}


# THE PACKAGE
def test_every_module_has_a_layer():
    assert set(sizing_sources()) == set(LAYERS)


def test_no_circle_of_imports():
    assert circle(graph(sizing_sources())) is None


@pytest.mark.parametrize("name", sorted(LAYERS))
def test_module_imports_only_lower_layers(name):
    edges = graph(sizing_sources())
    assert upward({name: edges[name]}, LAYERS) == []


# THE CHECKER ITSELF
@pytest.mark.parametrize("first, second", [("from . import b\n", "from .a import thing\n"),
                                           ("import sentick.sizing.b\n", "from sentick.sizing import a\n")])
def test_a_made_up_pair_is_found_as_a_circle(first, second):
    found = circle(graph({"a": first, "b": second}))
    assert found is not None and set(found) == {"a", "b"} and found[0] == found[-1]


def test_a_chain_is_no_circle():
    assert circle(graph({"a": "from .b import x\n", "b": "from .c import y\n", "c": "import math\n"})) is None


def test_a_lazy_import_is_seen():
    source = "import math\n\n\ndef size():\n    from .block import corner_margins\n    return corner_margins\n"
    assert imports(source) == {"block"}
    edges = graph({"a": source, "block": "def corner_margins():\n    from . import a\n"})
    assert circle(edges) is not None


def test_a_method_import_is_seen():
    assert imports("class Stage:\n    def run(self):\n        import sentick.sizing.trim as t\n") == {"trim"}


@pytest.mark.parametrize("source", ["from .. import kit, spice\n", "from ..benches import held_circuit\n",
                                    "import numpy as np\n", "from sentick.netlist.plain import subckt\n"])
def test_imports_outside_the_package_are_left_out(source):
    assert imports(source) == set()


def test_an_upward_import_is_found():
    edges = graph({"low": "from .high import x\n", "high": "from .low import y\n", "same": "from .low import z\n"})
    assert upward(edges, {"low": 1, "high": 2, "same": 1}) == [("low", "high"), ("same", "low")]


def test_garbled_source_fails():
    with pytest.raises(SyntaxError):
        graph({"a": "def size(:\n    from .block import x\n"})
