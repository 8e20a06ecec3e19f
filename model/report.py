import math

import numpy as np

from .loop import Loop
from .mash import MODULUS, phase_error
from .noise import OFFSETS, jitter, modulator_lines, phase_noise
from .parameters import check_parameters
from .pump import ChargeCurve
from .spur import PERIODS, PROMINENCE_DB, folded_error, folded_spur, line_levels, located_spur, spurs

F_REF = 150e6
MEASURED_REF = 150e6
INTEGER = 27
WORDS = (150, 700)
JITTER_WORD = 700
# every quarter, eighth and sixteenth inside the range, and the half-integer 27.5 (spur grid notes)
SPUR_WORDS = ((26, 12288), (26, 14336), (26, 18432), (26, 20480), (26, 22528), (26, 24576), (26, 26624),
              (26, 28672), (26, 30720), (27, 2048), (27, 4096), (27, 6144), (27, 8192), (27, 10240),
              (27, 12288), (27, 14336), (27, 16384), (27, 18432), (27, 20480))
CLOSE_BAND = (1e6, 75e6)
# the divider's range and the modulator's swing about the integer part (MASH 1-1-1)
DIVISION = (23, 31)
SWING = (-3, 4)
SOURCES = ("bleed", "pump_up", "pump_reset", "pump_idle", "filter", "modulator", "oscillator",
           "divider", "buffers")


def charge_curves(parameters, f_ref):
    """Charge curves with and without the bleed, the bleed's charge scaled to the reference period.

    The pump runs measure both curves at 150 MHz. The bleed takes I_off T_ref from
    each cycle, so at another reference the curve moves by I_off (T_ref - 1/150 MHz).
    """
    with_bleed = parameters["charge_bleed"]
    without = ChargeCurve(**parameters["charge_no_bleed"])
    lag = np.asarray(with_bleed["lag_s"], dtype=float)
    charge = np.asarray(with_bleed["charge_c"], dtype=float)
    shared = (lag >= without.lag[0]) & (lag <= without.lag[-1])
    if np.count_nonzero(shared) < 3:
        raise ValueError("the two charge curves share fewer than three lags")
    bleed = np.mean(without(lag[shared]) - charge[shared]) * MEASURED_REF
    if bleed <= 0:
        raise ValueError("the curve with the bleed does not lie below the one without")
    moved = charge - bleed * (1 / f_ref - 1 / MEASURED_REF)
    return ChargeCurve(lag, moved), without, bleed


def offset_margin(curve, integer, fraction, f_ref):
    """Lag at lock less the modulator's full phase-error span (s)."""
    error = phase_error(integer, fraction, PERIODS, f_ref)
    return curve.lock(error) - (np.max(error) - np.min(error))


def check_word(parameters, f_ref, integer, fraction):
    """Stops on a word that the divider or the oscillator cannot make."""
    if not math.isfinite(f_ref) or f_ref <= 0:
        raise ValueError(f"the reference frequency must be a positive number of Hz, not {f_ref}")
    if not 0 <= fraction < MODULUS:
        raise ValueError(f"fraction {fraction} is outside 0 to {MODULUS - 1}")
    # integer mode is held to the same integer parts, as the datasheet gives them for every word
    low, high = integer + SWING[0], integer + SWING[1]
    if low < DIVISION[0] or high > DIVISION[1]:
        raise ValueError(
            f"integer part {integer} swings the division over {low} to {high}, outside the divider's "
            f"{DIVISION[0]} to {DIVISION[1]}, so the integer part must be {DIVISION[0] - SWING[0]} to "
            f"{DIVISION[1] - SWING[1]}")
    output = f_ref * (integer + fraction / MODULUS)
    low, high = parameters["reach_hz"]
    if not low <= output <= high:
        raise ValueError(f"output {output / 1e9:.4f} GHz is outside the oscillator's reach at "
                         f"{parameters['corner']}, {low / 1e9:.4f} to {high / 1e9:.4f} GHz")


def word_spurs(parameters, f_ref, integer, fraction, count=5):
    """Largest output spurs (Hz, dBc) with the offset, the measure of the frac_spur rows."""
    check_word(parameters, f_ref, integer, fraction)
    if not fraction:
        raise ValueError("integer mode has no fractional spur")
    bleed, _, _ = charge_curves(parameters, f_ref)
    loop = Loop(parameters, f_ref, integer + fraction / MODULUS, curve=bleed)
    return spurs(loop, bleed, integer, fraction, f_ref, count=count)[0]


def worst_spur(parameters, words, f_ref=F_REF):
    """The word with the largest fractional spur, as (integer, fraction, Hz, dBc)."""
    parameters = check_parameters(parameters)
    found = []
    for integer, fraction in words:
        frequency, level = word_spurs(parameters, f_ref, integer, fraction, count=1)[0]
        found.append((integer, fraction, frequency, level))
    if not found:
        raise ValueError("no word to take the worst spur over")
    return max(found, key=lambda entry: entry[3])


def summary(parameters, f_ref, integer, fraction, count=5):
    """Loop, noise and spur figures of one word at one reference."""
    parameters = check_parameters(parameters)
    check_word(parameters, f_ref, integer, fraction)
    bleed, without, bleed_current = charge_curves(parameters, f_ref)
    loop = Loop(parameters, f_ref, integer + fraction / MODULUS, curve=bleed)
    found, path = spurs(loop, bleed, integer, fraction, f_ref, count=count)
    # the modulator's lines serve both bands and the phase noise
    lines = modulator_lines(integer, fraction, f_ref, effective=path)
    seconds, shares, duty = jitter(parameters, loop, integer, fraction, effective=path, lines=lines)
    plain, plain_path = spurs(loop, without, integer, fraction, f_ref, count=count)
    levels = line_levels(loop, folded_error(plain_path), f_ref)
    located = located_spur(levels, fraction, f_ref) if fraction else None
    return {"folded_without_offset": folded_spur(loop, plain_path, f_ref),
            "located_without_offset": located, "loop": loop, "bandwidth_hz": loop.bandwidth(),
            "margin_deg": loop.phase_margin(),
            "crossover_hz": loop.crossover(), "jitter_s": seconds, "shares": shares, "duty": duty,
            "spurs": found, "spurs_without_offset": plain, "bleed_a": bleed_current,
            "lock_lag_s": path.lag, "margin_s": offset_margin(bleed, integer, fraction, f_ref),
            "phase_noise_dbc_hz": phase_noise(parameters, loop, integer, fraction, lines=lines),
            "close_jitter_s": jitter(parameters, loop, integer, fraction, band=CLOSE_BAND, lines=lines)[0]}


def offset_name(offset):
    """10e3 -> 10khz, 1e6 -> 1mhz."""
    if offset >= 1e6:
        return f"{offset / 1e6:g}mhz"
    return f"{offset / 1e3:g}khz"


def figures(parameters, f_ref=F_REF, integer=INTEGER):
    result = {}
    words = {word: summary(parameters, f_ref, integer, word) for word in WORDS}
    main = words[JITTER_WORD]
    result["bw_mhz"] = main["bandwidth_hz"] / 1e6
    result["pm_deg"] = main["margin_deg"]
    result["crossover_mhz"] = main["crossover_hz"] / 1e6
    result["icp_ua"] = main["loop"].current * 1e6
    result["ioff_ua"] = main["bleed_a"] * 1e6
    result["jitter_ps"] = main["jitter_s"] * 1e12
    for name in SOURCES:
        result[f"jitter_share_{name}_pct"] = 100 * main["shares"][name]
    result["jitter_1m_75m_ps"] = main["close_jitter_s"] * 1e12
    for offset, level in zip(OFFSETS, main["phase_noise_dbc_hz"]):
        result[f"pn_{offset_name(offset)}_dbc_hz"] = float(level)
    result["up_duty_pct"] = 100 * main["duty"]["up"]
    result["reset_duty_pct"] = 100 * main["duty"]["reset"]

    located = {}
    for word, found in words.items():
        result[f"frac_spur_{word}_dbc"] = found["spurs"][0][1]
        result[f"frac_spur_{word}_mhz"] = found["spurs"][0][0] / 1e6
        if word == 150:
            result["frac_spur_150_nooffset_dbc"] = found["spurs_without_offset"][0][1]
        result[f"spur_{word}_nooffset_mhz"] = found["spurs_without_offset"][0][0] / 1e6
        result[f"folded_spur_{word}_nooffset_mhz"] = found["folded_without_offset"][0] / 1e6
        spur = found["located_without_offset"]
        if spur is None:
            raise ValueError(f"spur_location: at X = {word} no line of the folded part without the offset "
                             f"stands {PROMINENCE_DB:g} dB above its neighbours")
        located[word] = spur

    # the row's figure, then each word's spur beside it
    result["spur_location_error_pct"] = max(spur.error_pct for spur in located.values())
    for word, spur in located.items():
        result[f"spur_{word}_location_error_pct"] = spur.error_pct
        result[f"spur_{word}_location_mhz"] = spur.frequency_hz / 1e6
        result[f"spur_{word}_prominence_db"] = spur.prominence_db
        result[f"spur_{word}_level_dbc"] = spur.level_dbc

    # the worst of the short-pattern words, with the word itself
    worst = worst_spur(parameters, SPUR_WORDS, f_ref)
    result["frac_spur_worst_dbc"] = worst[3]
    result["frac_spur_worst_mhz"] = worst[2] / 1e6
    result["frac_spur_worst_integer"] = worst[0]
    result["frac_spur_worst_fraction"] = worst[1]
    result["lock_lag_ns"] = main["lock_lag_s"] * 1e9
    result["charge_fit_rms_fc"] = main["loop"].curve.residual_rms * 1e15
    result["charge_fit_nooffset_rms_fc"] = charge_curves(parameters, f_ref)[1].residual_rms * 1e15
    result["offset_margin_ps"] = min(found["margin_s"] for found in words.values()) * 1e12
    return result
