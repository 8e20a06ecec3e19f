import math
from typing import NamedTuple

import numpy as np

from .mash import MODULUS
from .report import F_REF, word_spurs

RANGE = (26.33, 27.67)
EVEN_WORDS = 64
# words 1 to 3 LSB off an integer, where 1 and 32767 run without the dither
NEAR_STEPS = (1, 2, 3)
# dyadic words 27 + 2^15 / 2^k below a sixteenth, where the pattern grows to 2^(k + 1) cycles
FINE_POWERS = range(6, 13)


class Word(NamedTuple):
    integer: int
    fraction: int
    kind: str

    @property
    def ratio(self):
        return self.integer + self.fraction / MODULUS


def inside(integer, fraction):
    ratio = integer + fraction / MODULUS
    return fraction != 0 and RANGE[0] <= ratio <= RANGE[1]


def even_words():
    # in steps of one LSB, the ends rounded inwards
    low, high = math.ceil(RANGE[0] * MODULUS), math.floor(RANGE[1] * MODULUS)
    steps = np.rint(np.linspace(low, high, EVEN_WORDS)).astype(int)
    return [Word(int(step) // MODULUS, int(step) % MODULUS, "even") for step in steps]


def pattern_words():
    """Words whose modulator pattern is short, and their neighbours."""
    words = []
    for integer in range(math.floor(RANGE[0]), math.ceil(RANGE[1]) + 1):
        for step in NEAR_STEPS:
            words += [Word(integer, step, "near integer"), Word(integer - 1, MODULUS - step, "near integer")]
        for denominator, kind in ((2, "half"), (4, "quarter"), (8, "eighth"), (16, "sixteenth"),
                                  (32, "thirty-second")):
            for numerator in range(1, denominator, 2):
                words.append(Word(integer, numerator * MODULUS // denominator, kind))
        half = MODULUS // 2
        words += [Word(integer, half - 1, "near half"), Word(integer, half + 1, "near half")]
        for numerator in (1, 2):
            words.append(Word(integer, round(numerator * MODULUS / 3), "third"))
    for power in FINE_POWERS:
        words.append(Word(27, MODULUS >> power, "fine dyadic"))
    return words


def grid():
    """Every word of the spur grid inside the divide range, in rising order, each once."""
    chosen = {}
    for word in even_words() + pattern_words():
        if inside(word.integer, word.fraction):
            chosen.setdefault((word.integer, word.fraction), word)
    return sorted(chosen.values(), key=lambda word: word.ratio)


def sweep(parameters, words, f_ref=F_REF):
    """The largest fractional spur of each word, as (word, Hz, dBc)."""
    result = []
    for word in words:
        frequency, level = word_spurs(parameters, f_ref, word.integer, word.fraction, count=1)[0]
        result.append((word, frequency, level))
    return result
