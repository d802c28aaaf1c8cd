import unittest

import run
from run import ReadPath, Sizes, StudyError

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.0
temp = -40
"""

SIZING = """
==========  ==============  ================  ==============  ================  =====
corner      predicted (ns)  worst path        simulated (ns)  worst path        ratio
==========  ==============  ================  ==============  ================  =====
tt          0.892           fall_release_sel  0.774           fall_release_sel  0.87
ss_cold     1.899           fall_release_sel  1.518           fall_release_sel  0.80
==========  ==============  ================  ==============  ================  =====
"""

CELL = """.subckt readout_cell spad data_b vdd vss
XMr1 r_p hit vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1
+ sa=0 mult=1 m=1
XMr2 data_b row_sel_b r_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 mult=1 m=1
XMr3 data_b row_sel r_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 mult=1 m=1
XMr4 r_n hit vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 mult=1 m=1
.ends
"""


def output(**changes):
    values = {"data_b_up_0": 4.5e-9, "hit_down_0": 6.0e-9, "data_b_down_0": 23.0e-9, "hit_up_0": 24.5e-9,
              "start_0": 1.0, "low_0": 0.001, "high_0": 0.999}
    values.update(changes)
    lines = [f"{name:20s}=  {value}" for name, value in values.items() if value is not None]
    return "\n".join(lines + [run.END_MARK]) + "\n"


class Corners(unittest.TestCase):
    def test_read(self):
        self.assertEqual(run.corners(LIMITS), {"tt": ("tt", 1.2, 27.0), "ss_cold": ("ss", 1.0, -40.0)})

    def test_missing_key(self):
        with self.assertRaisesRegex(StudyError, "a corner has no temp"):
            run.corners(LIMITS.replace("temp = -40\n", ""))

    def test_none(self):
        with self.assertRaisesRegex(StudyError, "no \\[\\[corner\\]\\] table"):
            run.corners("kind = 'analog'\n")

    def test_garbled(self):
        with self.assertRaisesRegex(StudyError, "limits file"):
            run.corners(LIMITS.replace("vdd = 1.2", "vdd = = 1.2"))


class DecoderShare(unittest.TestCase):
    def test_read(self):
        self.assertEqual(run.decoder_share(SIZING, ["tt", "ss_cold"]), {"tt": 0.774, "ss_cold": 1.518})

    def test_missing_corner(self):
        with self.assertRaisesRegex(StudyError, "no decoder delay at ff_hot"):
            run.decoder_share(SIZING, ["tt", "ff_hot"])

    def test_garbled_row(self):
        with self.assertRaisesRegex(StudyError, "cannot read 'ss_cold"):
            run.decoder_share(SIZING.replace("1.518", "1.5.18"), ["ss_cold"])

    def test_no_table(self):
        with self.assertRaisesRegex(StudyError, "no table of simulated decoder delays"):
            run.decoder_share(SIZING.replace("simulated (ns)", "measured (ns)"), ["ss_cold"])


class Driver(unittest.TestCase):
    def test_scaled(self):
        lines = run.read_driver(CELL, 4, 7)
        self.assertEqual(len(lines), 4)
        self.assertIn(" W=3.36 ", lines[0])
        self.assertTrue(all(line.endswith(" m=7") for line in lines))
        self.assertIn("+", CELL)
        self.assertNotIn("+", lines[0])

    def test_missing_device(self):
        with self.assertRaisesRegex(StudyError, "readout_cell has no XMr3"):
            run.read_driver(CELL.replace("XMr3", "XMq3"), 1)

    def test_net_outside(self):
        with self.assertRaisesRegex(StudyError, "XMr4 reaches hit_b outside the read driver"):
            run.read_driver(CELL.replace("XMr4 r_n hit", "XMr4 r_n hit_b"), 1)

    def test_no_width(self):
        with self.assertRaisesRegex(StudyError, "no W in"):
            run.read_driver(CELL.replace("W=0.84 nf=1 mult=1 m=1\nXMr3", "nf=1 mult=1 m=1\nXMr3"), 1)

    def test_no_cell(self):
        with self.assertRaisesRegex(StudyError, "readout_cell not found"):
            run.read_driver(CELL.replace(".ends", ""), 1)


class Paths(unittest.TestCase):
    def test_read(self):
        path, = run.paths(output(), 1, 1.0)
        self.assertAlmostEqual(path.data_b_rise, 4.5 - 2.25)
        self.assertAlmostEqual(path.hit_fall, 1.5)
        self.assertAlmostEqual(path.data_b_fall, 23.0 - 22.25)
        self.assertAlmostEqual(path.hit_rise, 1.5)
        self.assertAlmostEqual(path.worst(), 3.75)

    def test_missing(self):
        with self.assertRaisesRegex(StudyError, "hit_up_0 missing"):
            run.paths(output(hit_up_0=None), 1, 1.0)

    def test_garbled(self):
        with self.assertRaisesRegex(StudyError, "data_b_up_0: cannot read"):
            run.paths(output(data_b_up_0="4.5e-9x"), 1, 1.0)

    def test_twice(self):
        with self.assertRaisesRegex(StudyError, "low_0 printed more than once"):
            run.paths(output() + "low_0 = 0\n", 1, 1.0)

    def test_cut(self):
        with self.assertRaisesRegex(StudyError, "ends before the measures"):
            run.paths(output().replace(run.END_MARK, ""), 1, 1.0)

    def test_second_copy_missing(self):
        with self.assertRaisesRegex(StudyError, "data_b_up_1 missing"):
            run.paths(output(), 2, 1.0)

    def test_settled_inside(self):
        run.paths(output(low_0=0.099), 1, 1.0)

    def test_settled_outside(self):
        with self.assertRaisesRegex(StudyError, "data_hit is 0.101 V at the end of low"):
            run.paths(output(low_0=0.101), 1, 1.0)

    def test_start_outside(self):
        with self.assertRaisesRegex(StudyError, "at the end of start"):
            run.paths(output(start_0=0.89), 1, 1.0)


class Choose(unittest.TestCase):
    small = Sizes(0.42, 0.84, 0.84, 1.68)
    large = Sizes(1.68, 3.36, 3.36, 6.72)

    @staticmethod
    def path(worst):
        return ReadPath(data_b_rise=worst / 2, hit_fall=worst / 2, data_b_fall=0.1, hit_rise=0.1)

    def test_faster_either_order(self):
        for order in ((self.small, self.large), (self.large, self.small)):
            results = {sizes: self.path(5.0 if sizes is self.small else 4.0) for sizes in order}
            self.assertEqual(run.choose(results), self.large)

    def test_smaller_within_tolerance(self):
        for order in ((self.small, self.large), (self.large, self.small)):
            results = {sizes: self.path(4.07 if sizes is self.small else 4.0) for sizes in order}
            self.assertEqual(run.choose(results), self.small)

    def test_smaller_past_tolerance(self):
        results = {self.small: self.path(4.09), self.large: self.path(4.0)}
        self.assertEqual(run.choose(results), self.large)

    def test_worst_of_both_edges(self):
        slow_fall = ReadPath(data_b_rise=1.0, hit_fall=1.0, data_b_fall=2.0, hit_rise=1.5)
        results = {self.small: slow_fall, self.large: self.path(3.0)}
        self.assertEqual(run.choose(results), self.large)

    def test_empty(self):
        with self.assertRaisesRegex(StudyError, "no sizes"):
            run.choose({})


class Deck(unittest.TestCase):
    def test_one_copy(self):
        circuit = run.schematic.read_devices(str(run.DEVICES))
        text = run.deck("tt", ("tt", 1.2, 27.0), 2, [Sizes(0.42, 1.26, 2.52, 1.26)], CELL, "/kit.lib", circuit)
        self.assertIn(".lib /kit.lib tt", text)
        self.assertIn(" W=1.68 ", text)
        self.assertIn("XMpass2p mux select_b_2 data_b_2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.26 ", text)
        self.assertIn("XMoutn data_hit mux vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.52 ", text)
        self.assertIn("meas tran data_b_up_0 when v(data_b_0)=0.6 rise=1 from=2n", text)
        self.assertEqual(text.count("xmux_0 "), 1)


if __name__ == "__main__":
    unittest.main()
