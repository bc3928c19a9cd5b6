# ==========================================================================
# conftest.py -- ngspice runs shared by the tests
# ==========================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def rlc_raws(tmp_path_factory):
    """Raw files written by ngspice from tests/cases/rlc_bandpass.sp (binary and ASCII)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the raw-file tests can't run")
    folder = tmp_path_factory.mktemp("rlc")
    shutil.copy(CASES / "rlc_bandpass.sp", folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))  # plain elements, no kit start-up file
    done = subprocess.run(["ngspice", "-b", "rlc_bandpass.sp"], cwd=folder, capture_output=True, text=True, env=env, timeout=120)
    if done.returncode != 0:
        pytest.fail(f"ngspice failed on rlc_bandpass.sp:\n{done.stdout}\n{done.stderr}")
    return folder


@pytest.fixture(scope="session")
def kit_run(tmp_path_factory):
    """Run a deck of tests/cases with the kit's models (build/spice/.spiceinit from `make netlist`); returns {name: value} of its 'name = value' lines."""
    init = Path(__file__).parent.parent / "build" / "spice" / ".spiceinit"
    if not init.exists():
        pytest.fail("build/spice/.spiceinit is missing: run `make netlist` first")

    def run(case):
        folder = tmp_path_factory.mktemp(Path(case).stem)
        shutil.copy(CASES / case, folder)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(init.parent))
        done = subprocess.run(["ngspice", "-b", case], cwd=folder, capture_output=True, text=True, env=env, timeout=300)
        if done.returncode != 0 or "Error" in done.stdout:
            pytest.fail(f"ngspice failed on {case}:\n{done.stdout[-3000:]}\n{done.stderr[-2000:]}")
        values = {}
        for line in done.stdout.split("\n"):
            match = re.fullmatch(r"(\w[\w-]*) = (\S+)", line.strip())
            if match:
                values[match[1]] = float(match[2])
        return values

    return run
