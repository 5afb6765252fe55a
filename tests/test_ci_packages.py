import ast
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# import name to the name the package is installed under, where they differ
DISTRIBUTIONS = {}


def imported_modules(source):
    """Top-level names of every module that a Python source imports."""
    names = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names.add(node.module.split(".")[0])
    return names


def third_party(paths):
    """Imported modules that are neither in the standard library nor one of the given files."""
    local = {path.stem for path in paths}
    names = set()
    for path in paths:
        names |= imported_modules(path.read_text())
    return {name for name in names if name not in sys.stdlib_module_names and name not in local}


def installed_by_ci(script):
    """Packages named on the pip install lines of a CI script."""
    packages = set()
    for line in script.splitlines():
        match = re.search(r"pip install\s+(.*)", line)
        if match:
            packages.update(word for word in match.group(1).split() if not word.startswith("-"))
    if not packages:
        raise ValueError("the CI script installs no Python package")
    return packages


def project_files():
    listed = subprocess.run(["git", "ls-files", "*.py"], cwd=ROOT, capture_output=True, text=True, check=True)
    return [ROOT / name for name in listed.stdout.split()]


def test_ci_installs_every_third_party_import():
    needed = {DISTRIBUTIONS.get(name, name) for name in third_party(project_files())}
    missing = needed - installed_by_ci((ROOT / ".ci" / "run").read_text())
    assert not missing, f".ci/run does not install {sorted(missing)}"


def test_standard_and_local_modules_are_left_out(tmp_path):
    bench = tmp_path / "bench.py"
    bench.write_text("import os, math\nfrom pathlib import Path\nimport helper\nimport numpy.linalg\n"
                     "from scipy import signal\nfrom . import sibling\n")
    helper = tmp_path / "helper.py"
    helper.write_text("import matplotlib.pyplot as plt\n")
    assert third_party([bench, helper]) == {"numpy", "scipy", "matplotlib"}


def test_pip_lines_are_read():
    script = "apt-get install -y make\npython3 -m pip install -q pytest matplotlib\n"
    assert installed_by_ci(script) == {"pytest", "matplotlib"}


def test_script_without_pip_fails():
    with pytest.raises(ValueError):
        installed_by_ci("apt-get install -y make\n")


def test_garbled_source_fails():
    with pytest.raises(SyntaxError):
        imported_modules("import (\n")
