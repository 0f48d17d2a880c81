import ast
from pathlib import Path

import pytest

from jolif import kit

PACKAGE = kit.ROOT / "jolif"

# the device geometry sits under sizing, netlists and layout, so it may lean on these alone
GEOMETRY_IMPORTS = {"jolif.errors", "jolif.kit"}


class StructureError(RuntimeError):
    pass


def module_name(root: Path, path: Path) -> str:
    parts = path.relative_to(root.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def read(root: Path) -> dict:
    """The parsed source of every module under root, by dotted name."""
    found = {}
    for path in sorted(root.rglob("*.py")):
        try:
            found[module_name(root, path)] = ast.parse(path.read_text(), str(path))
        except SyntaxError as error:
            raise StructureError(f"cannot parse {path}: {error}") from None
    if not found:
        raise StructureError(f"no module under {root}")
    return found


def imported(tree: ast.AST, names: set) -> list[tuple[str, int, bool]]:
    """Each import of tree as (module, line, at the top level); from-imports name a module where one exists."""
    top = set(map(id, tree.body))
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [(alias.name, node.lineno, id(node) in top) for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module and not node.level:
            for alias in node.names:
                inner = f"{node.module}.{alias.name}"
                found.append((inner if inner in names else node.module, node.lineno, id(node) in top))
    return found


def graph(modules: dict, package: str, fold: str | None = None) -> dict:
    """Imports among the package's modules; with fold, every module under that package is one node."""
    def node(name):
        return fold if fold and (name == fold or name.startswith(fold + ".")) else name

    edges = {node(name): set() for name in modules}
    for name, tree in modules.items():
        for target, _, _ in imported(tree, set(modules)):
            if target in modules and node(target) != node(name) and target.split(".")[0] == package:
                edges[node(name)].add(node(target))
    return edges


def circles(edges: dict) -> list[list[str]]:
    """Each strongly connected group of more than one node, sorted, by Tarjan's method."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(start):
        work = [(start, iter(sorted(edges.get(start, ()))))]
        index[start] = low[start] = len(index)
        stack.append(start)
        on_stack.add(start)
        while work:
            node, targets = work[-1]
            for target in targets:
                if target not in index:
                    index[target] = low[target] = len(index)
                    stack.append(target)
                    on_stack.add(target)
                    work.append((target, iter(sorted(edges.get(target, ())))))
                    break
                if target in on_stack:
                    low[node] = min(low[node], index[target])
            else:
                work.pop()
                if work:
                    low[work[-1][0]] = min(low[work[-1][0]], low[node])
                if low[node] == index[node]:
                    group = []
                    while True:
                        member = stack.pop()
                        on_stack.discard(member)
                        group.append(member)
                        if member == node:
                            break
                    if len(group) > 1:
                        found.append(sorted(group))

    for start in sorted(edges):
        if start not in index:
            visit(start)
    return sorted(found)


def late_imports(modules: dict) -> list[str]:
    return [f"{name}:{line} imports {target}" for name, tree in modules.items()
            for target, line, at_top in imported(tree, set(modules)) if not at_top]


def klayout_outside(modules: dict, allowed: str) -> list[str]:
    return [f"{name}:{line}" for name, tree in modules.items() for target, line, _ in imported(tree, set(modules))
            if target.split(".")[0] == "klayout" and not name.startswith(allowed + ".")]


# the package

@pytest.fixture(scope="module")
def package():
    return read(PACKAGE)


def test_package_has_no_circle(package):
    assert circles(graph(package, "jolif")) == []


def test_layout_folder_has_no_circle_with_the_rest(package):
    assert circles(graph(package, "jolif", fold="jolif.layout")) == []


def test_no_import_inside_a_function(package):
    assert late_imports(package) == []


def test_klayout_only_under_layout(package):
    assert klayout_outside(package, "jolif.layout") == []


def test_geometry_leans_on_the_kit_alone(package):
    edges = graph(package, "jolif")
    assert edges["jolif.geometry"] <= GEOMETRY_IMPORTS
    for name in ("jolif.sizing", "jolif.netlist", "jolif.int1"):
        assert not any(target.startswith("jolif.layout") for target in edges[name])


# the readers on small packages

def write(root: Path, files: dict) -> Path:
    for name, text in files.items():
        path = root / "demo" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / "demo"


def test_circle_of_two_is_found(tmp_path):
    root = write(tmp_path, {"__init__.py": "", "a.py": "from demo import b\n", "b.py": "from demo.a import thing\n",
                            "c.py": "import demo.a\n"})
    assert circles(graph(read(root), "demo")) == [["demo.a", "demo.b"]]


def test_circle_of_three_is_found_in_either_order(tmp_path):
    forward = write(tmp_path / "forward", {"a.py": "import demo.b\n", "b.py": "import demo.c\n", "c.py": "import demo.a\n"})
    backward = write(tmp_path / "backward", {"a.py": "import demo.c\n", "c.py": "import demo.b\n", "b.py": "import demo.a\n"})
    assert circles(graph(read(forward), "demo")) == [["demo.a", "demo.b", "demo.c"]]
    assert circles(graph(read(backward), "demo")) == [["demo.a", "demo.b", "demo.c"]]


def test_chain_is_no_circle(tmp_path):
    root = write(tmp_path, {"a.py": "import demo.b\n", "b.py": "import demo.c\n", "c.py": "import os\n"})
    assert circles(graph(read(root), "demo")) == []


def test_folder_circle_is_found_only_when_folded(tmp_path):
    root = write(tmp_path, {"layout/__init__.py": "", "layout/draw.py": "from demo import sizes\n",
                            "layout/layers.py": "", "sizes.py": "from demo.layout import layers\n"})
    modules = read(root)
    assert circles(graph(modules, "demo")) == []
    assert circles(graph(modules, "demo", fold="demo.layout")) == [["demo.layout", "demo.sizes"]]


def test_import_inside_a_function_is_found(tmp_path):
    root = write(tmp_path, {"a.py": "import os\n\n\ndef f():\n    from demo import b\n    return b\n", "b.py": ""})
    assert late_imports(read(root)) == ["demo.a:5 imports demo.b"]


def test_klayout_outside_layout_is_found(tmp_path):
    root = write(tmp_path, {"layout/cell.py": "import klayout.db as db\n", "rings.py": "import klayout.db as db\n"})
    assert klayout_outside(read(root), "demo.layout") == ["demo.rings:1"]


def test_garbled_source_fails(tmp_path):
    root = write(tmp_path, {"a.py": "def f(:\n"})
    with pytest.raises(StructureError, match="cannot parse"):
        read(root)


def test_empty_package_fails(tmp_path):
    (tmp_path / "demo").mkdir()
    with pytest.raises(StructureError, match="no module"):
        read(tmp_path / "demo")
