import re
import tempfile
import tomllib
import unittest
from pathlib import Path

import bench
from bench import Setup

CORNER = bench.Corner("tt", "tt", 1.2, 27)


def setup(**values):
    return Setup("case", CORNER, "xbias ibias_dead vbias_dead vref_dead vdd vss bias_mirror", ["cell.spice"],
                 **values)


def source(text, name):
    found = re.findall(rf"^{name} .*$", text, re.MULTILINE)
    if len(found) != 1:
        raise AssertionError(f"{name} found {len(found)} times")
    return found[0]


class Corners(unittest.TestCase):
    def test_locked_corners(self):
        corners = bench.corners()
        self.assertEqual(list(corners), ["tt", "ss_cold", "ss_hot", "fs_cold", "sf_hot_low", "ff_hot", "ff_hot_low"])
        self.assertEqual(corners["ff_hot"], bench.Corner("ff_hot", "ff", 1.4, 125, "high", "high"))
        self.assertEqual(corners["ss_cold"], bench.Corner("ss_cold", "ss", 1.0, -40))

    def test_no_corners(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "limits.toml"
            path.write_text('kind = "analog"\n')
            with self.assertRaises(SystemExit):
                bench.corners(path)

    def test_garbled_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "limits.toml"
            path.write_text("[[corner]\nname = \n")
            with self.assertRaises(tomllib.TOMLDecodeError):
                bench.corners(path)


class Deck(unittest.TestCase):
    def test_column_of_sixteen(self):
        text, stop = bench.deck(setup())
        self.assertIn(" m=15", source(text, "xothers"))
        self.assertIn(" m=15", source(text, "xspad_others"))
        self.assertEqual(stop, bench.STOP * 1e-9)

    def test_all_fire_together(self):
        text, _ = bench.deck(setup())
        self.assertEqual(source(text, "vevent").split(None, 3)[3], source(text, "vevent_others").split(None, 3)[3])

    def test_alone(self):
        text, _ = bench.deck(setup(scenario="alone"))
        self.assertIn("pwl(0 0 50n 0 50.1n 0 51n 0 51.1n 0)", source(text, "vevent_others"))
        self.assertNotIn("t_rearm_others", text)

    def test_cell_under_test_later(self):
        text, stop = bench.deck(setup(delay=25))
        self.assertIn("pwl(0 0 75n ", source(text, "vevent"))
        self.assertIn("pwl(0 0 50n ", source(text, "vevent_others"))
        self.assertAlmostEqual(stop, (bench.STOP + 25) * 1e-9)

    def test_cell_under_test_earlier(self):
        text, _ = bench.deck(setup(delay=-25))
        self.assertIn("pwl(0 0 50n ", source(text, "vevent"))
        self.assertIn("pwl(0 0 75n ", source(text, "vevent_others"))

    def test_powerup(self):
        text, stop = bench.deck(setup(scenario="powerup"))
        self.assertIn(f"pwl(0 0 {bench.RAMP}n 1.2)", source(text, "vdd"))
        self.assertIn(f"pwl(0 0 {bench.RAMP}n 1u)", source(text, "ibias"))
        self.assertIn(f"pwl(0 0 {bench.WAIT + bench.EVENT}n ", source(text, "vevent"))
        self.assertEqual(stop, (bench.WAIT + bench.STOP) * 1e-9)

    def test_mismatch_seed(self):
        text, _ = bench.deck(setup(seed=3))
        self.assertIn(".option seed=3", text)
        self.assertIn("MC_MM_SWITCH=1", text)
        self.assertIn("MC_MM_SWITCH=0", bench.deck(setup())[0])

    def test_other_supply(self):
        text, _ = bench.deck(setup(vdd=1.0))
        self.assertEqual(source(text, "vdd"), "vdd vdd 0 1.0")


if __name__ == "__main__":
    unittest.main()
