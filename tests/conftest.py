import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def command_bench():
    """Runs a command bench the way signoff does, on the stand-in header and netlist."""

    def run(script, folder, **changes):
        if not shutil.which("ngspice"):
            pytest.fail(f"ngspice is not on PATH, and {script} can't run without it")
        environment = dict(os.environ)
        environment.update({
            "SIGNOFF_HEADER": str(CASES / "stand_in_header.spice"),
            "SIGNOFF_NETLIST": str(CASES / "stand_in_cells.spice"),
            "SIGNOFF_DIR": str(folder),
            "SIGNOFF_VDD": "1.8",
            "SIGNOFF_TEMP": "27",
            "SIGNOFF_CORNER": "tt",
        })
        environment.update(changes)
        return subprocess.run([sys.executable, script], cwd=ROOT, env=environment, capture_output=True, text=True)

    return run


@pytest.fixture
def post_module():
    """Runs a post module on a run folder the way a bench's post line does, with a bare environment."""

    def run(module, bench, folder):
        environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)}
        return subprocess.run([sys.executable, "-m", module, bench], cwd=ROOT, env=environment,
                              capture_output=True, text=True)

    return run
