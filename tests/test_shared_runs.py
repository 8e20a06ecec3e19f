import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def bench(monkeypatch):
    monkeypatch.chdir(ROOT)
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    calls = []

    def simulate(folder, name, timeout):
        calls.append(folder)
        if "fails" in (folder / "deck.sp").read_text():
            raise module.loop_bench.BenchError(f"{name}: ngspice failed (Error: Transient op failed)")
        (folder / "run.log").write_text(f"log of {name}\n")
        return f"log of {name}\n"

    monkeypatch.setattr(module.loop_bench, "simulate", simulate)
    module.calls = calls
    return module


def place(root, bench_name, deck):
    folder = root / "spec" / bench_name / "tt" / "vco_b8_0p60_5p"
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    return folder


def test_second_bench_reads_first(bench, tmp_path):
    first = place(tmp_path, "loop", "* The cells of bench loop\nr1 a 0 1k\n")
    second = place(tmp_path, "model", "* The cells of bench model\nr1 a 0 1k\n")
    assert bench.run_once(first, "vco", (first / "deck.sp").read_text(), 10) == (first, "log of vco\n")
    assert bench.run_once(second, "vco", (second / "deck.sp").read_text(), 10) == (first, "log of vco\n")
    assert bench.calls == [first]
    assert (second / "shared.txt").read_text() == f"made in {first}\n"


def test_other_deck_runs_again(bench, tmp_path):
    first = place(tmp_path, "loop", "r1 a 0 1k\n")
    second = place(tmp_path, "model", "r1 a 0 2k\n")
    bench.run_once(first, "vco", "r1 a 0 1k\n", 10)
    assert bench.run_once(second, "vco", "r1 a 0 2k\n", 10) == (second, "log of vco\n")
    assert bench.calls == [first, second]


def test_failure_reaches_second_bench(bench, tmp_path):
    first = place(tmp_path, "loop", "fails\n")
    second = place(tmp_path, "model", "fails\n")
    with pytest.raises(bench.loop_bench.BenchError, match="op failed"):
        bench.run_once(first, "divider", "fails\n", 10)
    with pytest.raises(bench.loop_bench.BenchError, match="op failed"):
        bench.run_once(second, "divider", "fails\n", 10)
    assert bench.calls == [first]


def test_folder_outside_spec_runs_alone(bench, tmp_path):
    folder = tmp_path / "loop_full" / "tt" / "vco"
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text("r1 a 0 1k\n")
    assert bench.run_once(folder, "vco", "r1 a 0 1k\n", 10) == (folder, "log of vco\n")
    assert not (tmp_path / "loop_full" / "shared_runs").exists()


def test_emptied_source_runs_again(bench, tmp_path):
    first = place(tmp_path, "loop", "r1 a 0 1k\n")
    second = place(tmp_path, "model", "r1 a 0 1k\n")
    bench.run_once(first, "vco", "r1 a 0 1k\n", 10)
    (first / "run.log").unlink()
    assert bench.run_once(second, "vco", "r1 a 0 1k\n", 10) == (second, "log of vco\n")
    assert bench.calls == [first, second]
