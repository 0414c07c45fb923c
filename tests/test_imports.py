import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "keep"


def module_name(root, path):
    parts = path.relative_to(root.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(root):
    """Modules of the package under root that each module imports, at any depth of its code."""
    graph = {}
    for path in sorted(root.rglob("*.py")):
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except SyntaxError as error:
            raise ValueError(f"{path}: cannot be parsed ({error.msg}, line {error.lineno})") from error
        found = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                found.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
                found.add(node.module)
                found.update(f"{node.module}.{alias.name}" for alias in node.names)
        graph[module_name(root, path)] = found
    if not graph:
        raise ValueError(f"{root}: no Python modules")
    return {module: sorted(name for name in found if name in graph and name != module)
            for module, found in graph.items()}


def circles(graph):
    """Every import circle, each as its modules from the alphabetically first, without repeats."""
    found = set()

    def walk(module, path):
        for name in graph[module]:
            if name == path[0]:
                found.add(tuple(path))
            elif name not in path and name > path[0]:
                walk(name, path + [name])

    for start in sorted(graph):
        walk(start, [start])
    return sorted(found)


def write(root, modules):
    for name, text in modules.items():
        path = root / (name.replace(".", "/") + ".py")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_package_has_no_import_circle():
    assert circles(imports(PACKAGE)) == []


def test_circle_of_two_is_found_both_ways_round(tmp_path):
    root = tmp_path / "pack"
    write(tmp_path, {"pack.__init__": "", "pack.cell": "def layout():\n    from pack.cell_layout import draw\n",
                     "pack.cell_layout": "from pack.cell import NETS\n"})
    assert circles(imports(root)) == [("pack.cell", "pack.cell_layout")]
    write(tmp_path, {"pack.cell": "from pack import cell_layout\n", "pack.cell_layout": "import pack.cell\n"})
    assert circles(imports(root)) == [("pack.cell", "pack.cell_layout")]


def test_one_way_and_third_module_imports_pass(tmp_path):
    write(tmp_path, {"pack.__init__": "", "pack.cell": "from pack.cell_layout import draw\n",
                     "pack.cell_layout": "from pack.wiring import Wiring\n", "pack.wiring": "import os\n"})
    assert circles(imports(tmp_path / "pack")) == []


def test_circle_of_three_is_found(tmp_path):
    write(tmp_path, {"pack.__init__": "", "pack.a": "import pack.b\n", "pack.b": "import pack.c\n",
                     "pack.c": "from pack.a import x\n"})
    assert circles(imports(tmp_path / "pack")) == [("pack.a", "pack.b", "pack.c")]


def test_garbled_module_fails_by_name(tmp_path):
    write(tmp_path, {"pack.__init__": "", "pack.broken": "from pack import (\n"})
    with pytest.raises(ValueError, match="broken.py: cannot be parsed"):
        imports(tmp_path / "pack")


def test_missing_package_fails(tmp_path):
    with pytest.raises(ValueError, match="no Python modules"):
        imports(tmp_path / "absent")
