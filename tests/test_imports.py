"""Import order of the package"""

import ast

import pytest

from oxscan import tech

# Floors of the package from the ground up; a module may import its own floor and those below it
FLOORS = {
    "oxscan": 0, "oxscan.tech": 0, "oxscan.logic": 0, "oxscan.spice": 0, "oxscan.sta": 0,
    "oxscan.pcells": 1,
    "oxscan.sizing": 2, "oxscan.netlist": 2,
    "oxscan.cells": 3, "oxscan.char": 3,
    "oxscan.effort": 4,
    "oxscan.layout": 5, "oxscan.bank": 5,
    "oxscan.studies": 6,
    "oxscan.views": 7,
}


def module_name(path, root):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def import_graph(root, package="oxscan"):
    """{module: set of the package's modules that it imports}, read with ast from every file under root/package."""
    files = {module_name(path, root): path for path in sorted((root / package).rglob("*.py"))}
    graph = {}
    for name, path in files.items():
        tree = ast.parse(path.read_text(), str(path))
        found = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                targets = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
                # a name imported from a package is a module where a file of that name exists
                targets = [f"{node.module}.{alias.name}" if f"{node.module}.{alias.name}" in files else node.module
                           for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                raise AssertionError(f"{path}: relative import at line {node.lineno}")
            else:
                continue
            found.update(target for target in targets if target.split(".")[0] == package)
        unknown = found - set(files)
        if unknown:
            raise AssertionError(f"{path}: imports {sorted(unknown)}, which is no module of the package")
        graph[name] = found - {name}
    return graph


def reach(graph, start):
    seen, stack = set(), [start]
    while stack:
        for target in graph[stack.pop()]:
            if target not in seen:
                seen.add(target)
                stack.append(target)
    return seen


def circles(graph):
    """Pairs (module, import) where the imported module leads back to the importer."""
    return sorted((name, target) for name, targets in graph.items() for target in targets
                  if name in reach(graph, target))


def floor(name):
    """Floor of a module, by the longest entry of FLOORS that names it or a package above it."""
    parts = name.split(".")
    for count in range(len(parts), 0, -1):
        prefix = ".".join(parts[:count])
        if prefix in FLOORS:
            return FLOORS[prefix]
    raise AssertionError(f"module {name} stands on no floor of the package")


def upward(graph):
    return sorted((name, target) for name, targets in graph.items() for target in targets
                  if floor(target) > floor(name))


# package

def test_package_has_no_circle():
    graph = import_graph(tech.ROOT)
    print(f"read the imports of {len(graph)} modules")
    assert "oxscan.char.characterise" in graph and "oxscan.char.sequential" in graph
    assert circles(graph) == []


def test_package_imports_only_downward():
    assert upward(import_graph(tech.ROOT)) == []


def test_measurers_never_import_the_driver():
    graph = import_graph(tech.ROOT)
    for measurer in ("oxscan.char.combinational", "oxscan.char.sequential"):
        assert "oxscan.char.characterise" not in reach(graph, measurer)


# the check itself, on small packages

def write(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_circle_through_a_name_import_is_found(tmp_path):
    write(tmp_path, {"oxscan/__init__.py": "", "oxscan/char/__init__.py": "",
                     "oxscan/char/driver.py": "from oxscan.char import measurer\n",
                     "oxscan/char/measurer.py": "from oxscan.char.driver import CharError\n"})
    assert circles(import_graph(tmp_path)) == [("oxscan.char.driver", "oxscan.char.measurer"),
                                               ("oxscan.char.measurer", "oxscan.char.driver")]


def test_circle_of_three_is_found(tmp_path):
    write(tmp_path, {"oxscan/__init__.py": "", "oxscan/a.py": "import oxscan.b\n", "oxscan/b.py": "import oxscan.c\n",
                     "oxscan/c.py": "def late():\n    from oxscan import a\n"})
    assert [name for name, _ in circles(import_graph(tmp_path))] == ["oxscan.a", "oxscan.b", "oxscan.c"]


def test_chain_without_circle_passes(tmp_path):
    write(tmp_path, {"oxscan/__init__.py": "", "oxscan/a.py": "import oxscan.b\n", "oxscan/b.py": "import oxscan.c\n",
                     "oxscan/c.py": "import os\n"})
    assert circles(import_graph(tmp_path)) == []


def test_import_one_floor_up_is_found(tmp_path):
    write(tmp_path, {"oxscan/__init__.py": "", "oxscan/char/__init__.py": "", "oxscan/views/__init__.py": "",
                     "oxscan/views/lef.py": "from oxscan.char import sizing\n",
                     "oxscan/char/sizing.py": "from oxscan.views.lef import write\n"})
    assert upward(import_graph(tmp_path)) == [("oxscan.char.sizing", "oxscan.views.lef")]


def test_module_on_no_floor_fails():
    with pytest.raises(AssertionError, match="no floor"):
        floor("oxscan_other.thing")


def test_garbled_module_fails(tmp_path):
    write(tmp_path, {"oxscan/__init__.py": "", "oxscan/a.py": "from oxscan import (\n"})
    with pytest.raises(SyntaxError):
        import_graph(tmp_path)


def test_import_of_a_missing_module_fails(tmp_path):
    write(tmp_path, {"oxscan/__init__.py": "", "oxscan/a.py": "import oxscan.gone\n"})
    with pytest.raises(AssertionError, match="no module"):
        import_graph(tmp_path)
