import os
import re
import subprocess
from pathlib import Path

ROOT = Path.cwd()
RUN_TIMEOUT_S = 300

# supply (V) and temperature (C) of the two extremes
EXTREMES = {
    "hot_high": (1.26, 125),
    "cold_low": (1.14, -40),
}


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


def substitute(text, pattern, replacement):
    """Replace the one line that matches pattern, or fail."""
    edited, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{count} lines match {pattern!r}, where one was expected")
    return edited


class Runner:
    """Runs a deck template with the header and cells that signoff wrote, one folder a run."""

    def __init__(self, settings, template, edit=None):
        self.folder = Path(settings["SIGNOFF_DIR"])
        self.init = spiceinit()
        header = Path(settings["SIGNOFF_HEADER"]).read_text()
        cells = Path(settings["SIGNOFF_NETLIST"]).read_text()
        title, body = inline_includes(Path(template).read_text()).split("\n", 1)
        self.template = "\n".join([title, header, cells, body])
        if edit:
            self.template = edit(self.template)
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
