import math
import random
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trim"))
import trim  # noqa: E402


class Converter:
    def __init__(self, transfer):
        self.transfer = transfer
        self.reads = []
        self.stored = []

    def read(self, word):
        if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 32:
            raise AssertionError(f"trim read word {word!r}")
        self.reads.append(word)
        return self.transfer(word, len(self.reads))

    def store(self, word, offset):
        self.stored.append((word, offset))

    def words(self):
        return list(dict.fromkeys(self.reads))


def linear(zero, step):
    return lambda word, count: zero - step * word


def patched(transfer, word_patched, value):
    return lambda word, count: value if word == word_patched else transfer(word, count)


# R2 reach of the trim bench: +25.1 K at word 0 and -27.1 K at word 31 against word 16
def shift_k(word):
    if word <= 16:
        return 25.1 * (16 - word) / 16
    return -27.1 * (word - 16) / 15


def realistic(error_k, reference_c=25.0):
    return lambda word, count: (reference_c + 50.0 + error_k + shift_k(word)) * 960 / 165


def closest(transfer, target):
    return min(range(32), key=lambda word: (abs(transfer(word, 0) - target), word))


class TrimTest(unittest.TestCase):
    def trimmed(self, transfer, reference_c=25.0, **options):
        converter = Converter(transfer)
        result = trim.trim(converter, reference_c, **options)
        self.assertEqual(converter.stored, [result])
        return result, converter

    def refused(self, transfer, pattern, reference_c=25.0, **options):
        converter = Converter(transfer)
        with self.assertRaisesRegex(trim.TrimError, pattern):
            trim.trim(converter, reference_c, **options)
        self.assertEqual(converter.stored, [])
        return converter

    # KNOWN ANSWERS
    def test_known_answer_25c(self):
        # target 436.36: word 13 reads 444, word 14 reads 432, so word 14 and offset -4
        result, converter = self.trimmed(linear(600, 12))
        self.assertEqual(result, (14, -4))
        self.assertEqual(converter.words(), [0, 31, 16, 8, 12, 14, 13])

    def test_known_answer_30c(self):
        # target 465.45: word 17 reads 470, word 18 reads 460, so word 17 and offset +5
        result, _ = self.trimmed(linear(640, 10), reference_c=30.0)
        self.assertEqual(result, (17, 5))

    def test_reference_limits_accepted(self):
        self.assertEqual(self.trimmed(linear(600, 12), reference_c=15)[0], (18, 6))
        self.assertEqual(self.trimmed(linear(600, 12), reference_c=35)[0], (9, -3))

    def test_target(self):
        self.assertAlmostEqual(trim.target_dout(25.0), 436.363636, places=5)
        self.assertAlmostEqual(trim.target_dout(-50.0), 0.0)
        self.assertAlmostEqual(trim.target_dout(115.0), 960.0)

    # SEARCH FROM EITHER SIDE
    def test_part_reading_high_searches_up(self):
        result, converter = self.trimmed(linear(700, 9))
        self.assertEqual(result, (29, 3))
        self.assertEqual(converter.words()[2:], [16, 24, 28, 30, 29])

    def test_part_reading_low_searches_down(self):
        result, converter = self.trimmed(linear(500, 9))
        self.assertEqual(result, (7, 1))
        self.assertEqual(converter.words()[2:], [16, 8, 4, 6, 7])

    def test_agrees_with_exhaustive_search(self):
        target = trim.target_dout(25.0)
        for tenths in range(-240, 221, 7):
            error_k = tenths / 10
            transfer = lambda word, count, error_k=error_k: round(realistic(error_k)(word, count))
            with self.subTest(error_k=error_k):
                (word, offset), converter = self.trimmed(transfer)
                self.assertEqual(word, closest(transfer, target))
                self.assertLessEqual(abs(transfer(word, 0) - offset - target), 0.5)
                self.assertLessEqual(len(converter.words()), 7)

    # AVERAGING
    def test_readings_averaged(self):
        transfer = lambda word, count: 600 - 12 * word + (3 if count % 2 else -3)
        result, converter = self.trimmed(transfer)
        self.assertEqual(result, (14, -4))
        self.assertEqual(len(converter.reads), 7 * trim.READINGS)
        self.assertEqual(self.trimmed(transfer, readings=4)[0], (14, -4))

        # one reading a word: word 14 is the sixth read and reads 429, so offset -7
        self.assertEqual(self.trimmed(transfer, readings=1)[0], (14, -7))

    def test_noisy_parts(self):
        generator = random.Random(25)
        target = trim.target_dout(25.0)
        for part in range(40):
            error_k = generator.uniform(-20.0, 20.0)
            exact = realistic(error_k)
            noisy = lambda word, count, exact=exact: round(exact(word, count)
                                                           + generator.gauss(0.0, trim.NOISE_DOUT))
            with self.subTest(part=part, error_k=error_k):
                (word, offset), _ = self.trimmed(noisy)
                self.assertLessEqual(abs(word - closest(exact, target)), 1)
                self.assertLessEqual(abs(exact(word, 0) - offset - target), 1.7)

    # MONOTONICITY
    def test_non_monotonic_word(self):
        # word 12 reads 511, 3 dout above word 8 at 508
        self.refused(patched(linear(580, 9), 12, 511), r"not monotonic: word 12 reads 511\.00, "
                     r"above word 8 at 508\.00")

    def test_rise_within_noise_accepted(self):
        result, _ = self.trimmed(patched(linear(580, 9), 12, 510))
        self.assertEqual(result, (16, 0))

    def test_reversed_part(self):
        self.refused(linear(300, -9), r"not monotonic: word 31")

    def test_tolerance(self):
        self.assertAlmostEqual(trim.monotonic_tolerance(16), 2.057, places=3)
        self.assertAlmostEqual(trim.monotonic_tolerance(1), 8.228, places=3)

    # OUT OF RANGE
    def test_over_range(self):
        self.assertEqual(self.trimmed(patched(linear(600, 12), 0, 959))[0], (14, -4))
        self.refused(patched(linear(600, 12), 0, 960), r"reading 960 at word 0 is over range")

    def test_outside_dout(self):
        self.refused(patched(linear(600, 12), 31, -1), r"reading -1 at word 31 is outside 0 to 1023")
        self.refused(patched(linear(600, 12), 0, 1024), r"reading 1024 at word 0 is outside")

    def test_reference_not_bracketed(self):
        self.refused(linear(400, 5), r"word 0 reads 400\.00, below the target 436\.36")
        self.refused(linear(900, 9), r"word 31 reads 621\.00, above the target 436\.36")

    # MISSING AND GARBLED
    def test_missing_reading(self):
        converter = self.refused(patched(linear(500, 9), 8, None), r"no reading at word 8")
        self.assertEqual(converter.words()[-1], 8)

    def test_missing_one_of_the_readings(self):
        transfer = lambda word, count: None if count == 40 else 600 - 12 * word
        self.refused(transfer, r"no reading at word 16")

    def test_garbled_reading(self):
        for garbled in ["abc", "", "43x", "436.5", "0x1b4", 436.0, 436.5, math.nan, True, False,
                        b"436", [436]]:
            with self.subTest(garbled=garbled):
                self.refused(patched(linear(600, 12), 16, garbled),
                             r"reading .* at word 16 is not an integer")

    def test_numeric_text_accepted(self):
        result, _ = self.trimmed(lambda word, count: f" {600 - 12 * word}\n")
        self.assertEqual(result, (14, -4))

    # ARGUMENTS
    def test_reference_refused(self):
        for reference_c in [14.9, 35.1, -25.0, 250, math.nan, math.inf]:
            with self.subTest(reference_c=reference_c):
                converter = self.refused(linear(600, 12), r"outside 15 to 35 C", reference_c)
                self.assertEqual(converter.reads, [])
        for reference_c in [None, "25", True]:
            with self.subTest(reference_c=reference_c):
                converter = self.refused(linear(600, 12), r"is not a number", reference_c)
                self.assertEqual(converter.reads, [])

    def test_readings_refused(self):
        for readings in [0, -2, 2.5, True, "16", None]:
            with self.subTest(readings=readings):
                converter = self.refused(linear(600, 12), r"is not a positive integer",
                                         readings=readings)
                self.assertEqual(converter.reads, [])

    # OFFSET REGISTER
    def test_offset_rounding(self):
        self.assertEqual(trim.offset_register(2.5), 3)
        self.assertEqual(trim.offset_register(-2.5), -2)
        self.assertEqual(trim.offset_register(-3.6), -4)

    def test_offset_fits_11_bits(self):
        self.assertEqual(trim.offset_register(1023.49), 1023)
        self.assertEqual(trim.offset_register(-1024.5), -1024)
        with self.assertRaisesRegex(trim.TrimError, r"offset 1024 dout does not fit"):
            trim.offset_register(1023.5)
        with self.assertRaisesRegex(trim.TrimError, r"offset -1025 dout does not fit"):
            trim.offset_register(-1024.51)


if __name__ == "__main__":
    unittest.main()
