import math
import os
import subprocess
import unittest
from pathlib import Path

import hand
import measure
from measure import MeasureError
from netlist import NetlistError, Subckt

from run import DRIVE, ROOT, SPAD

RECORDED = ROOT / "tests" / "fixtures" / "monoflop_tt_reference.txt"
CELL = ROOT / "build" / "netlist" / "readout_cell.spice"
STOP = 600e-9

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

# An inverter a -> y and a two-input NAND (y, b) -> z with a stacked pull-down.
TOY = f"""** toy
.subckt toy a b y z vdd vss
XN1 y a vss vss {NFET} L=0.15 W=1 nf=1
XP1 y a vdd vdd {PFET} L=0.15 W=1 nf=1
XN2 z y m vss {NFET} L=0.15 W=1 nf=1
XN3 m b vss vss {NFET} L=0.15 W=1 nf=1
XP2 z y vdd vdd {PFET} L=0.15 W=1 nf=1
XP3 z b vdd vdd {PFET} L=0.15 W=1 nf=1
.ends
"""

SPAD_MODEL = """** sch_path: spad_model.sch
.subckt spad_model anode event vss
Cj anode vss 150f m=1
Bav vss anode I = min(max(v(st), 0), 1)*max(1.0 - v(anode), 0)/2000 m=1
Cst st vss 10f m=1
.ends
"""


def flat(name, width, length, output, transfer=None, vdd=1.2, step=0.1):
    """Drive lines with a constant output current and an exponential transfer curve."""
    lines = []
    count = round(vdd / step)
    for index in range(count + 1):
        volts = index * step
        lines.append(f"{name} {width:g} {length:g} output {volts:.3f} {0 if index == 0 else output:e}")
    for index in range(count + 1):
        volts = index * step
        amps = (transfer or output) * math.exp((volts - vdd) / 0.05)
        lines.append(f"{name} {width:g} {length:g} transfer {volts:.3f} {amps:e}")
    return lines


def drive_text(nfet=1e-4, pfet=5e-5, pfet_transfer=None):
    return "\n".join(["# toy", "vdd 1.2"] + flat("nfet", 1, 0.15, nfet)
                     + flat("pfet", 1, 0.15, pfet, pfet_transfer)) + "\n"


# RECORDED COMPARISON
class Recorded(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if "PDK_ROOT" not in os.environ:
            raise RuntimeError("PDK_ROOT is not set")
        targets = [str(path.relative_to(ROOT)) for path in (CELL, SPAD)]
        subprocess.run(["make", "-C", str(ROOT), *targets], check=True, stdout=subprocess.DEVNULL)
        cls.cell = Subckt(CELL.read_text(), "readout_cell")
        cls.spad = hand.spad_model(SPAD.read_text())
        cls.drive = hand.Drive(DRIVE.read_text())
        models = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/continuous"
        capacitor = cls.cell.find("XCcap")
        cls.capacitor = hand.mim((models / "parameters_cap_nom.spice").read_text(),
                                 capacitor.parameter("W"), capacitor.parameter("L"))
        values = measure.parse(RECORDED.read_text(), STOP, measure.TIMES + measure.CROSSING)
        cls.simulated = hand.simulated(values)
        cls.figures, cls.steps = hand.estimate(cls.cell, cls.spad, cls.drive, cls.capacitor)

    def agree(self, name):
        hand_value, simulated = self.figures[name], self.simulated[name]
        self.assertEqual(hand.misses({**self.simulated, name: hand_value}, self.simulated), [],
                         f"{name}: hand {hand_value:.2f} ns, simulated {simulated:.2f} ns")

    def test_event_to_busy(self):
        self.agree("start")

    def test_crossing_to_trip_b(self):
        self.agree("comparator")

    def test_trip_b_to_rearmed_anode(self):
        self.agree("rearm")

    def test_dead_time(self):
        self.agree("dead")

    def test_hand_doubled_or_halved_fails(self):
        for name in hand.CHECKED:
            for factor in (2, 0.5):
                with self.subTest(name=name, factor=factor):
                    changed = dict(self.figures, **{name: self.figures[name] * factor})
                    self.assertIn(name, hand.misses(changed, self.simulated))

    def test_simulated_doubled_or_halved_fails(self):
        for name in hand.CHECKED:
            for factor in (2, 0.5):
                with self.subTest(name=name, factor=factor):
                    changed = dict(self.simulated, **{name: self.simulated[name] * factor})
                    self.assertIn(name, hand.misses(self.figures, changed))

    def test_busy_rising_in_the_rearm_fails(self):
        figures, _ = hand.estimate(self.cell, self.spad, self.drive, self.capacitor,
                                   swapped=[("busy", "busy_b")])
        self.assertIn("rearm", hand.misses(figures, self.simulated))

    def test_event_path_with_every_edge_swapped_fails(self):
        swapped = [(node, gate) for node, _, gate, _ in hand.EVENT]
        figures, _ = hand.estimate(self.cell, self.spad, self.drive, self.capacitor, swapped=swapped)
        self.assertIn("start", hand.misses(figures, self.simulated))

    def test_drivers_from_the_netlist(self):
        drivers = {(phase, step.node): step.drivers for phase, path in self.steps.items() for step in path}
        self.assertEqual(drivers[("start", "busy")], ("XMb1",))
        self.assertEqual(drivers[("rearm", "busy")], ("XMb3", "XMb4"))
        self.assertEqual(drivers[("start", "set_b")], ("XMs4", "XMs5", "XMs6"))
        self.assertEqual(drivers[("rearm", "spad")], ("XMrea",))

    def test_drive_covers_every_device(self):
        for card in hand.drive_devices(self.cell):
            for sweep in ("output", "transfer"):
                with self.subTest(device=card.name, sweep=sweep):
                    self.drive.curve(card, sweep)

    def test_recorded_run_is_the_reference_point(self):
        header = RECORDED.read_text().splitlines()[:4]
        self.assertIn("tt 1.2 V 27 C, MiM nom", " ".join(header))
        self.assertIn("study/monoflop/run.py --reference", " ".join(header))


# BOUND
class Bound(unittest.TestCase):
    BASE = dict(start=1.5, comparator=6.0, rearm=3.0, dead=40.0)

    def test_a_factor_of_two_never_fits(self):
        self.assertLess(hand.BOUND ** 2, 2)

    def test_just_inside_and_outside_both_ways(self):
        for name in hand.CHECKED:
            for factor, expected in ((1.39, []), (1.41, [name]), (1 / 1.39, []), (1 / 1.41, [name])):
                with self.subTest(name=name, factor=factor):
                    changed = dict(self.BASE, **{name: self.BASE[name] * factor})
                    self.assertEqual(hand.misses(changed, self.BASE), expected)
                    self.assertEqual(hand.misses(self.BASE, changed), expected)

    def test_unusable_figures_fail(self):
        for value in (0, -1.0, math.nan, math.inf, None, measure.FAILED):
            with self.subTest(value=value):
                with self.assertRaises(MeasureError):
                    hand.misses(dict(self.BASE, rearm=value), self.BASE)

    def test_missing_figure_fails(self):
        short = {key: value for key, value in self.BASE.items() if key != "dead"}
        with self.assertRaises(MeasureError):
            hand.misses(self.BASE, short)


# STAGES
class Stages(unittest.TestCase):
    def setUp(self):
        self.cell = Subckt(TOY, "toy")
        self.drive = hand.Drive(drive_text())

    def test_inverter_edges(self):
        self.assertEqual([card.name for card in hand.chain(self.cell, "y", "fall", "a")], ["XN1"])
        self.assertEqual([card.name for card in hand.chain(self.cell, "y", "rise", "a")], ["XP1"])

    def test_stack_and_parallel(self):
        self.assertEqual([card.name for card in hand.chain(self.cell, "z", "fall", "b")], ["XN2", "XN3"])
        self.assertEqual([card.name for card in hand.chain(self.cell, "z", "rise", "b")], ["XP3"])

    def test_no_driver_fails(self):
        with self.assertRaises(NetlistError):
            hand.chain(self.cell, "y", "fall", "b")

    def test_load(self):
        gate = hand.NFET["oxide"] * 0.15 + 2 * hand.NFET["overlap"] \
            + hand.PFET["oxide"] * 0.15 + 2 * hand.PFET["overlap"]
        drains = hand.junction(hand.NFET, 1) + hand.NFET["overlap"] \
            + hand.junction(hand.PFET, 1) + hand.PFET["overlap"]
        self.assertAlmostEqual(hand.load(self.cell, "y"), gate + drains)
        self.assertAlmostEqual(hand.load(self.cell, "y", 100), gate + drains + 100)

    def test_load_of_an_unknown_node_fails(self):
        with self.assertRaises(NetlistError):
            hand.load(self.cell, "nokit")

    def test_load_with_a_capacitor_fails(self):
        cell = Subckt(TOY.replace(".ends", "C1 y vss 10f\n.ends"), "toy")
        with self.assertRaises(NetlistError):
            hand.load(cell, "y")

    def test_delay_is_c_dv_over_i(self):
        step = hand.switch(self.cell, self.drive, "y", "fall", "a", 0.5)
        self.assertAlmostEqual(step.swing, 0.6)
        self.assertAlmostEqual(step.delay, step.load * 1e-15 * 0.6 / 1e-4 * 1e9)

    def test_rising_and_falling_edges_differ(self):
        fall = hand.switch(self.cell, self.drive, "y", "fall", "a", 0.5)
        rise = hand.switch(self.cell, self.drive, "y", "rise", "a", 0.5)
        self.assertAlmostEqual(rise.delay, 2 * fall.delay)

    def test_stack_adds_as_resistors(self):
        stacked = hand.switch(self.cell, self.drive, "z", "fall", "b", 0.5)
        self.assertAlmostEqual(stacked.delay, stacked.load * 1e-15 * 0.6 / 0.5e-4 * 1e9)

    def test_swing_to_a_tenth(self):
        step = hand.switch(self.cell, self.drive, "y", "fall", "a", 0.1)
        self.assertAlmostEqual(step.swing, 1.08)

    def test_threshold(self):
        matched = hand.Drive(drive_text(pfet_transfer=1e-4))
        self.assertAlmostEqual(hand.threshold(self.cell, matched, "y"), 0.6, places=4)
        stronger = hand.Drive(drive_text(pfet_transfer=4e-4))
        self.assertGreater(hand.threshold(self.cell, stronger, "y"), 0.6)

    def test_steered_below_and_past_full_tail(self):
        current, gain, slope = 4e-6, 40e-6, 1e7
        full = current / (gain * slope)
        small = current * full / 4
        self.assertAlmostEqual(hand.steered(small, current, gain, slope), math.sqrt(2 * small / (gain * slope)))
        large = current * full * 2
        self.assertAlmostEqual(hand.steered(large, current, gain, slope), full / 2 + large / current)
        edge = current * full / 2
        self.assertAlmostEqual(hand.steered(edge, current, gain, slope), full)

    def test_avalanche(self):
        cell = Subckt(TOY.replace(" y ", " spad "), "toy")
        spad = hand.Spad(150, 1.0, 2000)
        step = hand.avalanche(cell, spad, 1.2)
        expected = 2000 * step.load * 1e-15 * math.log(1 / 0.4) * 1e9
        self.assertAlmostEqual(step.delay, expected)
        with self.assertRaises(MeasureError):
            hand.avalanche(cell, hand.Spad(150, 0.5, 2000), 1.2)


# INPUTS
class Inputs(unittest.TestCase):
    def test_drive_reads(self):
        drive = hand.Drive(drive_text())
        card = Subckt(TOY, "toy").find("XN1")
        self.assertEqual(drive.vdd, 1.2)
        self.assertAlmostEqual(drive.current(card, "output", 0.65), 1e-4)
        self.assertAlmostEqual(drive.gate_voltage(card, 1e-4 * math.exp(-0.3 / 0.05)), 0.9)
        self.assertAlmostEqual(drive.transconductance(card, 1e-5), 1e-5 / 0.05, places=8)

    def test_drive_garbled_fails(self):
        for text in (drive_text().replace("output 0.500", "output zero"),
                     drive_text().replace("vdd 1.2\n", ""),
                     drive_text().replace("nfet 1 0.15 output 0.500", "nfet 1 0.15 output 0.400"),
                     drive_text().replace("nfet 1 0.15 output 1.200", "nfet 1 0.15 output 1.100"),
                     drive_text().replace("pfet 1 0.15 output 0.300 5.000000e-05",
                                          "pfet 1 0.15 output 0.300 0"),
                     "# nothing\n"):
            with self.subTest(text=text[:40]):
                with self.assertRaises(MeasureError):
                    hand.Drive(text)

    def test_drive_missing_device_fails(self):
        drive = hand.Drive("\n".join(["vdd 1.2"] + flat("nfet", 1, 0.15, 1e-4)))
        card = Subckt(TOY, "toy").find("XP1")
        with self.assertRaises(MeasureError):
            drive.current(card, "output", 0.6)

    def test_drive_off_the_curve_fails(self):
        drive = hand.Drive(drive_text())
        card = Subckt(TOY, "toy").find("XN1")
        with self.assertRaises(MeasureError):
            drive.current(card, "output", 1.3)
        with self.assertRaises(MeasureError):
            drive.gate_voltage(card, 1.0)

    def test_spad_model(self):
        spad = hand.spad_model(SPAD_MODEL)
        self.assertAlmostEqual(spad.capacitance, 150)
        self.assertEqual((spad.excess, spad.resistance), (1.0, 2000))
        self.assertAlmostEqual(hand.spad_model(SPAD_MODEL.replace("/2000", "/2k")).resistance, 2000)

    def test_spad_model_parameters(self):
        text = (SPAD_MODEL.replace("150f", "{cj}").replace("1.0 - v(anode)", "{vov} - v(anode)")
                .replace("/2000", "/{ rav }").replace(".ends", ".param cj=200f vov=0.9\n+ rav=3k\n.ends"))
        spad = hand.spad_model(text)
        self.assertAlmostEqual(spad.capacitance, 200)
        self.assertEqual((spad.excess, spad.resistance), (0.9, 3000))

    def test_spad_model_parameter_without_default(self):
        text = SPAD_MODEL.replace("150f", "{cj}").replace(".ends", ".param vov=0.9\n.ends")
        with self.assertRaisesRegex(NetlistError, "parameter cj has no default"):
            hand.spad_model(text)

    def test_spad_model_garbled_fails(self):
        for text in (SPAD_MODEL.replace("Cj anode vss 150f m=1\n", ""),
                     SPAD_MODEL.replace("max(1.0 - v(anode), 0)/2000", "(1.0 - v(anode))/2000"),
                     SPAD_MODEL.replace(".subckt spad_model", ".subckt nokit")):
            with self.subTest(text=text[:60]):
                with self.assertRaises((NetlistError, MeasureError)):
                    hand.spad_model(text)

    def test_recorded_garbled_fails(self):
        text = RECORDED.read_text()
        for broken in (text.replace(measure.END_MARK, ""),
                       "\n".join(line for line in text.splitlines() if not line.startswith("t_rearm")),
                       text.replace("t_trip = ", "t_trip = x")):
            with self.subTest(text=broken[-40:]):
                with self.assertRaises(MeasureError):
                    hand.simulated(measure.parse(broken, STOP, measure.TIMES + measure.CROSSING))


if __name__ == "__main__":
    unittest.main()
