import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
TEMPLATE = ROOT / "benches" / "band_hold.sp"

# supply (V) and temperature (C) of the two extremes
CONDITIONS = {
    "hot_high": (1.26, 125),
    "cold_low": (1.14, -40),
}
TARGETS_GHZ = (3.95, 4.05, 4.15)
BANDS = 16

# first guess of the oscillator gain, used only to place the first control steps
KVCO_GUESS_GHZ_V = 0.12
CONTROL_LOW = 0.05
CONTROL_HIGH = 1.15
RUN_TIMEOUT_S = 300


class BenchError(Exception):
    pass


def say(text):
    print(text, flush=True)


def environment():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run through signoff sim")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names {os.environ[name]}, which does not exist")
    return {name: os.environ[name] for name in needed}


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lines = [line.replace("$PDK_ROOT/$PDK", str(kit))
             for line in (kit / "libs.tech/ngspice/.spiceinit").read_text().splitlines()
             if line.strip().startswith("osdi")]
    if not lines:
        raise BenchError("the kit's .spiceinit has no osdi lines")
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def inline_includes(text):
    def replace(match):
        path = ROOT / match.group(1)
        if not path.is_file():
            raise BenchError(f"{match.group(1)} is missing")
        return path.read_text()
    return re.sub(r"^\.include\s+(spice/\S+)\s*$", replace, text, flags=re.MULTILINE)


class Runner:
    def __init__(self, settings):
        self.folder = Path(settings["SIGNOFF_DIR"])
        self.init = spiceinit()
        header = Path(settings["SIGNOFF_HEADER"]).read_text()
        cells = Path(settings["SIGNOFF_NETLIST"]).read_text()
        title, body = inline_includes(TEMPLATE.read_text()).split("\n", 1)
        self.template = "\n".join([title, header, cells, body])
        self.count = 0

    def run(self, values, wanted):
        text = self.template
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@\w+@", text)
        if left:
            raise BenchError(f"no value for {', '.join(sorted(set(left)))}")

        self.count += 1
        folder = self.folder / f"run{self.count:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.init)
        (folder / "deck.sp").write_text(text)
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                  text=True, timeout=RUN_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{folder.name}: ngspice ran past {RUN_TIMEOUT_S} s") from None
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        errors = [line for line in log.splitlines()
                  if line.lower().startswith("error") or "simulation(s) aborted" in line]
        if done.returncode != 0 or errors:
            detail = errors[0] if errors else f"exit status {done.returncode}"
            raise BenchError(f"{folder.name}: ngspice failed ({detail}); see {folder / 'run.log'}")

        figures = {}
        for line in log.splitlines():
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
        for name in wanted:
            if name not in figures:
                raise BenchError(f"{folder.name}: no {name} in the log")
        return figures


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
    if points[0][1] == target:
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
    runner = Runner(environment())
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
