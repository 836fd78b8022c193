import ast
from pathlib import Path

from conftest import ROOT


def module_name(root, path):
    parts = list(path.relative_to(root.parent).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(root):
    """{module: set of package modules it imports}, function-level imports and parent packages included."""
    found = {}
    for path in sorted(root.rglob("*.py")):
        name = module_name(root, path)
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        wanted = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                wanted |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                base = package.split(".")[:len(package.split(".")) - node.level + 1] if node.level else []
                stem = ".".join(base + ([node.module] if node.module else []))
                wanted |= {stem} | {f"{stem}.{alias.name}" for alias in node.names}
        found[name] = wanted
    for name, wanted in found.items():
        known = {other for other in wanted if other in found}
        # importing a.b.c runs a and a.b first, unless they hold the importer and so are running already
        ancestors = {name.rsplit(".", count)[0] for count in range(name.count(".") + 1)}
        for other in list(known):
            parts = other.split(".")
            known |= {".".join(parts[:count]) for count in range(1, len(parts)) if ".".join(parts[:count]) in found}
        found[name] = known - ancestors
    return found


def cycle(graph):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(graph[name]):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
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


def reach(graph, name):
    """Every package module that importing name runs, through any chain of imports."""
    found, waiting = set(), [name]
    while waiting:
        for other in graph[waiting.pop()] - found:
            found.add(other)
            waiting.append(other)
    return found


def test_the_package_imports_run_one_way():
    graph = imports(ROOT / "lougyr")
    assert "lougyr.table" in graph["lougyr.gmid"] and "lougyr.table" in graph["lougyr.sizing"]
    assert cycle(graph) is None, " -> ".join(cycle(graph))


def test_sizing_reads_the_tables_without_the_sweep():
    graph = imports(ROOT / "lougyr")
    assert graph["lougyr.table"] <= {"lougyr.kits"}
    above = reach(graph, "lougyr.sizing") & {"lougyr.gmid", "lougyr.spice", "lougyr.hdl"}
    assert not above, sorted(above)


def test_a_cycle_through_a_function_level_import_is_found(tmp_path):
    package = tmp_path / "pkg"
    (package / "sub").mkdir(parents=True)
    (package / "__init__.py").write_text("")
    (package / "a.py").write_text("from . import b\n")
    (package / "b.py").write_text("def f():\n    from .sub.c import g\n")
    (package / "sub" / "__init__.py").write_text("from ..a import x\n")
    (package / "sub" / "c.py").write_text("")
    assert cycle(imports(package)) == ["pkg.a", "pkg.b", "pkg.sub", "pkg.a"]
    (package / "sub" / "__init__.py").write_text("")
    assert cycle(imports(package)) is None
