import sys

from deck_runner import EXTREMES, ROOT, BenchError, Runner, environment, say, substitute

TEMPLATE = ROOT / "benches" / "dcc.sp"
FIGURES = ("duty_pct", "outb_duty_pct", "interval_pct", "trim_code", "saturated", "decision_runs")


def hold_deck(text):
    """The corrector bench with the condition's supply and temperature and the trim's start."""
    text = substitute(text, r"^\.temp\s+\S+\s*$", ".temp @temp@")
    text = substitute(text, r"^\.param vdd\s*=\s*\S+\s*$", ".param vdd=@vsup@")
    text = substitute(text, r"^let code = 32$", "let code = @start_code@")
    return substitute(text, r"^let phase = 0$", "let phase = @start_phase@")


def trim(runner, condition, start_code=None):
    """A search from code 32, or tracking from a held code as the logic does in lock."""
    supply, temperature = EXTREMES[condition]
    values = {"vsup": supply, "temp": temperature,
              "start_code": 32 if start_code is None else start_code,
              "start_phase": 0 if start_code is None else 1}
    figures = runner.run(values, FIGURES)
    say(f"  {condition}, {'search' if start_code is None else f'tracking from {start_code}'}: "
        f"code {figures['trim_code']:.0f}, duty {figures['duty_pct']:.2f}%, "
        f"interval {figures['interval_pct']:.2f}%, saturated {figures['saturated']:.0f}, "
        f"{figures['decision_runs']:.0f} decision runs")
    return figures


def main():
    runner = Runner(environment(), TEMPLATE, hold_deck)
    held = []
    for trimmed, tracked in (("cold_low", "hot_high"), ("hot_high", "cold_low")):
        say(f"trimmed at {trimmed}, held and tracked at {tracked}")
        start = trim(runner, trimmed)
        if start["saturated"]:
            raise BenchError(f"the trim saturates at {trimmed}, so there is no code to hold")
        after = trim(runner, tracked, int(round(start["trim_code"])))
        held.append((trimmed, tracked, start, after))

    say(f"ngspice runs: {runner.count}")
    for trimmed, tracked, start, after in held:
        say(f"{trimmed} to {tracked}: code {start['trim_code']:.0f} to {after['trim_code']:.0f}, "
            f"saturated {after['saturated']:.0f}")
    duties = [after["duty_pct"] for *_, after in held]
    intervals = [after["interval_pct"] for *_, after in held]
    say(f"saturated = {max(after['saturated'] for *_, after in held):.0f}")
    say(f"duty_min_pct = {min(duties):.4f}")
    say(f"duty_max_pct = {max(duties):.4f}")
    say(f"interval_min_pct = {min(intervals):.4f}")
    say(f"interval_max_pct = {max(intervals):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        say(f"trim_hold: {error}")
        sys.exit(1)
