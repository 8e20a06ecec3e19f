import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"

# The flow's extraction rules are nominal, so the slow corner takes 10% more
# resistance and capacitance and the fast corner 10% less.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.1),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.9),
}
CORNER_FIGURES = ["setup_slack_ns", "hold_slack_ns", "max_slew", "max_capacitance", "max_fanout", "antenna_nets",
                  "word_settled_ns", "word_first_change_ns"]


def fail(message):
    print(f"flow bench: {message}", file=sys.stderr)
    sys.exit(1)


def run_corner(args, corner):
    library, scale = CORNERS[corner]
    out = Path(args.out)
    environment = dict(os.environ)
    environment.update(
        CORNER_LIB=str(PLATFORM / "lib" / library),
        ODB=str(Path(args.results) / "6_final.odb"),
        RCX_RULES=str(PLATFORM / "rcx_patterns.rules"),
        RC_SCALE=str(scale),
        SPEF=str(out / f"{corner}.spef"),
        LOGIC_SDC=args.sdc,
        REPORT=str(out / f"{corner}.rpt"),
    )
    log = out / f"{corner}.log"
    try:
        result = subprocess.run(
            [args.openroad, "-exit", "-no_init", "-threads", "1", str(Path(__file__).with_name("corner.tcl"))],
            env=environment, capture_output=True, text=True, timeout=600,
        )
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{corner} corner did not run: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{corner} corner exited with {result.returncode}, see {log}")
    if re.search(r"^\[ERROR", result.stdout + result.stderr, re.MULTILINE):
        fail(f"{corner} corner reported an error, see {log}")

    figures = {}
    for line in result.stdout.splitlines():
        if not line.startswith("figure "):
            continue
        parts = line.split()
        if len(parts) != 3:
            fail(f"{corner} corner: unreadable line '{line}'")
        try:
            value = float(parts[2])
        except ValueError:
            fail(f"{corner} corner: unreadable line '{line}'")
        if not math.isfinite(value) or abs(value) > 1e3:
            fail(f"{corner} corner: {parts[1]} is {parts[2]}, so no path was timed")
        figures[parts[1]] = value
    missing = [name for name in CORNER_FIGURES if name not in figures]
    if missing:
        fail(f"{corner} corner gave no {', '.join(missing)}, see {log}")
    return figures


def routing_violations(reports):
    report = Path(reports) / "5_route_drc.rpt"
    if not report.is_file():
        fail(f"no detailed routing report {report}")
    lines = report.read_text().splitlines()
    count = sum(1 for line in lines if line.startswith("violation type"))
    if count == 0 and any(line.strip() for line in lines):
        fail(f"{report} has text but no violation lines")
    return count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--openroad", default="openroad")
    parser.add_argument("--results", required=True)
    parser.add_argument("--reports", required=True)
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)

    drc = routing_violations(args.reports)
    corners = {corner: run_corner(args, corner) for corner in CORNERS}
    for corner, figures in corners.items():
        print(f"{corner}: setup {figures['setup_slack_ns']:.3f} ns, hold {figures['hold_slack_ns']:.3f} ns, "
              f"max slew {figures['max_slew']:.0f}, max capacitance {figures['max_capacitance']:.0f}, "
              f"max fanout {figures['max_fanout']:.0f}, antenna nets {figures['antenna_nets']:.0f}, "
              f"p[3:0] changes {figures['word_first_change_ns']:.3f} to {figures['word_settled_ns']:.3f} ns "
              f"after the falling edge")
    print(f"routing drc: {drc}")

    # antennas are the same at both corners, so they are counted once
    electrical = sum(figures[name] for figures in corners.values()
                     for name in ("max_slew", "max_capacitance", "max_fanout"))
    antennas = max(figures["antenna_nets"] for figures in corners.values())
    print(f"violations = {drc + int(electrical) + int(antennas)}")
    print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in corners.values()):.4f}")


if __name__ == "__main__":
    main()
