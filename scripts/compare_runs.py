import argparse
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.parameters import load  # noqa: E402
from model.step import step_response  # noqa: E402


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = loop_bench()


def arguments():
    parser = argparse.ArgumentParser(
        description="Compare the whole transistor run, the settling run and the model's step response "
        "over their common span, as loop.step_error_pct measures them.")
    parser.add_argument("whole", help="folder of the whole run (deck.sp and whole.txt)")
    parser.add_argument("settle", help="the settling run's record (settle.txt)")
    parser.add_argument("parameters", help="the model's parameters at the same corner (parameters.json)")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--table", type=float, nargs="*", default=[],
                        help="times (us) at which to list both lags")
    return parser.parse_args()


def whole_start(folder):
    found = re.search(r"\btref0=(\S+)", (folder / "deck.sp").read_text())
    if not found:
        raise ValueError(f"{folder / 'deck.sp'}: no tref0")
    return float(found.group(1))


def percent(difference, scale):
    return 100 * float(np.sqrt(np.mean(difference**2))) / abs(scale)


def main():
    options = arguments()
    folder = Path(options.whole)
    whole = bench.judge(folder / "whole.txt", options.vdd, "whole transistor run", whole_start(folder))
    settle = bench.judge(Path(options.settle), options.vdd, "settling run", bench.REF_START)
    if not settle.settled:
        raise ValueError("the settling run did not settle, so it has no lock lag to measure from")

    # both records from their first reference edge, against the settling run's lock lag
    count = min(whole.corrected.size, settle.corrected.size)
    whole_error = whole.corrected[:count] - settle.offset
    settle_error = settle.corrected[:count] - settle.offset
    if np.any(np.isnan(whole_error)) or np.any(np.isnan(settle_error)):
        raise ValueError("a record has a slipped cycle inside the common span")
    since = settle.ref_edges[:count] - settle.ref_edges[0]
    model = step_response(load(options.parameters), settle_error[0], settle.ref_edges[:count])
    scale = settle_error[0]

    print(f"common_span_us = {since[-1] * 1e6:.3f}")
    print(f"cycles = {count}")
    print(f"initial_error_whole_ns = {whole_error[0] * 1e9:.4f}")
    print(f"initial_error_settle_ns = {settle_error[0] * 1e9:.4f}")
    print(f"settle_vs_model_pct = {percent(settle_error - model, scale):.2f}")
    print(f"whole_vs_model_pct = {percent(whole_error - model, scale):.2f}")
    print(f"whole_vs_settle_pct = {percent(whole_error - settle_error, scale):.2f}")
    print(f"whole_vs_settle_rms_ps = {np.sqrt(np.mean((whole_error - settle_error) ** 2)) * 1e12:.1f}")
    print(f"whole_slips = {whole.slips}")
    for at in options.table:
        index = min(int(np.searchsorted(since, at * 1e-6)), count - 1)
        print(f"lag_at_{since[index] * 1e6:.2f}_us_ns = whole {whole.corrected[index] * 1e9:.4f}, "
              f"settle {settle.corrected[index] * 1e9:.4f}, "
              f"model {(model[index] + settle.offset) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, bench.BenchError) as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        sys.exit(1)
