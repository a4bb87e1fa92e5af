import ast
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Modules that come with the machine's kit, not from a registry
KIT_MODULES = {"sg13g2_pycell_lib", "pya"}

# Packages whose import name differs from their name in the registry
PACKAGE_OF = {"PIL": "pillow"}


def sources():
    return [path for path in ROOT.rglob("*.py")
            if not {"build", ".git"} & set(path.relative_to(ROOT).parts)]


def imported(path):
    names = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            names.add(node.module.split(".")[0])
    return names


def listed():
    names = set()
    for line in (ROOT / "requirements.txt").read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            names.add(re.split(r"[<>=!~\[ ;]", line)[0].lower().replace("-", "_"))
    return names


def test_every_imported_package_is_listed():
    local = {path.stem for path in sources()}
    wanted = set()
    for path in sources():
        wanted |= imported(path)
    wanted -= set(sys.stdlib_module_names) | local | KIT_MODULES
    assert wanted, "no third-party import found, so the scan read nothing"
    missing = sorted(name for name in wanted if PACKAGE_OF.get(name, name).lower() not in listed())
    assert not missing, f"imported but not in requirements.txt: {missing}"


def test_scan_finds_a_missing_package(tmp_path):
    case = tmp_path / "uses_scipy.py"
    case.write_text("import os\nfrom scipy import signal\nimport numpy.linalg as la\n")
    assert imported(case) == {"os", "scipy", "numpy"}
