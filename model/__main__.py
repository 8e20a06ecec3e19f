import argparse
import math
import sys
from pathlib import Path

from .mash import MODULUS
from .parameters import load
from .noise import OFFSETS
from .report import CLOSE_BAND, SOURCES, offset_name, summary
from .spur import PROMINENCE_DB

MOST_SPURS = 50
CORNERS = ("tt", "slow", "fast")
PACKAGE = Path(__file__).resolve().parent


def reference(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"the reference must be a positive number of Hz, not {text}")
    return value


def spur_count(text):
    value = int(text)
    if not 1 <= value <= MOST_SPURS:
        raise argparse.ArgumentTypeError(f"the spurs to list must be 1 to {MOST_SPURS}, not {text}")
    return value


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m model",
        description="Bandwidth, phase margin, jitter and the largest fractional spurs of the loop "
                    "at one divider word, from one corner's block parameters.")
    parser.add_argument("--fref", type=reference, default=150e6, help="reference frequency (Hz)")
    parser.add_argument("--integer", type=int, required=True, help="integer part of the division")
    parser.add_argument("--fraction", type=int, required=True, help="fractional word X")
    parser.add_argument("--modulus", type=int, default=MODULUS, help="modulator modulus (2^15)")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--parameters", help="a corner's parameter file")
    source.add_argument("--corner", choices=CORNERS, help="the committed parameters of that corner")
    parser.add_argument("--spurs", type=spur_count, default=5, help=f"spurs to list (1 to {MOST_SPURS})")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    if options.modulus != MODULUS:
        raise ValueError(f"the modulator's modulus is fixed at {MODULUS}")
    parameters = load(options.parameters or PACKAGE / f"corner_{options.corner}.json")
    result = summary(parameters, options.fref, options.integer, options.fraction, options.spurs)
    ratio = options.integer + options.fraction / MODULUS
    print(f"corner {parameters['corner']}, N = {options.integer} + {options.fraction}/{MODULUS} "
          f"= {ratio:.6f}, output {ratio * options.fref / 1e9:.5f} GHz")
    print(f"bandwidth_mhz = {result['bandwidth_hz'] / 1e6:.3f}")
    print(f"phase_margin_deg = {result['margin_deg']:.1f}")
    print(f"jitter_ps = {result['jitter_s'] * 1e12:.3f} (estimate from .noise and simulated sensitivities, "
          "reference taken as noiseless)")
    for name in SOURCES:
        print(f"  {name}_pct = {100 * result['shares'][name]:.1f}")
    print(f"jitter_1m_75m_ps = {result['close_jitter_s'] * 1e12:.3f} (the same estimate from "
          f"{CLOSE_BAND[0] / 1e6:g} to {CLOSE_BAND[1] / 1e6:g} MHz)")
    for offset, level in zip(OFFSETS, result["phase_noise_dbc_hz"]):
        print(f"phase_noise_{offset_name(offset)}_dbc_hz = {level:.1f} (estimate)")
    print(f"offset_margin_ps = {result['margin_s'] * 1e12:.0f}")
    if not options.fraction:
        print("integer mode: no fractional spurs")
        return
    for label, found in (("spur", result["spurs"]), ("spur_without_offset", result["spurs_without_offset"])):
        for frequency, level in found:
            print(f"{label} {frequency / 1e6:.4f} MHz {level:.1f} dBc")
    spur = result["located_without_offset"]
    if spur is None:
        print(f"spur_location: no line of the folded error without the offset stands {PROMINENCE_DB:g} dB "
              "above its neighbours")
    else:
        print(f"spur_location {spur.frequency_hz / 1e6:.4f} MHz, {spur.error_pct:.2f}% off X f_ref / 2^15, "
              f"the most prominent line, {spur.prominence_db:.1f} dB above its neighbours, {spur.level_dbc:.1f} dBc")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
