import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "model/corner_tt.json"


def command(*arguments):
    # a hang fails here rather than stalling the suite
    return subprocess.run([sys.executable, "-m", "model", "--parameters", str(TT), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def refused(result, *phrases):
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    for phrase in phrases:
        assert phrase in result.stderr, result.stderr


# the number of spurs

@pytest.mark.parametrize("count", ["0", "-1", "51"])
def test_spur_count_outside_its_range_is_refused(count):
    result = command("--integer", "27", "--fraction", "700", "--spurs", count)
    refused(result, "--spurs", "1 to 50", count)


# the reference

@pytest.mark.parametrize("value", ["inf", "nan", "-inf", "0", "-150e6"])
def test_reference_that_is_no_frequency_is_refused(value):
    # the equals sign keeps argparse from reading -inf as an option
    result = command(f"--fref={value}", "--integer", "27", "--fraction", "700")
    refused(result, "--fref", "positive number of Hz", value)


# words the divider cannot make

@pytest.mark.parametrize("integer", [15, 20, 25, 28, 29, 31])
def test_integer_outside_the_divider_names_the_range(integer):
    result = command("--integer", str(integer), "--fraction", "700")
    refused(result, f"integer part {integer}", "divider's 23 to 31", "must be 26 to 27")


def test_integer_mode_is_held_to_the_same_integers():
    refused(command("--integer", "28", "--fraction", "0"), "integer part 28 swings the division over 25 to 32")
    refused(command("--fref", "100e6", "--integer", "31", "--fraction", "0"), "integer part 31")


def test_fraction_outside_the_modulus_is_refused():
    refused(command("--integer", "27", "--fraction", "32768"), "outside 0 to 32767")


# outputs the oscillator cannot reach

@pytest.mark.parametrize("fref, integer", [("100e6", "27"), ("170e6", "26"), ("140e6", "26")])
def test_output_outside_the_reach_names_the_range(fref, integer):
    result = command("--fref", fref, "--integer", integer, "--fraction", "700")
    refused(result, "outside the oscillator's reach at tt", "3.7854 to 4.3107 GHz")


def test_edges_of_the_reach_are_answered():
    for fref in ("141e6", "158e6"):
        result = command("--fref", fref, "--integer", "27", "--fraction", "700", "--spurs", "1")
        assert result.returncode == 0, result.stderr


# integer mode

def test_integer_mode_prints_no_spurs():
    result = command("--integer", "27", "--fraction", "0")
    assert result.returncode == 0, result.stderr
    assert "bandwidth_mhz" in result.stdout
    assert "integer mode: no fractional spurs" in result.stdout
    assert "spur" not in result.stdout.replace("no fractional spurs", "")
    assert "dBc" not in result.stdout


def test_fractional_word_lists_the_spurs_asked_for():
    result = command("--integer", "27", "--fraction", "700", "--spurs", "3")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert sum(line.startswith("spur ") for line in lines) == 3
    assert sum(line.startswith("spur_without_offset ") for line in lines) == 3
    assert any(line.startswith("spur_location ") and "0.00% off" in line for line in lines)
