"""Supply ripple on the whole loop on transistors, from a copy of the loop bench's check deck."""
import argparse
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import crossings  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

F_REF = 150e6
F_VCO = (27 + 700 / 2**15) * F_REF
# the check run starts its divider edge this much later than the bleed's offset (benches/loop.py)
CHECK_LATE = 0.2 / F_REF + 0.5e-9
SAVE = "v(ref) v(fdiv) v(clkp) v(clkn) v(vctrl) v(in) v(vdd)"
# neighbours of the ripple for the modulator's floor, in bins of 1 / window
FLOOR_BINS = (-2, -1, 1, 2)


def arguments():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", type=Path, help="a loop bench's check_lag folder; without it the deck is "
                        "made here from the loop bench's fit and probe, under signoff sim")
    parser.add_argument("--out", type=Path, help="run folder (default: ripple in $SIGNOFF_DIR)")
    parser.add_argument("--offset", type=float, default=os.environ.get("SUPPLY_OFFSET_NS"),
                        help="static offset of the settling run at the corner (ns, or SUPPLY_OFFSET_NS)")
    parser.add_argument("--ripple", type=float, default=10e-3, help="sine amplitude on vdd (V)")
    parser.add_argument("--frequency", type=float, default=10e6, help="sine frequency (Hz)")
    parser.add_argument("--start", type=float, default=50e-9, help="sine start (s)")
    parser.add_argument("--stop", type=float, default=550e-9, help="end of the run (s)")
    parser.add_argument("--settle", type=float, default=100e-9, help="time after the start left out (s)")
    parser.add_argument("--analyse", action="store_true", help="read an earlier run again")
    return parser.parse_args()


def substitute(text, pattern, replacement):
    edited, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise SystemExit(f"{count} lines of the check deck match {pattern!r}, where one was expected")
    return edited


def load_loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def check_deck(options):
    # the transistor check's deck at this corner, as benches/loop.py would place it
    loop_bench = load_loop_bench()
    loop_bench.WORKERS = 1
    runner = loop_bench.Runner(loop_bench.environment())
    fit = loop_bench.fit_oscillator(runner)
    print(f"fit_band = {fit['band']}")
    print(f"fit_vlock_v = {fit['vlock']:.4f}")
    state = loop_bench.probe(runner, fit)
    start = state["first"] - loop_bench.T_OFF - loop_bench.CHECK_LAG - loop_bench.REF_CHAIN
    stop = start + (loop_bench.CHECK_CYCLES + 0.5) * loop_bench.T_REF
    values = loop_bench.transistor_values(fit, start, stop, SAVE, "check_lag.txt", state)
    return runner.place("check_lag", "loop_lock.sp", values)


def deck(options):
    text = (options.check / "deck.sp").read_text()
    found = re.search(r"^\.param tref=\S+ tref0=(\S+) ", text, re.M)
    if not found:
        raise SystemExit("the check deck has no tref0")
    start = float(found.group(1)) + CHECK_LATE - options.offset * 1e-9
    text = substitute(text, r"(^\.param tref=\S+ tref0=)\S+ ", rf"\g<1>{start:.6g} ")
    text = substitute(text, r"^vdd vdd 0 \{vdd\}$",
                      f"vdd vdd 0 dc {{vdd}} sin({{vdd}} {options.ripple:.6g} {options.frequency:.6g} "
                      f"{options.start:.6g})")
    text = substitute(text, r"^save .*$", f"save {SAVE}")
    text = substitute(text, r"^tran 5p \S+ 0 (\S+)$", rf"tran 5p {options.stop:.6g} 0 \g<1>")
    return substitute(text, r"^wrdata \S+ .*$", f"wrdata ripple.txt {SAVE}")


def simulate(options):
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / "deck.sp").write_text(deck(options))
    (options.out / ".spiceinit").write_text((options.check / ".spiceinit").read_text())
    for model in options.check.glob("*.vvp"):
        link = options.out / model.name
        if not link.exists():
            link.symlink_to(model.resolve())
    with open(options.out / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=options.out, stdout=log, stderr=subprocess.STDOUT)
    text = (options.out / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^error|timestep too small|aborted", text, re.M | re.I):
        raise SystemExit(f"ngspice failed, see {options.out / 'run.log'}")


def tone(times, values, frequency):
    # least squares against a line and the tone's sine and cosine; peak amplitude
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones(times.size), times - times[0], np.sin(phase), np.cos(phase)])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return abs(complex(solution[2], solution[3]))


def analyse(options):
    data = read_wrdata(options.out / "ripple.txt")
    time = data["time"]
    edges = crossings(time, data["v(clkp)"] - data["v(clkn)"], 0.0)
    first = options.start + options.settle
    periods = np.floor((options.stop - first) * options.frequency)
    last = first + periods / options.frequency
    inside = (edges >= first) & (edges <= last)
    if periods < 1 or np.count_nonzero(inside) < 1000:
        raise SystemExit("too few oscillator edges inside whole ripple periods")

    # timing error of each edge against a uniform grid at the edges' own mean rate
    count = np.arange(edges.size)[inside]
    line = np.polyfit(count, edges[inside], 1)
    error = edges[inside] - np.polyval(line, count)
    scale = 1e-3 / options.ripple

    def spur(frequency):
        phase = 2 * np.pi * F_VCO * tone(edges[inside], error, frequency)
        return 20 * np.log10(phase * scale / 2)

    print(f"ripple window from {first * 1e9:.1f} to {last * 1e9:.1f} ns, {periods:.0f} periods")
    print(f"mean_frequency_ghz = {1 / line[0] / 1e9:.6f}")
    print(f"spur_1mv_dbc = {spur(options.frequency):.1f}")
    offsets = [number / (last - first) for number in FLOOR_BINS]
    floor = [spur(options.frequency + offset) for offset in offsets]
    print(f"floor_1mv_dbc = {max(floor):.1f}")
    print(f"floor at {', '.join(f'{offset / 1e6:+.2f}' for offset in offsets)} MHz from the ripple: "
          f"{', '.join(f'{value:.1f}' for value in floor)} dBc")
    span = (time >= first) & (time <= last)
    varactor = data["v(vdd)"][span] - data["v(vctrl)"][span]
    print(f"varactor_ripple_mv = {1e3 * tone(time[span], varactor, options.frequency):.3f}")


def main():
    options = arguments()
    if options.offset is None:
        raise SystemExit("the static offset is needed (--offset or SUPPLY_OFFSET_NS)")
    options.offset = float(options.offset)
    if options.out is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise SystemExit("--out is needed outside signoff sim")
        options.out = Path(os.environ["SIGNOFF_DIR"]) / "ripple"
    if options.check is None and not options.analyse:
        options.check = check_deck(options)
    if not options.analyse:
        simulate(options)
    analyse(options)


if __name__ == "__main__":
    main()
