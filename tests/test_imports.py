import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "src" / "fujsampleprims"


def modules(root):
    """{dotted name: file} of every module under a package folder, packages by their __init__."""
    found = {}
    for path in sorted(root.rglob("*.py")):
        parts = list(path.relative_to(root.parent).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    return found


def imports(name, path, known):
    """Modules of the package that one module imports, at any depth of its code."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    targets = set()
    tree = ast.parse(path.read_text(), str(path))
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets.update(alias.name for alias in node.names if alias.name in known)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")
                base = base[: len(base) - node.level + 1]
                source = ".".join(base + ([node.module] if node.module else []))
            else:
                source = node.module or ""
            for alias in node.names:
                child = f"{source}.{alias.name}"
                if child in known:
                    targets.add(child)
                elif source in known:
                    targets.add(source)
    targets.discard(name)
    return targets


def circles(root):
    """Every import circle of a package, each as the list of modules round it."""
    known = modules(root)
    graph = {name: imports(name, path, known) for name, path in known.items()}
    found = set()

    def visit(name, trail):
        for target in graph[name]:
            if target in trail:
                circle = trail[trail.index(target):]
                start = circle.index(min(circle))
                found.add(tuple(circle[start:] + circle[:start]))
            else:
                visit(target, trail + [target])

    for name in graph:
        visit(name, [name])
    return sorted(list(circle) for circle in found)


def test_no_module_imports_one_that_imports_it_back():
    assert modules(PACKAGE)
    assert circles(PACKAGE) == []


def test_a_circle_through_a_function_and_a_subpackage_is_found():
    root = Path(__file__).parent / "cases" / "import_circle"
    assert circles(root) == [["import_circle.figures", "import_circle.inner.rules", "import_circle.loader"]]


def test_garbled_module_fails(tmp_path):
    (tmp_path / "pkg").mkdir()
    (tmp_path / "pkg" / "__init__.py").write_text("")
    (tmp_path / "pkg" / "broken.py").write_text("from . import (\n")
    with pytest.raises(SyntaxError):
        circles(tmp_path / "pkg")
