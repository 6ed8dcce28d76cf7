import math
import unittest

from onez import measure


class Decision(unittest.TestCase):
    def test_levels(self):
        self.assertEqual(measure.decision(1.2, 1.2, 1.2), 1)
        self.assertEqual(measure.decision(0.0, 1.2, 1.2), 0)
        self.assertEqual(measure.decision(0.0, 0.0, 1.2), -1)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            measure.decision(float("nan"), 1.2, 1.2)
        with self.assertRaises(ValueError):
            measure.decision("1.2", 1.2, 1.2)


class Residue(unittest.TestCase):
    def test_ideal_stage_has_no_error(self):
        samples = [(0.30, 0.35, -1), (0.50, 0.50, 0), (0.70, 0.65, 1)]
        errors = measure.residue_errors(samples)
        self.assertTrue(all(abs(error) < 1e-12 for error in errors))

    def test_offset_is_referred_to_the_input(self):
        # 2 mV at every output is 1 mV at the input; a factor of 2 either way fails
        samples = [(0.30, 0.352, -1), (0.50, 0.502, 0), (0.70, 0.652, 1)]
        self.assertAlmostEqual(measure.stage_offset_mv(measure.residue_errors(samples)), 1.0, places=9)

    def test_sign(self):
        samples = [(0.50, 0.497, 0)]
        self.assertAlmostEqual(measure.stage_offset_mv(measure.residue_errors(samples)), -1.5, places=9)

    def test_reference_follows_the_decision(self):
        # the same output judged with d = +1 instead of 0 is 250 mV off
        self.assertAlmostEqual(measure.residue_errors([(0.60, 0.70, 0)])[0], 0.0, places=12)
        self.assertAlmostEqual(measure.residue_errors([(0.60, 0.70, 1)])[0], 0.25, places=12)

    def test_error_after_offset_removal(self):
        errors = [0.001, 0.0012, 0.0006]
        self.assertAlmostEqual(measure.residue_error_mv(errors), 0.3333333, places=6)
        self.assertAlmostEqual(measure.residue_error_mv(list(reversed(errors))), 0.3333333, places=6)

    def test_offset_from_the_grid(self):
        self.assertAlmostEqual(measure.residue_error_mv([0.001, 0.004], [0.001, 0.001]), 3.0, places=9)

    def test_empty_and_bad_input_fail(self):
        with self.assertRaises(ValueError):
            measure.residue_errors([])
        with self.assertRaises(ValueError):
            measure.residue_errors([(0.5, 0.5, 2)])
        with self.assertRaises(ValueError):
            measure.residue_error_mv([])


class Trim(unittest.TestCase):
    def test_nearest_zero(self):
        self.assertEqual(measure.best_trim({0: -3.0, 5: -0.4, 10: 1.2, 15: 3.0}), 5)
        self.assertEqual(measure.best_trim({0: 3.0, 5: 0.4, 10: -1.2, 15: -3.0}), 5)

    def test_unequal_values_in_both_orders(self):
        self.assertEqual(measure.best_trim({6: 0.2, 7: -0.3}), 6)
        self.assertEqual(measure.best_trim({6: -0.3, 7: 0.2}), 7)

    def test_end_code_is_reported(self):
        self.assertEqual(measure.best_trim({0: 2.0, 5: 4.0, 10: 6.0, 15: 8.0}), 0)
        self.assertEqual(measure.best_trim({0: -8.0, 5: -6.0, 10: -4.0, 15: -2.0}), 15)

    def test_second_round_brackets_the_crossing(self):
        trial = measure.next_trims({0: -4.0, 5: -1.0, 10: 2.0, 15: 5.0})
        self.assertEqual(trial, [6, 7, 8, 9])
        self.assertEqual(measure.next_trims({0: 4.0, 5: 1.0, 10: -2.0, 15: -5.0}), [6, 7, 8, 9])
        # crossing at 5.55: the two nearest codes, whichever side they lie
        self.assertEqual(measure.next_trims({0: -9.925, 15: 16.796}, count=2), [5, 6])
        self.assertEqual(measure.next_trims({0: 16.796, 15: -9.925}, count=2), [9, 10])

    def test_estimate_from_the_end_codes(self):
        self.assertEqual(measure.estimated_trim({0: -9.925, 15: 16.796}), 6)
        self.assertEqual(measure.estimated_trim({0: 16.796, 15: -9.925}), 9)
        # no crossing: the end code nearer zero
        self.assertEqual(measure.estimated_trim({0: 2.0, 15: 20.0}), 0)
        self.assertEqual(measure.estimated_trim({0: -20.0, 15: -2.0}), 15)

    def test_estimate_from_three_codes_uses_the_bracketing_pair(self):
        # crossing at 5.23 between codes 0 and 8, not at 5.3 on the line through 0 and 15
        self.assertEqual(measure.estimated_trim({0: -9.414, 8: 4.994, 15: 17.226}), 5)
        self.assertEqual(measure.estimated_trim({0: 9.414, 8: -4.994, 15: -17.226}), 5)
        # crossing at 12 between codes 8 and 15
        self.assertEqual(measure.estimated_trim({0: -20.0, 8: -4.0, 15: 3.0}), 12)
        self.assertEqual(measure.estimated_trim({0: 20.0, 8: 4.0, 15: -3.0}), 12)

    def test_estimate_may_return_a_simulated_code(self):
        self.assertEqual(measure.estimated_trim({0: -10.0, 8: 0.1, 15: 12.0}), 8)
        self.assertEqual(measure.estimated_trim({0: 10.0, 8: -0.1, 15: -12.0}), 8)

    def test_estimate_rounds_the_crossing(self):
        # offsets at codes 0, 8 and 15 on a line of 1.8 mV a code through the given crossing
        for crossing, code in [(0.2, 0), (7.9, 8), (8.1, 8), (14.8, 15), (7.4, 7), (8.6, 9)]:
            for slope in (1.8, -1.8):
                offsets = {trial: slope * (trial - crossing) for trial in (0, 8, 15)}
                with self.subTest(crossing=crossing, slope=slope):
                    self.assertEqual(measure.estimated_trim(offsets), code)
                    self.assertAlmostEqual(measure.zero_crossing(offsets), crossing, places=9)

    def test_estimate_uses_the_bracketing_pair_only(self):
        # crossing at 1 between 0 and 8 although the line through 0 and 15 gives 2.7
        self.assertEqual(measure.estimated_trim({0: -1.0, 8: 7.0, 15: 1.0}), 1)

    def test_bad_points_fail(self):
        with self.assertRaises(ValueError):
            measure.best_trim({})
        with self.assertRaises(ValueError):
            measure.best_trim({16: 0.0})
        with self.assertRaises(ValueError):
            measure.best_trim({3: math.nan})


class Linearity(unittest.TestCase):
    def test_straight_line_has_no_inl(self):
        levels = [0.26, 0.4, 0.5, 0.74]
        codes = [20, 307, 512, 1003]
        self.assertLessEqual(measure.endpoint_inl_lsb(levels, codes), 0.5)

    def test_known_bow(self):
        levels = [0.26, 0.5, 0.74]
        self.assertAlmostEqual(measure.endpoint_inl_lsb(levels, [20, 515, 1000]), 5.0, places=9)
        self.assertAlmostEqual(measure.endpoint_inl_lsb(list(reversed(levels)), [1000, 515, 20]), 5.0, places=9)

    def test_errors_by_level_carry_their_sign(self):
        errors = measure.endpoint_errors([0.74, 0.26, 0.5, 0.38], [1000, 20, 515, 262])
        self.assertEqual([level for level, _ in errors], [0.26, 0.38, 0.5, 0.74])
        self.assertAlmostEqual(errors[1][1], 262 - 265, places=9)
        self.assertAlmostEqual(errors[2][1], 5.0, places=9)
        self.assertEqual((errors[0][1], errors[3][1]), (0.0, 0.0))

    def test_inverted_codes_are_caught_at_the_ends(self):
        # a falling line is as straight as a rising one; the end check sees it
        levels = [0.26, 0.5, 0.74]
        self.assertLess(measure.endpoint_inl_lsb(levels, [1003, 512, 20]), 1)
        self.assertGreater(measure.end_error_lsb(levels, [1003, 512, 20]), 900)
        self.assertGreater(measure.end_error_lsb(levels, [512, 512, 512]), 400)
        self.assertEqual(measure.end_error_lsb(levels, [20, 512, 1003]), 0)

    def test_ideal_codes(self):
        self.assertEqual(measure.ideal_code(0.26), 20)
        self.assertEqual(measure.ideal_code(0.74), 1003)

    def test_mismatched_input_fails(self):
        with self.assertRaises(ValueError):
            measure.endpoint_inl_lsb([0.26, 0.74], [20])
        with self.assertRaises(ValueError):
            measure.endpoint_inl_lsb([0.5, 0.5, 0.5], [1, 2, 3])
        with self.assertRaises(ValueError):
            measure.end_error_lsb([], [])


if __name__ == "__main__":
    unittest.main()
