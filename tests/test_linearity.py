import math
import unittest

import numpy as np

from onez import linearity


def quantize(values, thresholds):
    return np.searchsorted(thresholds, values, side="right")


class SineHistogram(unittest.TestCase):
    COUNT, CYCLES = 1 << 20, 1031
    phase = 2 * math.pi * CYCLES * np.arange(COUNT) / COUNT
    # a sine 3% past both ends of a 1024-code range whose transitions lie at 1 to 1023
    sine = 512 + 512 * 1.03 * np.sin(phase)

    def test_ideal_quantizer(self):
        dnl, inl = linearity.sine_histogram(quantize(self.sine, np.arange(1, 1024)))
        self.assertEqual((len(dnl), len(inl)), (1022, 1023))
        self.assertLess(np.abs(dnl).max(), 0.1)
        self.assertLess(np.abs(inl).max(), 0.1)

    def test_wide_code(self):
        thresholds = np.arange(1, 1024, dtype=float)
        # code 500 1.5 LSB wide and code 501 0.5 LSB, so the transition into 501 sits 0.5 LSB late
        thresholds[500] += 0.5
        dnl, inl = linearity.sine_histogram(quantize(self.sine, thresholds))
        self.assertAlmostEqual(dnl[499], 0.5, delta=0.1)
        self.assertAlmostEqual(dnl[500], -0.5, delta=0.1)
        self.assertAlmostEqual(inl[500], 0.5, delta=0.1)
        self.assertLess(np.abs(np.delete(dnl, [499, 500])).max(), 0.1)

    def test_bad_input_fails(self):
        codes = quantize(self.sine, np.arange(1, 1024))
        with self.assertRaises(ValueError):
            linearity.sine_histogram(codes[:1000])
        with self.assertRaises(ValueError):
            linearity.sine_histogram(np.clip(codes, 5, 1023))
        with self.assertRaises(ValueError):
            linearity.sine_histogram(codes.astype(float))
        with self.assertRaises(ValueError):
            linearity.sine_histogram(np.where(codes == 7, 1024, codes))


if __name__ == "__main__":
    unittest.main()
