import math
import os
import tempfile
import unittest

import numpy as np

from onez import modelfit


class OvershootFit(unittest.TestCase):
    def test_known_line(self):
        fit = modelfit.overshoot_fit([(40e-6, 0.001 + 40e-6 * 500), (150e-6, 0.001 + 150e-6 * 500)])
        self.assertEqual(len(fit), 2)
        self.assertAlmostEqual(fit[0], 500, places=6)
        self.assertAlmostEqual(fit[1], 0.001, places=9)

    def test_known_parabola(self):
        def error(current):
            return -0.05 + 600 * current - 1e6 * current ** 2
        fit = modelfit.overshoot_fit([(current, error(current)) for current in (33e-6, 97e-6, 153e-6)])
        self.assertAlmostEqual(fit[0], -1e6, delta=1)
        self.assertAlmostEqual(fit[1], 600, places=4)
        self.assertAlmostEqual(fit[2], -0.05, places=9)
        self.assertAlmostEqual(modelfit.evaluate(fit, 80e-6), error(80e-6), places=9)

    def test_order_does_not_matter(self):
        points = [(40e-6, -0.004), (150e-6, 0.006)]
        for forward, backward in zip(modelfit.overshoot_fit(points), modelfit.overshoot_fit(points[::-1])):
            self.assertAlmostEqual(forward, backward, places=9)
        k, offset = modelfit.overshoot_fit(points)
        self.assertAlmostEqual(k, 0.01 / 110e-6, places=6)
        self.assertAlmostEqual(offset, -0.004 - 40e-6 * 0.01 / 110e-6, places=9)

    def test_bad_samples_fail(self):
        for points in ([], [(1e-5, 0.0)], [(1e-5, 0.0), (1e-5, 0.001)], [(1e-5, float("nan")), (2e-5, 0.0)]):
            with self.assertRaises(ValueError):
                modelfit.overshoot_fit(points)


class Interpolate(unittest.TestCase):
    def test_between_and_past_the_ends(self):
        table = [(0.2, 1.0), (0.4, 3.0)]
        self.assertAlmostEqual(modelfit.interpolate(table, 0.3), 2.0)
        self.assertAlmostEqual(modelfit.interpolate(table, 0.1), 1.0)
        self.assertAlmostEqual(modelfit.interpolate(table, 0.9), 3.0)

    def test_bad_tables_fail(self):
        for table in ([(0.2, 1.0)], [(0.4, 1.0), (0.2, 2.0)], [(0.2, 1.0), (0.2, 2.0)]):
            with self.assertRaises(ValueError):
                modelfit.interpolate(table, 0.3)
        with self.assertRaises(ValueError):
            modelfit.interpolate([(0.2, 1.0), (0.4, 2.0)], float("nan"))


class TrimCode(unittest.TestCase):
    # 33.3 uA + 8 uA a code; error = -9 mV + 100 V/A * current crosses zero at 90 uA (code 7.1)
    CURRENTS = {code: 33.3e-6 + 8e-6 * code for code in range(16)}

    def test_known_crossing(self):
        self.assertEqual(modelfit.trim_code(self.CURRENTS, [(100.0, -0.009)]), 7)

    def test_mean_over_mdacs(self):
        # one mdac alone would choose code 4, the other code 10
        lines = [(100.0, -0.00653), (100.0, -0.01133)]
        self.assertEqual(modelfit.trim_code(self.CURRENTS, lines), 7)
        self.assertEqual(modelfit.trim_code(self.CURRENTS, lines[::-1]), 7)

    def test_ends_are_reachable(self):
        self.assertEqual(modelfit.trim_code(self.CURRENTS, [(100.0, 0.01)]), 0)
        self.assertEqual(modelfit.trim_code(self.CURRENTS, [(100.0, -0.05)]), 15)

    def test_missing_codes_fail(self):
        with self.assertRaises(ValueError):
            modelfit.trim_code({code: 1e-5 for code in range(15)}, [(1.0, 0.0)])
        with self.assertRaises(ValueError):
            modelfit.trim_code(self.CURRENTS, [])


class Memory(unittest.TestCase):
    def test_known_share(self):
        # 0.1% of a 0.46 V difference at the input is 0.92 mV at the output
        self.assertAlmostEqual(modelfit.memory(-0.00292, -0.004, 0.27, 0.73), -0.00108 / 0.92, places=9)
        self.assertAlmostEqual(modelfit.memory(-0.004, -0.00292, 0.73, 0.27), -0.00108 / 0.92, places=9)

    def test_same_previous_fails(self):
        with self.assertRaises(ValueError):
            modelfit.memory(0.001, 0.0, 0.5, 0.5)


class Sndr(unittest.TestCase):
    def test_ideal_quantizer(self):
        count, cycles = 16384, 41
        phase = 2 * math.pi * cycles * np.arange(count) / count
        codes = np.clip(np.round(511.5 + 511.5 * np.sin(phase)), 0, 1023)
        # 10 bits at full scale: 6.02 * 10 + 1.76 dB
        self.assertAlmostEqual(modelfit.sndr_db(codes, cycles), 61.96, delta=0.3)

    def test_noise_lowers_it(self):
        count, cycles = 4096, 41
        phase = 2 * math.pi * cycles * np.arange(count) / count
        clean = 0.5 * np.sin(phase)
        noisy = clean + np.random.default_rng(1).normal(0, 0.5 / 100, count)
        # signal rms 0.354 against noise 0.005: 37 dB
        self.assertAlmostEqual(modelfit.sndr_db(noisy, cycles), 37.0, delta=0.5)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            modelfit.sndr_db([1.0, 2.0], 1)
        with self.assertRaises(ValueError):
            modelfit.sndr_db(np.sin(np.arange(64)), 40)
        with self.assertRaises(ValueError):
            modelfit.sndr_db(np.sin(2 * math.pi * 3 * np.arange(64) / 64), 3)


class WriteParams(unittest.TestCase):
    def test_values_and_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            modelfit.write_params(path, {"a.ratio": 1.0001}, {"a.overshoot": [(0.25, 0.02), (0.75, 0.019)]})
            with open(path) as handle:
                self.assertEqual(handle.read().split("\n"), ["a.ratio 1.0001", "a.overshoot 0.25 0.02",
                                                              "a.overshoot 0.75 0.019", ""])

    def test_nan_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                modelfit.write_params(os.path.join(folder, "p.txt"), {"a.offset": float("nan")}, {})


if __name__ == "__main__":
    unittest.main()
