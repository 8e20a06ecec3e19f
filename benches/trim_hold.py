import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
DECK = ROOT / "benches" / "dcc.sp"

# supply (V) and temperature (C) of the two extremes
CONDITIONS = {
    "hot_high": (1.26, 125),
    "cold_low": (1.14, -40),
}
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


def replace_once(text, pattern, new, what):
    result, count = re.subn(pattern, new, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{what}: found {count} times, expected once")
    return result


class Runner:
    def __init__(self, settings):
        self.folder = Path(settings["SIGNOFF_DIR"])
        self.init = spiceinit()
        self.header = Path(settings["SIGNOFF_HEADER"]).read_text()
        self.cells = Path(settings["SIGNOFF_NETLIST"]).read_text()
        self.title, self.body = DECK.read_text().split("\n", 1)
        self.count = 0

    def run(self, condition, start_code):
        supply, temperature = CONDITIONS[condition]
        header = replace_once(self.header, r"^\.temp\s+\S+\s*$", f".temp {temperature}", "the header's .temp")
        header = replace_once(header, r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={supply}",
                              "the header's vdd")
        body = self.body
        if start_code is not None:
            # tracking from a held code: single steps on the pair rule, no binary search
            body = replace_once(body, r"^let code = 32$", f"let code = {start_code}", "the first code")
            body = replace_once(body, r"^let phase = 0$", "let phase = 1", "the search phase")

        self.count += 1
        folder = self.folder / f"run{self.count:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.init)
        (folder / "deck.sp").write_text("\n".join([self.title, header, self.cells, body]))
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
        for name in ("duty_pct", "interval_pct", "trim_code", "saturated"):
            if name not in figures:
                raise BenchError(f"{folder.name}: no {name} in the log")
        return figures


def main():
    runner = Runner(environment())
    results = []
    for trimmed, held in (("hot_high", "cold_low"), ("cold_low", "hot_high")):
        say(f"trim at {trimmed}, hold at {held}")
        first = runner.run(trimmed, None)
        code = int(first["trim_code"])
        say(f"  {trimmed}: code {code}, duty {first['duty_pct']:.3f}%, interval {first['interval_pct']:.3f}%")
        second = runner.run(held, code)
        say(f"  {held} from code {code}: code {int(second['trim_code'])}, duty {second['duty_pct']:.3f}%, "
            f"interval {second['interval_pct']:.3f}%, saturated {int(second['saturated'])}")
        results.append(second)

    print(f"duty_min_pct = {min(result['duty_pct'] for result in results):.4f}")
    print(f"duty_max_pct = {max(result['duty_pct'] for result in results):.4f}")
    print(f"interval_min_pct = {min(result['interval_pct'] for result in results):.4f}")
    print(f"interval_max_pct = {max(result['interval_pct'] for result in results):.4f}")
    print(f"saturated = {max(int(result['saturated']) for result in results)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim_hold: {error}", file=sys.stderr)
        sys.exit(1)
