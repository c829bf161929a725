"""The package's modules import one another in one direction, layer on layer, with no cycle."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "llatrit"

# Bottom first. A module may import modules of its own layer or of the layers before it.
LAYERS = (
    # the devices, the cell and its floorplan, the tables, the equations and the netlists
    {"__init__", "kit", "sizing", "floorplan", "templates", "dense", "binary", "area", "tables", "hold", "equations", "gds",
     "outcomes", "onoff", "figures", "simulate", "netlist"},
    # what the sizer reads, and a candidate's score on the equations
    {"bench_points", "search_settings", "score"},
    # signoff: the proof, and the trials of the optuna studies that see ngspice
    {"prove", "trials"},
    # the searches: on the equations, over the body and stack choices, and on ngspice
    {"search", "choices", "refine"},
    # the commands
    {"sizer", "summary", "study", "predict", "beside", "bench", "compare", "datasheet", "cli", "__main__"},
)


def imports_of(path, modules, package):
    """The modules of the package that one file imports, at its top or inside its functions."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            # from . import a, b and from .a import b
            names = [alias.name for alias in node.names] if node.module is None else [node.module.split(".")[0]]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module == package:
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and (node.module or "").startswith(package + "."):
            names = [node.module.split(".")[1]]
        elif isinstance(node, ast.Import):
            names = [alias.name.split(".")[1] for alias in node.names if alias.name.startswith(package + ".")]
        else:
            continue
        found.update(name for name in names if name in modules)
    return found


def graph(folder):
    """{module: the modules of the package that it imports} for every module of the package in folder."""
    folder = Path(folder)
    modules = {path.stem for path in folder.glob("*.py")}
    return {name: imports_of(folder / f"{name}.py", modules, folder.name) for name in sorted(modules)}


def cycle(imports):
    """A cycle of imports as [a, b, ..., a], or None where there is none."""
    done, path = set(), []

    def visit(name):
        if name in path:
            return path[path.index(name):] + [name]
        if name in done:
            return None
        path.append(name)
        for other in sorted(imports[name]):
            found = visit(other)
            if found:
                return found
        path.pop()
        done.add(name)
        return None

    for name in sorted(imports):
        found = visit(name)
        if found:
            return found
    return None


def test_no_module_imports_itself_through_others():
    found = cycle(graph(PACKAGE))
    assert found is None, f"import cycle: {' -> '.join(found)}"


def test_each_module_imports_only_its_own_layer_or_below():
    layer = {name: index for index, names in enumerate(LAYERS) for name in names}
    imports = graph(PACKAGE)
    assert sorted(set(imports) - set(layer)) == [], "modules missing from LAYERS"
    assert sorted(set(layer) - set(imports)) == [], "LAYERS names modules that do not exist"
    upward = [f"{name} imports {other}" for name, others in imports.items() for other in sorted(others)
              if layer[other] > layer[name]]
    assert upward == []


@pytest.mark.parametrize("first, second", [
    ("from . import two\n", "from .one import thing\n"),
    ("import fake.two\n", "def late():\n    from fake import one\n"),
    ("from fake.two import thing\n", "def late():\n    from . import one, three\n"),
])
def test_a_made_up_cycle_is_found(tmp_path, first, second):
    folder = tmp_path / "fake"
    folder.mkdir()
    (folder / "__init__.py").write_text("")
    (folder / "one.py").write_text(first + "thing = 1\n")
    (folder / "two.py").write_text(second + "thing = 2\n")
    (folder / "three.py").write_text("import os\n")
    imports = graph(folder)
    assert imports["one"] == {"two"} and "one" in imports["two"]
    assert cycle(imports) == ["one", "two", "one"]
    (folder / "two.py").write_text("import os\n")
    assert cycle(graph(folder)) is None


# the periphery's package, bottom first
BLOCK_LAYERS = (
    # the row planner and the benches' readings
    {"__init__", "rows", "operations", "loads"},
    {"measure"},
    # the blocks' circuits
    {"circuits"},
    # their netlists and benches, and the decoder's assembly
    {"netlists", "benches", "decoder"},
    # their layouts, the sizer and the figures' page
    {"layouts", "size", "report"},
)


def test_the_periphery_imports_only_its_own_layer_or_below():
    layer = {name: index for index, names in enumerate(BLOCK_LAYERS) for name in names}
    imports = graph(PACKAGE / "blocks")
    assert sorted(set(imports) ^ set(layer)) == []
    assert cycle(imports) is None
    upward = [f"{name} imports {other}" for name, others in imports.items() for other in sorted(others)
              if layer[other] > layer[name]]
    assert upward == []


def test_only_the_commands_import_the_periphery():
    commands = LAYERS[-1]
    found = []
    for path in PACKAGE.glob("*.py"):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom) and node.level == 1 and (node.module or "").startswith("blocks"):
                found.append(path.stem)
    assert set(found) <= commands
