# ==============================================================================
# test_imports.py   the package's modules import downward only
# ==============================================================================

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "bidirpadwatch"


def module_name(path, root):
    parts = list(path.relative_to(root.parent).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(root):
    """Module -> the package's modules it imports, at the top or inside a function."""
    graph = {}
    for path in sorted(root.rglob("*.py")):
        name = module_name(path, root)
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                found |= {alias.name for alias in node.names if alias.name.startswith(root.name)}
            elif isinstance(node, ast.ImportFrom):
                base = package.split(".")
                if node.level > 1:
                    base = base[:-(node.level - 1)]
                target = ".".join(base + ([node.module] if node.module else [])) if node.level else node.module
                if not target or not target.startswith(root.name):
                    continue
                found.add(target)
                # "from . import spice" names a module, not an attribute
                found |= {f"{target}.{alias.name}" for alias in node.names
                          if (root.parent / f"{target}.{alias.name}".replace(".", "/")).with_suffix(".py").is_file()}
        graph[name] = found - {name}
    return graph


def circles(graph):
    """Every import circle, each as the list of modules along it."""
    found, state, stack = [], {}, []

    def visit(name):
        state[name] = "open"
        stack.append(name)
        for other in sorted(graph.get(name, ())):
            if state.get(other) == "open":
                found.append(stack[stack.index(other):] + [other])
            elif other not in state:
                visit(other)
        stack.pop()
        state[name] = "done"

    for name in sorted(graph):
        if name not in state:
            visit(name)
    return found


# ------------------------------------------------------------------------------
# The package
# ------------------------------------------------------------------------------

def test_package_has_no_import_circle():
    graph = imports(PACKAGE)
    assert "bidirpadwatch.extract" in graph
    assert "bidirpadwatch.playback" in graph["bidirpadwatch.extract"]
    assert circles(graph) == []


# ------------------------------------------------------------------------------
# The circle finder
# ------------------------------------------------------------------------------

def package(tmp_path, files):
    root = tmp_path / "bidirpadwatch"
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_circle_inside_a_function_is_found(tmp_path):
    root = package(tmp_path, {
        "__init__.py": "",
        "extract.py": "from . import playback\n",
        "playback.py": "def main():\n    from .extract import MARKER\n",
        "runfolder.py": "MARKER = 1\n",
    })
    assert circles(imports(root)) == [["bidirpadwatch.extract", "bidirpadwatch.playback", "bidirpadwatch.extract"]]


def test_circle_through_a_subpackage_is_found(tmp_path):
    root = package(tmp_path, {
        "__init__.py": "",
        "jobs.py": "from .ibis import method\n",
        "ibis/__init__.py": "",
        "ibis/method.py": "from ..jobs import Job\n",
    })
    assert circles(imports(root)) == [["bidirpadwatch.ibis.method", "bidirpadwatch.jobs", "bidirpadwatch.ibis.method"]]


def test_downward_imports_pass(tmp_path):
    root = package(tmp_path, {
        "__init__.py": "",
        "extract.py": "from . import playback\nfrom .runfolder import MARKER\n",
        "playback.py": "def main():\n    from .runfolder import MARKER\n",
        "runfolder.py": "MARKER = 1\n",
    })
    assert circles(imports(root)) == []


def test_unparsed_module_fails(tmp_path):
    root = package(tmp_path, {"__init__.py": "", "extract.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        imports(root)
