import unittest

import pixel
from bench import END_MARK, Corner

CORNER = Corner("ss_cold", "ss", 1.0, -40)
NETLIST = """** pixel
xdut spad vbias_dead vref_dead reset row_sel row_sel_b hitor data_b vdd_cell 0 readout_cell
xbias ibias_dead vbias_dead vref_dead vdd 0 bias_mirror
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.2
.control
print event_to_hit_ns
print dead_time_ns
.endc
.subckt readout_cell spad vbias_dead vref_dead reset row_sel row_sel_b hitor data_b vdd vss
XMt4 ramp_s vbias_dead vss vss sky130_fd_pr__nfet_01v8_lvt L=6 W=2
.ends
.end
"""


class Deck(unittest.TestCase):
    def test_corner(self):
        text = pixel.deck(NETLIST, CORNER)
        self.assertNotIn(".lib ", text)
        self.assertIn("parameters_fet_ss.spice", text)
        self.assertIn(".param vdd = 1.0\n.temp -40\n", text)

    def test_end_mark_before_endc(self):
        text = pixel.deck(NETLIST, CORNER)
        self.assertLess(text.index(END_MARK), text.index(".endc"))
        self.assertGreater(text.index(END_MARK), text.index("print dead_time_ns"))

    def test_cell_and_bias(self):
        cell = ".subckt readout_cell spad vbias_dead vref_dead reset row_sel row_sel_b hitor data_b vdd vss\n" \
               "XMk busy_b vbias_dead busy_b vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2\n.ends\n"
        text = pixel.deck(NETLIST, CORNER, cell, "xcolumn ibias_dead vref_tap vbias_dead vref_dead vdd 0 bias_column",
                          ["column.spice"])
        self.assertIn("XMk ", text)
        self.assertNotIn("XMt4 ", text)
        self.assertNotIn(pixel.DRAWN_BIAS, text)
        self.assertIn(".include column.spice", text)

    def test_mirror_and_measures(self):
        mirror = ".subckt bias_mirror ibias_dead vbias_dead vref_dead vdd vss\nX0 a b c d e\n.ends\n"
        netlist = NETLIST + ".subckt bias_mirror ibias_dead vbias_dead vref_dead vdd vss\nXMpd a a vdd vdd p\n.ends\n"
        text = pixel.deck(netlist, CORNER, mirror=mirror, measures=["meas tran vb find v(vbias_dead) at=99n"])
        self.assertIn("X0 a b c d e", text)
        self.assertNotIn("XMpd", text)
        self.assertLess(text.index("meas tran vb "), text.index("print dead_time_ns"))

    def test_no_first_print(self):
        with self.assertRaisesRegex(pixel.PixelError, "first print of pass A"):
            pixel.deck(NETLIST.replace("print event_to_hit_ns\n", ""), CORNER,
                       measures=["meas tran vb find v(vbias_dead) at=99n"])

    def test_no_plain_library(self):
        with self.assertRaisesRegex(pixel.PixelError, ".lib and vdd"):
            pixel.deck(NETLIST.replace(".param vdd = 1.2\n", ""), CORNER)

    def test_no_cell(self):
        with self.assertRaisesRegex(pixel.PixelError, "readout_cell not found"):
            pixel.deck(NETLIST.replace(".subckt readout_cell", ".subckt other_cell"), CORNER, ".subckt x\n.ends\n")

    def test_no_bias_instance(self):
        with self.assertRaisesRegex(pixel.PixelError, "bias_mirror instance"):
            pixel.deck(NETLIST.replace("xbias ", "xmirror "), CORNER, None, "xcolumn a b bias_column")

    def test_no_control(self):
        with self.assertRaisesRegex(pixel.PixelError, "no .endc"):
            pixel.deck(NETLIST.replace(".endc", ""), CORNER)


if __name__ == "__main__":
    unittest.main()
