import math
import numbers
import re

# TRANSFER
BOTTOM_C = -50.0
SPAN_K = 165.0
OVER_RANGE = 960                      # dout at 115 C, flagged over range
DOUT_MAX = 1023
WORDS = 32
OFFSET_MIN = -1024                    # 11-bit two's complement
OFFSET_MAX = 1023

# TESTER
REFERENCE_MIN_C = 15.0
REFERENCE_MAX_C = 35.0
NOISE_DOUT = 0.2 * OVER_RANGE / SPAN_K  # one reading, rms

# One reading already decides a word step of about 9 dout, so the count is set by the offset.
# Sixteen readings take 1.3 ms a word and bring the noise down to 0.05 K rms, about the rounding
# error of the offset register, and more would buy little for the tester time.
READINGS = 16

# A higher word may read above a lower one by five sigma of the difference of two means (2.1 dout
# at 16 readings) before the part is called non-monotonic. A real fault such as a dead trim bit
# moves the reading by whole steps of about 9 dout.
MONOTONIC_SIGMAS = 5.0

INTEGER_TEXT = re.compile(r"\s*[+-]?[0-9]+\s*")


class TrimError(Exception):
    """The trim failed and nothing was stored."""


def target_dout(reference_c):
    return (reference_c - BOTTOM_C) * OVER_RANGE / SPAN_K


def monotonic_tolerance(readings):
    return MONOTONIC_SIGMAS * NOISE_DOUT * math.sqrt(2.0 / readings)


def check_reference(reference_c):
    if isinstance(reference_c, bool) or not isinstance(reference_c, numbers.Real):
        raise TrimError(f"reference temperature {reference_c!r} is not a number")
    if not REFERENCE_MIN_C <= reference_c <= REFERENCE_MAX_C:
        raise TrimError(f"reference temperature {reference_c} C is outside "
                        f"{REFERENCE_MIN_C:g} to {REFERENCE_MAX_C:g} C")


def check_readings(readings):
    if isinstance(readings, bool) or not isinstance(readings, numbers.Integral) or readings < 1:
        raise TrimError(f"readings {readings!r} is not a positive integer")


def dout(reading, word):
    if reading is None:
        raise TrimError(f"no reading at word {word}")
    if isinstance(reading, str):
        if not INTEGER_TEXT.fullmatch(reading):
            raise TrimError(f"reading {reading!r} at word {word} is not an integer")
        value = int(reading)
    elif isinstance(reading, bool) or not isinstance(reading, numbers.Integral):
        raise TrimError(f"reading {reading!r} at word {word} is not an integer")
    else:
        value = int(reading)

    if not 0 <= value <= DOUT_MAX:
        raise TrimError(f"reading {value} at word {word} is outside 0 to {DOUT_MAX}")
    if value >= OVER_RANGE:
        raise TrimError(f"reading {value} at word {word} is over range ({OVER_RANGE} or more)")
    return value


def offset_register(error):
    offset = math.floor(error + 0.5)
    if not OFFSET_MIN <= offset <= OFFSET_MAX:
        raise TrimError(f"offset {offset} dout does not fit the 11-bit register "
                        f"({OFFSET_MIN} to {OFFSET_MAX})")
    return offset


def check_monotonic(means, tolerance):
    words = sorted(means)
    for index, lower in enumerate(words):
        for higher in words[index + 1:]:
            if means[higher] > means[lower] + tolerance:
                raise TrimError(f"not monotonic: word {higher} reads {means[higher]:.2f}, above "
                                f"word {lower} at {means[lower]:.2f} by more than "
                                f"{tolerance:.2f} dout")


def trim(converter, reference_c, readings=READINGS):
    """Search the R2 word at the reference temperature and store the word and offset.

    converter.read(word) gives one dout with that word and a stored offset of 0.
    converter.store(word, offset) is called once, on success only; offset is a signed
    integer in dout (subtracted by the decimator). Every failure raises TrimError.
    """
    check_reference(reference_c)
    check_readings(readings)
    target = target_dout(reference_c)
    tolerance = monotonic_tolerance(readings)
    means = {}

    def measure(word):
        means[word] = sum(dout(converter.read(word), word) for _ in range(readings)) / readings
        check_monotonic(means, tolerance)
        return means[word]

    # BRACKET
    low, high = 0, WORDS - 1
    measure(low)
    measure(high)
    if means[low] < target:
        raise TrimError(f"word {low} reads {means[low]:.2f}, below the target {target:.2f} "
                        f"of {reference_c} C")
    if means[high] > target:
        raise TrimError(f"word {high} reads {means[high]:.2f}, above the target {target:.2f} "
                        f"of {reference_c} C")

    # SEARCH
    while high - low > 1:
        middle = (low + high + 1) // 2
        if measure(middle) >= target:
            low = middle
        else:
            high = middle

    # OFFSET
    word = low if means[low] - target <= target - means[high] else high
    offset = offset_register(means[word] - target)
    converter.store(word, offset)
    return word, offset
