import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tehvrow import template as template_table  # noqa: E402


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def template():
    return template_table.load(ROOT / "tech" / "template.toml")


@pytest.fixture
def table():
    """The real template table as a fresh dict, for variants."""
    return tomllib.loads((ROOT / "tech" / "template.toml").read_text())


def require(variable, check=None, why=""):
    """The value of an environment variable a test cannot do without."""
    value = os.environ.get(variable)
    if not value:
        pytest.fail(f"{variable} is not set; {why}")
    if check is not None and not check(Path(value)):
        pytest.fail(f"{variable}={value} {why}")
    return value


@pytest.fixture(scope="session")
def draw(tmp_path_factory):
    """Draws cells/CELL/layout.py with $PYTHON_EXE, once per session."""
    drawn = {}

    def run(cell):
        if cell in drawn:
            return drawn[cell]
        python = require("PYTHON_EXE", Path.is_file, "it must name a Python with the klayout module")
        require("PDK_ROOT", lambda path: (path / "ihp-sg13g2").is_dir(), "it must hold ihp-sg13g2")
        out = tmp_path_factory.mktemp("gds") / f"{cell}.gds"
        environment = dict(os.environ, PYTHONPATH=str(ROOT))
        result = subprocess.run([python, str(ROOT / "cells" / cell / "layout.py"), str(out)],
                                capture_output=True, text=True, env=environment, cwd=ROOT)
        assert result.returncode == 0, f"{cell}/layout.py failed:\n{result.stderr}"
        assert out.is_file(), f"{cell}/layout.py wrote no {out.name}"
        drawn[cell] = out
        return out

    return run


@pytest.fixture(scope="session")
def simple_cell():
    """tests/cases/lef/simple_cell.py as a module."""
    path = CASES / "lef" / "simple_cell.py"
    spec = importlib.util.spec_from_file_location("simple_cell", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def unknown_process(tmp_path):
    """A copy of the project's configuration whose fast corner names the made-up process nokit, and the
    message it must raise."""
    text = (ROOT / "signoff" / "tehvrow.toml").read_text()
    assert text.count('process = "ff"') == 1
    config = tmp_path / "nokit.toml"
    config.write_text(text.replace('process = "ff"', 'process = "nokit"'))
    return config, "corner fast_3p60V_m40C has process 'nokit', not one of tt, ss, ff"
