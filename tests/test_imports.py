import ast
import subprocess
import sys
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "canvey"
ABOVE = {"predict": ("bias", "ia", "cell", "nodeset"), "bias": ("cell", "nodeset"), "ia": ("cell", "nodeset")}


def imported(module: str) -> set:
    """The canvey modules that canvey/<module>.py imports anywhere, in a function too."""
    found = set()
    for node in ast.walk(ast.parse((PACKAGE / f"{module}.py").read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found |= {node.module.split(".")[0]} if node.module else {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "canvey":
            found |= {node.module.split(".")[1]} if "." in node.module else {alias.name for alias in node.names}
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("canvey.")}
    return found


@pytest.mark.parametrize("module, above", ABOVE.items())
def test_no_module_imports_one_above_it(module, above):
    assert imported(module) & set(above) == set()


@pytest.mark.parametrize("module, above", ABOVE.items())
def test_importing_a_module_loads_none_above_it(module, above):
    run = subprocess.run([sys.executable, "-c", f"import sys, canvey.{module}; print(*sorted(sys.modules))"],
                         capture_output=True, text=True, check=True)
    assert f"canvey.{module}" in run.stdout.split()
    assert set(run.stdout.split()) & {f"canvey.{name}" for name in above} == set()


def test_the_whole_cell_imports_the_three():
    assert {"predict", "bias", "ia"} <= imported("cell")
