import importlib.util
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from measure.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
# the settling deck's cells and every level the bench inlines
CELLS = ["bias", "vco_core", "bank_unit", "cml_buf", "div23_cml", "div23_tspc", "cml2cmos",
         "retime_dff", "pfd_cp", "lpf"]
STOP = 30e-9

# the header that signoff writes for the tt corner
MODEL_LIBS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
              ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]


def tt_header():
    models = KIT / "libs.tech/ngspice/models"
    cells = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    files = [models / name for name, _ in MODEL_LIBS] + [models / "sg13g2_bondpad.lib", cells]
    missing = [str(path) for path in files if not path.is_file()]
    assert not missing, f"kit files missing: {', '.join(missing)}"
    lines = ["* tt"] + [f".lib {models / name} {section}" for name, section in MODEL_LIBS]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1", ".temp 27", ".param vdd=1.2",
              f'.include "{cells}"']
    return "\n".join(lines) + "\n"


@pytest.fixture
def loop_bench(monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    monkeypatch.chdir(ROOT)
    spec = importlib.util.spec_from_file_location("loop_bench_under_test", ROOT / "benches/loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def runner(loop_bench, tmp_path, monkeypatch):
    netlists = [ROOT / f"build/netlist/{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in netlists if not path.is_file()]
    assert not missing, f"netlists missing (run make): {', '.join(missing)}"
    header = tmp_path / "header.spice"
    header.write_text(tt_header())
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(path.read_text() for path in netlists))
    for name, value in {"SIGNOFF_DIR": str(tmp_path / "runs"), "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(cells), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"}.items():
        monkeypatch.setenv(name, value)
    return loop_bench.Runner(loop_bench.environment())


def fit_and_delay():
    case = json.loads((CASES / "settle_start_tt.json").read_text())
    fit = {key: case[key] for key in ("f0", "k1", "k2", "v0", "vlock")}
    return fit, case["divider_delay_s"]


def test_settling_deck_starts_with_both_flops_clear(loop_bench, runner):
    fit, delay = fit_and_delay()
    record, _ = loop_bench.settle(runner, fit, delay, stop=STOP)
    data = read_wrdata(record)
    assert data["time"][-1] == pytest.approx(STOP, rel=1e-3)
    assert data["v(xpc.xpfd.qup)"][0] < 0.1
    assert data["v(xpc.xpfd.qdn)"][0] < 0.1


def test_bench_refuses_a_start_with_the_down_flop_set(loop_bench, runner, tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copy(ROOT / "benches/loop_settle.sp", benches)
    patch = CASES / "settle_down_flop_set.patch"
    done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    runner.benches = benches

    fit, delay = fit_and_delay()
    with pytest.raises(loop_bench.BenchError, match="down flop is set at the start"):
        loop_bench.settle(runner, fit, delay, stop=STOP)
