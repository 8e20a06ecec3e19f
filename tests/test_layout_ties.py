import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def far():
    for tool in ("make", "klayout"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    subprocess.run(["make", "--no-print-directory", "layout"], cwd=ROOT, check=True)
    run = subprocess.run(["klayout", "-zz", "-rd", "gds=build/gds/pfd_cp.gds", "-r", "tests/layout_ties.py"],
                         cwd=ROOT, capture_output=True, text=True)
    lines = run.stdout.splitlines()
    assert run.returncode == 0 and lines and lines[-1].startswith("checked "), run.stdout + run.stderr
    return [line.split()[1:] for line in lines if line.startswith("far ")]


# the kit's deck passes a diffusion that any part of reaches a tie, so these measure every part
@pytest.mark.parametrize("kind, tie", [("n", "substrate tie"), ("p", "well tie")])
def test_diffusion_within_20_um_of_tie(far, kind, tie):
    misses = [f"({x}, {y}) um, {area} um2" for found, x, y, area in far if found == kind]
    assert not misses, f"{kind}+ diffusion over 20 um from a {tie}: " + "; ".join(misses)
