import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.edges import crossings
from measure.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
VDD = 1.2
CYCLES = 100

# model delay plus half the bridge ramp plus one sg13g2_buf_1 at tt
DELAY_LOW = 1.12e-9
DELAY_HIGH = 1.30e-9

CLOSING = re.compile(r"^mash: (\d+) passed, (\d+) failed$", re.M)


def make(*targets):
    result = subprocess.run(
        ["make", "--no-print-directory", "-C", str(ROOT), *targets],
        capture_output=True, text=True, timeout=600,
    )
    return result


def closing_counts(text):
    found = CLOSING.findall(text)
    assert found, "the bench printed no closing line"
    return [int(number) for number in found[-1]]


def test_bench_passes():
    result = make("mash-test")
    assert result.returncode == 0, result.stdout + result.stderr
    passed, failed = closing_counts(result.stdout)
    assert failed == 0 and passed >= 6


def test_synthesis():
    result = make("mash-synth")
    assert result.returncode == 0, result.stdout + result.stderr


def inline_includes(text):
    lines = []
    for line in text.splitlines():
        match = re.match(r"\.include\s+(spice/\S+)", line, re.I)
        lines.append(inline_includes((ROOT / match[1]).read_text()) if match else line)
    return "\n".join(lines)


def prepare_deck(folder, subcircuit, word):
    # ngspice lowers the case of sim_args, so the model is linked in beside the deck
    link = folder / f"mash_{word}.vvp"
    link.symlink_to(ROOT / f"build/cosim/mash_{word}.vvp")
    text = inline_includes((ROOT / "benches/mash_cosim.sp").read_text())
    text = text.replace(f"$ROOT/build/cosim/mash_{word}.vvp", f"./{link.name}")
    text, count = re.subn(r"(?m)^(xmash .*) mash$", rf"\1 {subcircuit}", text)
    assert count == 1, "the bench has no xmash instance of mash"

    title, rest = text.split("\n", 1)
    models = [
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    ]
    (folder / "mash_cosim.sp").write_text("\n".join([title, *models, rest]) + "\n")
    spiceinit = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")


def words_from_bench(word):
    rows = (ROOT / f"build/rtl/mash_{word}.txt").read_text().split("\n")
    return [int(row.split()[1]) for row in rows if row.strip()]


@pytest.mark.parametrize("subcircuit, word", [("mash", 700), ("mash_150", 150)])
def test_cosim_matches_bench(tmp_path, subcircuit, word):
    built = make("rtl", "mash-test")
    assert built.returncode == 0, built.stdout + built.stderr
    prepare_deck(tmp_path, subcircuit, word)

    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    with open(tmp_path / "run.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "mash_cosim.sp"], cwd=tmp_path, env=environment,
                             stdout=log, stderr=subprocess.STDOUT, timeout=900)
    log_text = (tmp_path / "run.log").read_text(errors="replace")
    assert run.returncode == 0, log_text[-3000:]
    assert not re.search(r"(?i)timestep too small|simulation\(s\) aborted|error", log_text), log_text[-3000:]

    data = read_wrdata(tmp_path / "mash_cosim.txt")
    time = data["time"]
    bits = [data[f"v(p{index})"] for index in range(4)]
    ref_falls = crossings(time, data["v(ref)"], VDD / 2, "fall")
    release = crossings(time, data["v(rst_n)"], VDD / 2, "rise")
    assert release.size == 1
    period = np.median(np.diff(ref_falls))
    assert abs(period - 1 / 150e6) < 1e-12

    # each word is read half a period after its falling edge, as in the bench
    edges = ref_falls[(ref_falls > release[0]) & (ref_falls + period / 2 < time[-1])]
    assert edges.size >= CYCLES
    sampled = []
    for edge in edges[:CYCLES]:
        levels = [np.interp(edge + period / 2, time, bit) for bit in bits]
        assert all(level < 0.1 * VDD or level > 0.9 * VDD for level in levels)
        sampled.append(sum(int(level > VDD / 2) << index for index, level in enumerate(levels)))
    expected = words_from_bench(word)[:CYCLES]
    assert len(set(expected)) > 3, "the bench sequence does not move"
    assert sampled == expected

    delays = []
    for bit in bits:
        for edge in crossings(time, bit, VDD / 2, "both"):
            before = ref_falls[ref_falls < edge]
            if before.size and edge > release[0]:
                delays.append(edge - before[-1])
    delays = np.array(delays)
    assert delays.size > CYCLES
    assert DELAY_LOW < delays.min() and delays.max() < DELAY_HIGH, (delays.min(), delays.max())


def synthesis_copy(folder, patch=None):
    for name in ["Makefile", "mk", "rtl", "scripts"]:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name)
        else:
            shutil.copy(source, folder / name)
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/cases" / patch)], cwd=folder,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return subprocess.run(["make", "--no-print-directory", "-C", str(folder), "logic-synth"],
                          capture_output=True, text=True, timeout=600)


def crossing_figures(text):
    return {name: int(value) for name, value in re.findall(r"^(crossings|reset_crossings|violations) = (\d+)$", text, re.M)}


def test_crossing_check_passes_on_the_logic(tmp_path):
    result = synthesis_copy(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert crossing_figures(result.stdout) == {"crossings": 16, "reset_crossings": 1, "violations": 0}
    assert "ref_in -> fdiv: reset through fdiv_reset.stages[0], then counter.rst_n" in result.stdout


def test_crossing_check_fails_on_a_one_flop_synchroniser(tmp_path):
    result = synthesis_copy(tmp_path, "logic_sync_one_flop.patch")
    assert result.returncode != 0
    figures = crossing_figures(result.stdout)
    assert figures["violations"] == 12, result.stdout
    for bit in range(12):
        assert f"VIOLATION gray_crossing.q[{bit}] " in result.stdout
    assert not (tmp_path / "build/rtl/logic_synth.log").exists()


def test_crossing_check_fails_on_a_one_flop_reset_synchroniser(tmp_path):
    result = synthesis_copy(tmp_path, "logic_reset_sync_one_flop.patch")
    assert result.returncode != 0
    figures = crossing_figures(result.stdout)
    assert figures["violations"] == 1 and figures["reset_crossings"] == 0, result.stdout
    assert "asynchronous pin R is fed from ref_in, and the synchroniser has one stage" in result.stdout
    assert not (tmp_path / "build/rtl/logic_synth.log").exists()


def test_top_elaborates_with_the_analog_black_box():
    result = make("top-check")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "achillea_analog a black box" in result.stdout
