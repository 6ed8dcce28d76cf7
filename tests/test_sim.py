import os
import unittest
from unittest import mock

from onez import sim


class Values(unittest.TestCase):
    def test_rows_in_order(self):
        log = "noise\nresidue level=0.26 vout=0.27\nother=1\nresidue level=0.74 vout=0.73\n"
        rows = sim.values(log, "residue")
        self.assertEqual(rows, [{"level": 0.26, "vout": 0.27}, {"level": 0.74, "vout": 0.73}])

    def test_failed_measure_is_an_error(self):
        # a failed meas leaves the echo with no number
        with self.assertRaises(sim.SimulationError):
            sim.values("residue level=0.26 vout=\n", "residue")
        with self.assertRaises(sim.SimulationError):
            sim.values("residue level=0.26 vout=abc\n", "residue")

    def test_no_rows(self):
        self.assertEqual(sim.values("nothing here\n", "residue"), [])


class Corner(unittest.TestCase):
    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(sim.SimulationError):
                sim.corner()

    def test_reads_the_corner(self):
        names = {"SIGNOFF_HEADER": "h.sp", "SIGNOFF_NETLIST": "n.sp", "SIGNOFF_DIR": "/tmp/x",
                 "SIGNOFF_VDD": "1.08", "SIGNOFF_CORNER": "ss_cold"}
        with mock.patch.dict(os.environ, names, clear=True):
            site = sim.corner()
        self.assertEqual(site["vdd"], 1.08)
        self.assertEqual(site["name"], "ss_cold")


class Instances(unittest.TestCase):
    def test_kit_cells_found_by_name(self):
        text = "x1 y a vdd vss sg13g2_inv_1\nxm d g s b sg13_lv_nmos w=1u l=0.13u\n.subckt top a\n.ends\n"
        self.assertEqual(sim.instances(text), {"sg13g2_inv_1", "sg13_lv_nmos"})
        self.assertEqual(sim.subcircuits(text), {"top"})


if __name__ == "__main__":
    unittest.main()
