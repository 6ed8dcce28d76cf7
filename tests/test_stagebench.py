import unittest

from onez import measure, sim, stagebench

UNITS = [("full", 0.5), ("lever", 0.74), ("single", 0.26)]


def points(text):
    words = text.split()
    return [(float(words[index].rstrip("n")), float(words[index + 1])) for index in range(0, len(words), 2)]


def level_at(pwl, time):
    value = pwl[0][1]
    for when, level in pwl:
        if when <= time:
            value = level
    return value


class Schedule(unittest.TestCase):
    def test_units_follow_each_other(self):
        starts, stop = stagebench.schedule(UNITS, first_h0=-45.0)
        self.assertEqual(starts, [-45.0, 155.0, 255.0])
        self.assertEqual(stop, 365.0)
        self.assertEqual(stagebench.schedule(UNITS)[0], [55.0, 255.0, 355.0])

    def test_unknown_unit_fails(self):
        with self.assertRaises(ValueError):
            stagebench.schedule([("double", 0.5)])
        with self.assertRaises(ValueError):
            stagebench.body(1.2, [], 8)


class Stimulus(unittest.TestCase):
    def setUp(self):
        vin, p0, p9 = stagebench.stimulus(1.2, UNITS, first_h0=-45.0)
        self.vin, self.p0, self.p9 = (points(" ".join(pwl)) for pwl in (vin, p0, p9))

    def test_p0_is_low_in_h2_alone(self):
        # b transfers in h2 (55 to 105 ns) of the full unit, and never in an h0
        self.assertEqual(level_at(self.p0, 30), 1.2)
        self.assertEqual(level_at(self.p0, 80), 0)
        self.assertEqual(level_at(self.p0, 180), 1.2)
        self.assertEqual(level_at(self.p0, 280), 1.2)

    def test_p9_spans_the_lever_h1_and_the_next_h0(self):
        self.assertEqual(level_at(self.p9, 195), 0)
        self.assertEqual(level_at(self.p9, 215), 1.2)
        self.assertEqual(level_at(self.p9, 290), 1.2)
        self.assertEqual(level_at(self.p9, 310), 0)

    def test_p9_is_high_from_dc_until_the_first_h1(self):
        # the half-period before the first h0 acts as an early h9, in which b stores
        vin, p0, p9 = stagebench.stimulus(1.2, UNITS)
        p9 = points(" ".join(p9))
        self.assertEqual(level_at(p9, 0), 1.2)
        self.assertEqual(level_at(p9, 30), 1.2)
        self.assertEqual(level_at(p9, 104), 1.2)
        self.assertEqual(level_at(p9, 106), 0)
        # a lever first keeps p9 high through its h1 and the next h0
        _, _, p9 = stagebench.stimulus(1.2, [("lever", 0.74), ("single", 0.26)])
        p9 = points(" ".join(p9))
        self.assertEqual(level_at(p9, 150), 1.2)
        self.assertEqual(level_at(p9, 204), 1.2)
        self.assertEqual(level_at(p9, 206), 0)

    def test_vin_moves_once_the_sample_is_fixed(self):
        # 10 ns after the falling edge that starts h1
        self.assertEqual(level_at(self.vin, 14), 0.5)
        self.assertEqual(level_at(self.vin, 17), 0.74)
        self.assertEqual(level_at(self.vin, 214), 0.74)
        self.assertEqual(level_at(self.vin, 217), 0.26)


class Measures(unittest.TestCase):
    def test_each_output_is_read_when_the_next_sample_is_fixed(self):
        text = "\n".join(stagebench.measures(1.2, UNITS, first_h0=-45.0))
        self.assertIn("u0_a1in when v(xcore.rsta)=0.6 fall=1 from=5n to=15n", text)
        self.assertIn("u0_a1out when v(xcore.rstb)=0.6 fall=1 from=55n to=65n", text)
        self.assertIn("u0_b2out when v(xcore.rsta)=0.6 fall=1 from=105n to=115n", text)
        self.assertIn("u0_a3out when v(xcore.rstb)=0.6 fall=1 from=155n to=165n", text)
        self.assertIn("u0_b2_open when v(xcore.xfb)=0.6 rise=1 from=55n", text)
        self.assertIn("u0_b2_stop when v(xcore.enb)=0.6 fall=1 from=55n", text)
        self.assertIn("u0_b2hi find v(hib) at=u0_b2out", text)
        self.assertIn("u0_a3hi find v(hia) at=u0_a3out", text)
        # b's input is a's output at b's sample, a's h3 input is b's output at a's sample
        self.assertIn("echo residue_b2 unit=0 level=0.5 vin=$&u0_a1vout vout=$&u0_b2vout", text)
        self.assertIn("echo residue_a3 unit=0 level=0.5 vin=$&u0_b2vout vout=$&u0_a3vout", text)
        # the lever unit is not read, the single unit after it is
        self.assertNotIn("u1_a1", text)
        self.assertIn("u2_a1out when v(xcore.rstb)=0.6 fall=1 from=355n to=365n", text)


def row(name, unit, level, vin, vout, hi, lo):
    return (f"residue_{name} unit={unit} level={level} vin={vin} vout={vout} vx=0.5 hi={hi} lo={lo} "
            "transfer=7\n")


class Samples(unittest.TestCase):
    def log(self):
        return (row("a1", 0, 0.5, 0.5, 0.501, 0, 1.2) + row("b2", 0, 0.5, 0.501, 0.7, 1.2, 1.2)
                + row("a3", 0, 0.5, 0.7, 0.65, 0, 0) + row("a1", 2, 0.26, 0.26, 0.27, 0, 0))

    def test_decisions_and_errors(self):
        found = stagebench.samples(self.log(), UNITS, 1.2)
        self.assertEqual([item["decision"] for item in found["a1"]], [0, -1])
        self.assertEqual(found["b2"][0]["decision"], 1)
        self.assertEqual(found["a3"][0]["decision"], -1)
        errors = stagebench.errors(found["b2"] + found["a3"])
        self.assertAlmostEqual(errors[0], 0.7 - (2 * 0.501 - 0.75), places=12)
        self.assertAlmostEqual(errors[1], 0.65 - (2 * 0.7 - 0.25), places=12)

    def test_missing_or_garbled_rows_fail(self):
        missing = self.log().replace(row("b2", 0, 0.5, 0.501, 0.7, 1.2, 1.2), "")
        with self.assertRaises(sim.SimulationError):
            stagebench.samples(missing, UNITS, 1.2)
        with self.assertRaises(sim.SimulationError):
            stagebench.samples(self.log().replace("vout=0.65", "vout="), UNITS, 1.2)
        with self.assertRaises(ValueError):
            stagebench.samples(self.log().replace("hi=0 lo=0", "hi=nan lo=0"), UNITS, 1.2)


class Figures(unittest.TestCase):
    def test_worse_keeps_the_sign(self):
        self.assertEqual(measure.worse(0.3, -0.5), -0.5)
        self.assertEqual(measure.worse(-0.5, 0.3), -0.5)
        self.assertEqual(measure.worse(0.6, -0.2), 0.6)
        with self.assertRaises(ValueError):
            measure.worse(float("nan"), 0.1)

    def test_history_is_referred_to_the_input(self):
        # 1 mV at the output between far and near start is 0.5 mV at the input
        self.assertAlmostEqual(measure.history_mv([(0.0012, 0.0002), (-0.0003, -0.0002)]), 0.5, places=9)
        self.assertAlmostEqual(measure.history_mv([(-0.0003, -0.0002), (0.0002, 0.0012)]), 0.5, places=9)
        with self.assertRaises(ValueError):
            measure.history_mv([])
        with self.assertRaises(ValueError):
            measure.history_mv([(float("nan"), 0.0)])


if __name__ == "__main__":
    unittest.main()
