import numpy as np

BITS = 15
MODULUS = 1 << BITS
MASK = MODULUS - 1
# reset word 11, a division by 27
RESET_WORD = 11
# words after reset release that are still the reset word (two release flops)
RELEASE_WORDS = 2


def words(integer, fraction, cycles):
    """Register output p of rtl/mash.sv on each falling reference edge after release."""
    if not 0 <= fraction < MODULUS:
        raise ValueError(f"fraction {fraction} is outside 0 to {MODULUS - 1}")
    if not 0 <= integer < 32:
        raise ValueError(f"integer part {integer} does not fit five bits")
    if cycles < 1:
        raise ValueError("at least one cycle is needed")

    dither = 0
    sum1 = sum2 = sum3 = 0
    carry1 = carry2 = carry3 = 0
    delay1 = delay2 = delay3 = 0
    dither_on = 2 <= fraction <= MODULUS - 3
    output = np.empty(cycles, dtype=np.int64)
    output[:RELEASE_WORDS] = RESET_WORD
    for cycle in range(RELEASE_WORDS, cycles):
        # dither
        bit = ((dither >> 14) ^ (dither >> 13) ^ int((dither & 0x3FFF) == 0)) & 1
        if dither_on:
            plus_two = bit + (1 - (dither & 1)) + (1 - ((dither >> 13) & 1)) + ((dither >> 14) & 1)
        else:
            plus_two = 2

        # noise cancellation, from the registers as they stand
        plus_three = ((delay1 >> 1) & 1) + (delay2 & 1) + (1 - ((delay2 >> 1) & 1)) \
            + carry3 + 2 * (1 - (delay3 & 1)) + ((delay3 >> 1) & 1)
        word = integer + plus_three
        output[cycle] = 0 if word < 19 else 15 if word > 34 else word - 19

        # register update
        next1 = sum1 + fraction + plus_two - 2
        next2 = sum2 + sum1
        next3 = sum3 + sum2
        delay1 = ((delay1 << 1) | carry1) & 3
        delay2 = ((delay2 << 1) | carry2) & 3
        delay3 = ((delay3 << 1) | carry3) & 3
        carry1, sum1 = next1 >> BITS & 1, next1 & MASK
        carry2, sum2 = next2 >> BITS & 1, next2 & MASK
        carry3, sum3 = next3 >> BITS & 1, next3 & MASK
        dither = ((dither << 1) | bit) & MASK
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
