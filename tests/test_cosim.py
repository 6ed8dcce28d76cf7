"""A short co-simulated deck run from a folder whose path holds capitals."""

import os
import subprocess
import tempfile
import time
import unittest

from onez import cosim, sim

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")

BODY = """.param vdd=1.2
vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 5n 0.1n 0.1n 49.9n 100n)
vrst rst_n 0 pwl(0 0 80n 0 80.1n 1.2)
* sub-ADC decisions held: a decides +1, b decides 0
vhia hia 0 1.2
vloa loa 0 1.2
vhib hib 0 0
vlob lob 0 1.2
xseq clk rst_n hia loa hib lob p0 p9 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd 0 onez_seq
.control
save v(p0) v(valid)
tran 1n {stop}n
meas tran p0_rises trig at=0 targ v(p0) val=0.6 rise=2
echo "check p0_rises=$&p0_rises"
.endc
"""


def deck(cosim_text, stop):
    header = f".lib {KIT}/cornerMOSlv.lib mos_tt\n"
    body = cosim_text + BODY.replace("{stop}", str(stop))
    cells = sim.kit_cells({name for name in sim.instances(body) if name.startswith("sg13g2_")})
    return "onez cosim path test\n" + header + cells + "\n" + body + ".end\n"


class CapitalPath(unittest.TestCase):
    def setUp(self):
        self.top = tempfile.TemporaryDirectory()
        self.folder = os.path.join(self.top.name, "Onez", "Run")
        os.makedirs(self.folder)
        self.vvp = os.path.join(self.top.name, "Onez", "onez_seq.vvp")
        rtl = os.path.join(sim.ROOT, "rtl", "onez_seq.sv")
        subprocess.run(["iverilog", "-g2012", "-o", self.vvp, rtl], check=True)

    def tearDown(self):
        self.top.cleanup()

    def test_logic_runs_from_a_capital_path(self):
        log = sim.run(self.folder, deck(cosim.subcircuit(), 1200), 300, files=cosim.files(self.vvp))
        rows = sim.values(log, "check")
        self.assertEqual(len(rows), 1)
        # p0 rises once a conversion of five clock periods after the release
        self.assertGreater(rows[0]["p0_rises"], 80e-9)

    def test_absolute_capital_path_stops_at_once(self):
        # the logic named by its absolute path, which ngspice lowercases: Icarus cannot open it
        text = cosim.subcircuit().replace(cosim.NAME, self.vvp)
        start = time.monotonic()
        with self.assertRaisesRegex(sim.SimulationError, "co-simulated logic did not load"):
            # a transient of 2 ms would take many minutes
            sim.run(self.folder, deck(text, 2000000), 600)
        self.assertLess(time.monotonic() - start, 60)


if __name__ == "__main__":
    unittest.main()
