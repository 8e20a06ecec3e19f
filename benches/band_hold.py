import os
import sys
from pathlib import Path

from deck_runner import EXTREMES as CONDITIONS
from deck_runner import ROOT, BenchError, Runner, environment, say

TEMPLATE = ROOT / "benches" / "band_hold.sp"

TARGETS_GHZ = (3.95, 4.05, 4.15)
# 0.1 MHz is under 1 mV of control at the tuning gain
LANDED_GHZ = 1e-4
BANDS = 16

# first guess of the oscillator gain, used only to place the first control steps
KVCO_GUESS_GHZ_V = 0.12
CONTROL_LOW = 0.05
CONTROL_HIGH = 1.15


class Oscillator:
    def __init__(self, runner):
        self.runner = runner
        self.measured = {}
        self.vmid = {}

    def frequency(self, condition, band, control):
        key = (condition, band, round(control, 4))
        if key not in self.measured:
            supply, temperature = CONDITIONS[condition]
            values = {"vsup": supply, "temp": temperature, "vc": f"{control:.4f}", "dc_only": 0}
            for bit in range(4):
                values[f"b{bit}"] = (band >> bit) & 1
            figures = self.runner.run(values, ("vmid_v", "freq_ghz"))
            if abs(figures["vmid_v"] - self.find_vmid(condition)) > 1e-3:
                raise BenchError(f"vmid at {condition} moved between runs")
            self.measured[key] = figures["freq_ghz"]
            say(f"  {condition} band {band:2d} at {control:.4f} V: {figures['freq_ghz']:.4f} GHz")
        return self.measured[key]

    def find_vmid(self, condition):
        if condition not in self.vmid:
            supply, temperature = CONDITIONS[condition]
            values = {"vsup": supply, "temp": temperature, "vc": 0.6, "dc_only": 1,
                      "b0": 0, "b1": 0, "b2": 0, "b3": 1}
            self.vmid[condition] = self.runner.run(values, ("vmid_v",))["vmid_v"]
            say(f"  vmid at {condition}: {self.vmid[condition]:.4f} V")
        return self.vmid[condition]


def search(oscillator, condition, target):
    control = oscillator.find_vmid(condition)
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code + bit
        if oscillator.frequency(condition, trial, control) < target:
            code = trial

    # the nearer of the result and its neighbour
    candidates = [code, code + 1] if code < BANDS - 1 else [code]
    return min(candidates, key=lambda band: abs(oscillator.frequency(condition, band, control) - target))


def clamp(control):
    return min(max(control, CONTROL_LOW), CONTROL_HIGH)


def interpolate(points, target):
    # a run that lands on the target is repeated by the step after it, so each control counts once
    points = sorted(dict(points).items(), key=lambda point: abs(point[1] - target))
    # The frequency is read to 10 kHz, so two runs that both land within that of the
    # target can read alike, and their slope is no tuning curve.
    if abs(points[0][1] - target) <= LANDED_GHZ:
        return points[0][0]
    if len(points) < 2:
        raise BenchError(f"one control voltage near {target} GHz: {points}")
    (v1, f1), (v2, f2) = points[0], points[1]
    if v1 == v2 or (f2 - f1) / (v2 - v1) <= 0:
        raise BenchError(f"no rising tuning curve near {target} GHz: {points}")
    return v1 + (target - f1) * (v2 - v1) / (f2 - f1)


def hold(oscillator, calibrated, held, band, target):
    start = oscillator.find_vmid(calibrated)
    error = oscillator.frequency(calibrated, band, start) - target

    points = []
    control = clamp(start - error / KVCO_GUESS_GHZ_V)
    points.append((control, oscillator.frequency(held, band, control)))
    control = clamp(control + (target - points[0][1]) / KVCO_GUESS_GHZ_V)
    points.append((control, oscillator.frequency(held, band, control)))
    control = clamp(interpolate(points, target))
    points.append((control, oscillator.frequency(held, band, control)))
    needed = interpolate(points, target)
    if not CONTROL_LOW <= needed <= CONTROL_HIGH:
        raise BenchError(f"band {band} at {held} needs {needed:.2f} V for {target} GHz, "
                         f"outside the {CONTROL_LOW} to {CONTROL_HIGH} V searched")
    return error, needed


def main():
    runner = Runner(environment(), TEMPLATE)
    oscillator = Oscillator(runner)
    results = []
    for calibrated, held in (("hot_high", "cold_low"), ("cold_low", "hot_high")):
        for target in TARGETS_GHZ:
            say(f"calibrate at {calibrated}, hold at {held}, target {target} GHz")
            band = search(oscillator, calibrated, target)
            error, needed = hold(oscillator, calibrated, held, band, target)
            results.append((calibrated, target, band, error, needed))
            say(f"  band {band}, {1e3 * error:+.1f} MHz from target at vmid, {needed:.4f} V at {held}")

    table = ROOT / Path(os.environ["SIGNOFF_DIR"]) / "band_hold.txt"
    with table.open("w") as out:
        out.write("calibrated target_ghz band vmid_v error_mhz held_v\n")
        for calibrated, target, band, error, needed in results:
            out.write(f"{calibrated} {target} {band} {oscillator.vmid[calibrated]:.4f} "
                      f"{1e3 * error:.1f} {needed:.4f}\n")

    say(f"ngspice runs: {runner.count}")
    for condition in CONDITIONS:
        say(f"vmid at {condition}: {oscillator.vmid[condition]:.4f} V")
    needed = [result[4] for result in results]
    say(f"vctrl_min_v = {min(needed):.4f}")
    say(f"vctrl_max_v = {max(needed):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        say(f"band_hold: {error}")
        sys.exit(1)
