from functools import lru_cache

import numpy as np

BITS = 15
MODULUS = 1 << BITS
MASK = MODULUS - 1
# reset word 11, a division by 27
RESET_WORD = 11
# words after reset release that are still the reset word (two release flops)
RELEASE_WORDS = 2


@lru_cache(maxsize=1)
def dither_period():
    """State and new bit of the dither register on each cycle of its 2^15-cycle period from zero."""
    states = np.empty(MODULUS, dtype=np.int64)
    bits = np.empty(MODULUS, dtype=np.int64)
    dither = 0
    for cycle in range(MODULUS):
        bit = ((dither >> 14) ^ (dither >> 13) ^ int((dither & 0x3FFF) == 0)) & 1
        states[cycle], bits[cycle] = dither, bit
        dither = ((dither << 1) | bit) & MASK
    if dither != 0:
        raise ValueError("the dither register does not return to zero after 2^15 cycles")
    return states, bits


def delayed(carry, cycles):
    """The carry as a register chain holds it `cycles` updates later, zero before."""
    late = np.zeros_like(carry)
    late[cycles:] = carry[:max(carry.size - cycles, 0)]
    return late


def words(integer, fraction, cycles):
    """Register output p of rtl/mash.sv on each falling reference edge after release.

    The accumulators are computed as running sums, each carry being a step of the
    sum's multiple of 2^15, which gives the RTL's registers bit for bit.
    """
    if not 0 <= fraction < MODULUS:
        raise ValueError(f"fraction {fraction} is outside 0 to {MODULUS - 1}")
    if not 0 <= integer < 32:
        raise ValueError(f"integer part {integer} does not fit five bits")
    if cycles < 1:
        raise ValueError("at least one cycle is needed")

    output = np.empty(cycles, dtype=np.int64)
    output[:RELEASE_WORDS] = RESET_WORD
    steps = cycles - RELEASE_WORDS
    if steps <= 0:
        return output

    # dither
    if 2 <= fraction <= MODULUS - 3:
        states, bits = dither_period()
        repeats = -(-steps // MODULUS)
        states = np.tile(states, repeats)[:steps]
        bits = np.tile(bits, repeats)[:steps]
        plus_two = bits + (1 - (states & 1)) + (1 - ((states >> 13) & 1)) + ((states >> 14) & 1)
    else:
        plus_two = np.full(steps, 2, dtype=np.int64)

    # accumulators, each adding the sum of the one before as it stood
    total1 = np.cumsum(fraction + plus_two - 2)
    total2 = np.cumsum(np.concatenate(([0], (total1 & MASK)[:-1])))
    total3 = np.cumsum(np.concatenate(([0], (total2 & MASK)[:-1])))
    carry1, carry2, carry3 = (np.diff(total >> BITS, prepend=0) for total in (total1, total2, total3))

    # noise cancellation, from the carries and their delay registers
    plus_three = delayed(carry1, 3) + delayed(carry2, 2) + (1 - delayed(carry2, 3)) \
        + delayed(carry3, 1) + 2 * (1 - delayed(carry3, 2)) + delayed(carry3, 3)
    output[RELEASE_WORDS:] = np.clip(integer + plus_three - 19, 0, 15)
    return output


def division(integer, fraction, cycles):
    """Division ratio of each divider cycle, 16 + p."""
    return 16 + words(integer, fraction, cycles)


def phase_error(integer, fraction, periods, f_ref, settle=MODULUS):
    """Accumulated quantisation error at the divider output (s), whole modulator periods.

    The first `settle` cycles after release are dropped, so the record starts in the
    modulator's repeating state.
    """
    ratio = integer + fraction / MODULUS
    cycles = settle + periods * MODULUS
    counts = division(integer, fraction, cycles)[settle:]
    f_vco = ratio * f_ref
    error = np.cumsum(counts - ratio) / f_vco
    return error - np.mean(error)
