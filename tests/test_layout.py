import ast
import shutil
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "fewer_nodes"
# the folders each folder may import besides itself; None is any
BELOW = {"spice": set(), "reduction": {"spice"}, "extraction": {"spice"},
         "liberty": {"spice", "reduction", "extraction"}, "timing": None, "studies": None}


def imported(node, folder_parts):
    """The package-relative parts of each module or name that an import node takes from the package."""
    if isinstance(node, ast.ImportFrom):
        if node.level:
            base = list(folder_parts[:len(folder_parts) - node.level + 1])
        elif node.module and node.module.split(".")[0] == "fewer_nodes":
            base = []
            node = ast.ImportFrom(module=".".join(node.module.split(".")[1:]) or None, names=node.names, level=1)
        else:
            return []
        base += node.module.split(".") if node.module else []
        return [tuple(base)] if node.module else [tuple(base + [alias.name]) for alias in node.names]
    return [tuple(alias.name.split(".")[1:]) for alias in node.names if alias.name.split(".")[0] == "fewer_nodes"]


def upward_imports(package):
    """(file, import) of every import that points above its folder; a file that does not parse is one too."""
    found = []
    for path in sorted(Path(package).rglob("*.py")):
        parts = path.relative_to(package).parts
        if len(parts) < 2:
            continue
        folder = parts[0]
        if folder not in BELOW:
            found.append((str(path), f"a folder {folder} that has no place in the layout"))
            continue
        allowed = BELOW[folder]
        try:
            tree = ast.parse(path.read_text())
        except SyntaxError as error:
            found.append((str(path), f"does not parse ({error.msg})"))
            continue
        for node in ast.walk(tree):
            if not isinstance(node, (ast.Import, ast.ImportFrom)):
                continue
            for target in imported(node, parts[:-1]):
                # the package root holds only the version and the thread settings
                if target[0] in (folder, "__version__") or allowed is None or target[0] in allowed:
                    continue
                found.append((str(path), ast.get_source_segment(path.read_text(), node)))
                break
    return found


def test_no_module_imports_from_a_folder_above_it():
    assert upward_imports(PACKAGE) == []


@pytest.mark.parametrize("module, line", [
    ("spice/netlist.py", "from ..liberty.errors import LibertyError"),
    ("reduction/network.py", "from ..extraction.kit import kit"),
    ("extraction/devices.py", "from fewer_nodes.reduction import spef"),
    ("liberty/tables.py", "import fewer_nodes.timing.paths"),
])
def test_a_copy_with_one_upward_import_fails(tmp_path, module, line):
    copy = tmp_path / "fewer_nodes"
    shutil.copytree(PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    path = copy / module
    path.write_text(line + "\n" + path.read_text())
    assert upward_imports(copy) == [(str(path), line)]


def test_a_module_that_does_not_parse_or_a_stray_folder_fails(tmp_path):
    copy = tmp_path / "fewer_nodes"
    shutil.copytree(PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "spice" / "ngspice.py").write_text("from . import (\n")
    (copy / "misc").mkdir()
    (copy / "misc" / "helpers.py").write_text("")
    found = dict(upward_imports(copy))
    assert found[str(copy / "spice" / "ngspice.py")].startswith("does not parse")
    assert "no place in the layout" in found[str(copy / "misc" / "helpers.py")]


def test_allowed_imports_pass(tmp_path):
    copy = tmp_path / "fewer_nodes"
    shutil.copytree(PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    path = copy / "liberty" / "tables.py"
    path.write_text("from ..spice import netlist\nfrom ..reduction import spef\nfrom .. import __version__\n"
                    + path.read_text())
    assert upward_imports(copy) == []
