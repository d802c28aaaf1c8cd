import tempfile
import unittest
from pathlib import Path

import candidates

CELL = """* readout_cell, extracted by Magic
.subckt readout_cell spad vbias_dead vref_dead reset row_sel row_sel_b hitor data_b vdd vss
X0 busy_b hold vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1
+ as=0.1 ps=1 w=0.42 l=0.15
X1 ramp_s vbias_dead vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 m=2
X2 ramp vss sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2
Rw1 busy_b busy_b__a 515.3
Cw1 busy_b vss 1e-15
.ends readout_cell
"""


class Extracted(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.source = self.folder / "readout_cell.spice"

    def cards(self, path):
        return [line for line in path.read_text().splitlines() if line[:1] in ("X", "+", "R", "C")]

    def test_devices_get_their_own_m(self):
        self.source.write_text(CELL)
        cards = self.cards(candidates.extracted_netlist(self.folder / "out", False, self.source))
        self.assertEqual(cards[1], "+ as=0.1 ps=1 w=0.42 l=0.15 m=1")
        self.assertTrue(cards[2].endswith("w=2 l=6 m=2"))
        self.assertEqual(cards[3], "X2 ramp vss sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2 m=1")
        self.assertEqual(cards[4], "Rw1 busy_b busy_b__a 515.3")

    def test_mim_side(self):
        self.source.write_text(CELL)
        cards = self.cards(candidates.extracted_netlist(self.folder / "out", False, self.source, mim=5.85))
        self.assertEqual(cards[3], "X2 ramp vss sky130_fd_pr__cap_mim_m3_1 l=5.85 w=5.85 m=1")

    def test_two_mims(self):
        self.source.write_text(CELL.replace("Rw1 ", "X3 ramp vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1\nRw1 "))
        with self.assertRaises(SystemExit):
            candidates.extracted_netlist(self.folder / "out", False, self.source, mim=5.85)

    def test_compensating_device(self):
        self.source.write_text(CELL)
        cards = self.cards(candidates.extracted_netlist(self.folder / "out", True, self.source))
        self.assertEqual(cards[-1], "XMk busy_b vbias_dead busy_b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=1")

    def test_missing_net(self):
        self.source.write_text(CELL.replace("busy_b", "busy_n"))
        with self.assertRaises(SystemExit):
            candidates.extracted_netlist(self.folder / "out", True, self.source)

    def test_missing_file(self):
        with self.assertRaises(SystemExit):
            candidates.extracted_netlist(self.folder / "out", True, self.folder / "nowhere.spice")


if __name__ == "__main__":
    unittest.main()
