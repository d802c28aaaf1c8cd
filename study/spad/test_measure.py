import math
import tempfile
import unittest
from pathlib import Path

import measure
import run
from measure import Failed, MeasureError, Row

PRINTED = """
Circuit: * SPAD study, ss_cold, cj 150 fF, vov 1 V, rav 2 kOhm

t_event             =  1.000500e-07
event_to_hit_ns = 2.0849000000e+00
dead_time_ns = 3.9693000000e+01
idle_current_ua = 3.8427880000e-03
reset_clears_hit = 1.0000000000e+00
event_in_reset_ignored = 1.0000000000e+00
anode_drop_mv = 2.8870000000e-01
set_pulse_ns = 2.5043000000e+00
second_event_ignored = 1.0000000000e+00
afterpulse_dead_time_ns = 3.3430400000e+01
late_event_to_hit_ns = 2.0611000000e+00
spad_study_end
"""

# The re-arm never pulls the anode below vdd/10, so both dead times and the
# second-event flag that need t_rearm are not printed.
NOT_REARMED = """
event_to_hit_ns = 2.0849000000e+00
 meas tran t_rearm when v(spad)=0.1 fall=1 from=1.02e-07 failed!
idle_current_ua = 3.8427880000e-03
reset_clears_hit = 1.0000000000e+00
event_in_reset_ignored = 1.0000000000e+00
set_pulse_ns = 2.5043000000e+00
 meas tran t_rearm_second when v(spad)=0.1 fall=1 from=1.02e-07 failed!
 meas tran t_rearm_after when v(spad)=0.1 fall=1 from=1.377e-07 failed!
spad_study_end
"""

DEAD = Row("dead_time", "dead_time_ns", 32.5, 67.5, None, "ns")
HIT = Row("event_to_hit", "event_to_hit_ns", None, 4, None, "ns")
FLAG = Row("second_event_ignored", "second_event_ignored", 1, None, None, "flag")
IDLE = Row("idle_current", "idle_current_ua", None, 1, ("ff_hot",), "uA")


def figures(**changes):
    values = measure.parse(PRINTED)
    values.update(changes)
    return values


class Parse(unittest.TestCase):
    def test_printed(self):
        values = measure.parse(PRINTED)
        self.assertEqual(values["event_to_hit_ns"], 2.0849)
        self.assertEqual(values["afterpulse_dead_time_ns"], 33.4304)
        self.assertEqual(set(values), set(measure.FIGURES))

    def test_missing_figure(self):
        text = PRINTED.replace("dead_time_ns = 3.9693000000e+01\n", "")
        with self.assertRaisesRegex(MeasureError, "dead_time_ns missing"):
            measure.parse(text)

    def test_garbled_figure(self):
        text = PRINTED.replace("3.9693000000e+01", "3.96930e+0l")
        with self.assertRaisesRegex(MeasureError, "dead_time_ns: cannot read '3.96930e\\+0l'"):
            measure.parse(text)

    def test_empty_value(self):
        with self.assertRaisesRegex(MeasureError, "anode_drop_mv: cannot read ''"):
            measure.parse(PRINTED.replace("2.8870000000e-01", ""))

    def test_not_a_number(self):
        with self.assertRaisesRegex(MeasureError, "set_pulse_ns: cannot read 'nan'"):
            measure.parse(PRINTED.replace("2.5043000000e+00", "nan"))

    def test_infinite(self):
        with self.assertRaisesRegex(MeasureError, "set_pulse_ns: cannot read 'inf'"):
            measure.parse(PRINTED.replace("2.5043000000e+00", "inf"))

    def test_printed_twice(self):
        text = PRINTED.replace("spad_study_end", "event_to_hit_ns = 2.1\nspad_study_end")
        with self.assertRaisesRegex(MeasureError, "event_to_hit_ns printed more than once"):
            measure.parse(text)

    def test_cut_off(self):
        with self.assertRaisesRegex(MeasureError, "ends before the figures"):
            measure.parse(PRINTED.replace("spad_study_end", ""))

    def test_empty_output(self):
        with self.assertRaisesRegex(MeasureError, "ends before the figures"):
            measure.parse("")

    def test_failed_measure(self):
        values = measure.parse(NOT_REARMED)
        self.assertIsInstance(values["dead_time_ns"], Failed)
        self.assertIsInstance(values["second_event_ignored"], Failed)
        self.assertEqual(values["event_to_hit_ns"], 2.0849)

    def test_failed_figure_misses(self):
        values = measure.parse(NOT_REARMED)
        found = measure.misses({"ff_hot_low": values}, [DEAD, HIT])
        self.assertEqual([str(miss) for miss in found], ["dead_time failed at ff_hot_low"])


class Limits(unittest.TestCase):
    def test_just_above_maximum(self):
        self.assertFalse(HIT.holds(4.001))
        self.assertTrue(HIT.holds(3.999))

    def test_just_below_minimum(self):
        self.assertFalse(DEAD.holds(32.499))
        self.assertTrue(DEAD.holds(32.501))

    def test_just_above_window(self):
        self.assertFalse(DEAD.holds(67.501))
        self.assertTrue(DEAD.holds(67.499))

    def test_flag(self):
        self.assertFalse(FLAG.holds(0))
        self.assertTrue(FLAG.holds(1))

    def test_margin_nearer_limit(self):
        self.assertAlmostEqual(DEAD.margin(35.0), 2.5 / 32.5)
        self.assertAlmostEqual(DEAD.margin(62.5), 5 / 67.5)
        self.assertAlmostEqual(DEAD.margin(30.0), -2.5 / 32.5)
        self.assertAlmostEqual(HIT.margin(3.0), 0.25)
        self.assertEqual(DEAD.margin(Failed(["t_rearm"])), -math.inf)

    def test_flag_margin(self):
        self.assertEqual(FLAG.margin(1), math.inf)
        self.assertEqual(FLAG.margin(0), -math.inf)

    def test_flag_never_tightest(self):
        results = {"tt": figures(event_to_hit_ns=3.5, dead_time_ns=50)}
        self.assertEqual(measure.tightest(results, [FLAG, HIT, DEAD])[1].name, "event_to_hit")

    def test_row_at_its_corners_only(self):
        found = measure.misses({"ff_hot_low": figures(idle_current_ua=2.0)}, [IDLE])
        self.assertEqual(found, [])
        found = measure.misses({"ff_hot": figures(idle_current_ua=2.0)}, [IDLE])
        self.assertEqual([str(miss) for miss in found], ["idle_current 2 at ff_hot"])

    def test_excused_pair(self):
        results = {"ff_hot_low": figures(dead_time_ns=31.8), "ss_cold": figures(dead_time_ns=31.8)}
        found = measure.misses(results, [DEAD], {("dead_time", "ff_hot_low")})
        self.assertEqual([str(miss) for miss in found], ["dead_time 31.8 at ss_cold"])


class Tightest(unittest.TestCase):
    def test_first_corner_tighter(self):
        results = {"ss_cold": figures(event_to_hit_ns=3.9), "ss_hot": figures(event_to_hit_ns=3.5)}
        margin, row, corner = measure.tightest(results, [HIT])
        self.assertEqual(corner, "ss_cold")
        self.assertAlmostEqual(margin, 0.025)

    def test_second_corner_tighter(self):
        results = {"ss_cold": figures(event_to_hit_ns=3.5), "ss_hot": figures(event_to_hit_ns=3.9)}
        self.assertEqual(measure.tightest(results, [HIT])[2], "ss_hot")

    def test_first_row_tighter(self):
        results = {"tt": figures(event_to_hit_ns=3.9, dead_time_ns=50)}
        self.assertEqual(measure.tightest(results, [HIT, DEAD])[1].name, "event_to_hit")

    def test_second_row_tighter(self):
        results = {"tt": figures(event_to_hit_ns=2.0, dead_time_ns=33)}
        self.assertEqual(measure.tightest(results, [HIT, DEAD])[1].name, "dead_time")

    def test_nothing_applies(self):
        with self.assertRaisesRegex(MeasureError, "no row applies"):
            measure.tightest({"tt": figures()}, [IDLE])


class Edges(unittest.TestCase):
    def test_bracket(self):
        points = [(1, False), (2, True), (3, True), (4, True), (5, False)]
        self.assertEqual(measure.bracket(points, 3), ((2, 1), (4, 5)))

    def test_bracket_grid_ends_inside(self):
        points = [(1, True), (2, True), (3, False)]
        self.assertEqual(measure.bracket(points, 1), ((1, None), (2, 3)))

    def test_bracket_stops_at_first_miss(self):
        points = [(1, True), (2, False), (3, True), (4, True)]
        self.assertEqual(measure.bracket(points, 3), ((3, 2), (4, None)))

    def test_bracket_nominal_fails(self):
        with self.assertRaisesRegex(MeasureError, "nominal value 2 fails"):
            measure.bracket([(1, True), (2, False)], 2)

    def test_bracket_nominal_missing(self):
        with self.assertRaisesRegex(MeasureError, "not on the grid"):
            measure.bracket([(1, True), (3, True)], 2)

    def test_bracket_unsorted(self):
        with self.assertRaisesRegex(MeasureError, "rise strictly"):
            measure.bracket([(2, True), (1, True)], 2)

    def test_bisect_rising_edge(self):
        good, bad, tried = measure.bisect(lambda value: value <= 3.3, 2.0, 4.0, 0.1)
        self.assertLessEqual(good, 3.3)
        self.assertGreater(bad, 3.3)
        self.assertLessEqual(bad - good, 0.1)

    def test_bisect_falling_edge(self):
        good, bad, _ = measure.bisect(lambda value: value >= 0.72, 1.0, 0.6, 0.01)
        self.assertGreaterEqual(good, 0.72)
        self.assertLess(bad, 0.72)

    def test_bisect_geometric(self):
        good, bad, tried = measure.bisect(lambda value: value <= 5000, 2000, 16000, 1.05, geometric=True)
        self.assertLessEqual(good, 5000)
        self.assertGreater(bad, 5000)
        self.assertLessEqual(bad / good, 1.05)
        self.assertAlmostEqual(tried[0][0], math.sqrt(2000 * 16000))

    def test_bisect_too_few_runs(self):
        with self.assertRaisesRegex(MeasureError, "edge not within"):
            measure.bisect(lambda value: value <= 3.3, 2.0, 4.0, 0.001, count=3)


class Tables(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "limits.toml"
        path.write_text(text)
        return path

    def test_rows_of_the_project(self):
        table = measure.rows(run.LIMITS, run.CONFIG)
        names = [row.name for row in table]
        self.assertIn("event_to_hit", names)
        self.assertIn("anode_hold", names)
        self.assertNotIn("event_in_reset_mismatch", names)
        self.assertNotIn("hitor_fall", names)

    def test_corners_of_the_project(self):
        found = {corner.name: corner for corner in measure.corners(run.LIMITS)}
        self.assertEqual(len(found), 7)
        self.assertEqual((found["ff_hot_low"].res, found["ff_hot_low"].cap), ("low", "low"))
        self.assertEqual(found["tt"].res, "typical")

    def test_unknown_figure(self):
        path = self.write('[[spec]]\nname = "x"\nfigure = "pixel.nokit_ns"\nmax = 1\n')
        with self.assertRaisesRegex(MeasureError, "reads pixel.nokit_ns"):
            measure.rows(path)

    def test_no_limit(self):
        path = self.write('[[spec]]\nname = "x"\nfigure = "pixel.dead_time_ns"\n')
        with self.assertRaisesRegex(MeasureError, "row x has no limit"):
            measure.rows(path)

    def test_no_rows(self):
        path = self.write('[[spec]]\nname = "x"\nfigure = "column.read_errors"\nmax = 0\n')
        with self.assertRaisesRegex(MeasureError, "no pixel rows"):
            measure.rows(path)

    def test_garbled_table(self):
        path = self.write('[[spec]\nname = "x"\n')
        with self.assertRaisesRegex(MeasureError, "limits.toml"):
            measure.rows(path)

    def test_corner_without_supply(self):
        path = self.write('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
        with self.assertRaisesRegex(MeasureError, "corner tt lacks 'vdd'"):
            measure.corners(path)


class Deck(unittest.TestCase):
    BENCH = """** sch_path: pixel.sch
xdut spad vbias_dead vref_dead reset row_sel row_sel_b hitor data_b vdd_cell 0 readout_cell
xspad spad event 0 spad_model
**** begin user architecture code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.2
.control
meas tran t_armed when v(spad)=0.9 fall=1 from={t_first+2n}
.endc
**** end user architecture code
.subckt readout_cell spad vbias_dead vref_dead reset row_sel row_sel_b hitor data_b vdd vss
XM1 a b c d nfet
.ends
.subckt bias_mirror ibias_dead vbias_dead vref_dead vdd vss
XM2 a b c d pfet
.ends
.subckt spad_model anode event vss
Cj anode vss {cj} m=1
.ends
.end
"""

    def test_body(self):
        body = run.bench_body(self.BENCH)
        self.assertNotIn(".subckt readout_cell", body)
        self.assertNotIn(".subckt bias_mirror", body)
        self.assertIn(".subckt spad_model", body)
        self.assertNotIn(".lib", body)
        self.assertNotIn(".param vdd", body)
        self.assertIn("xspad spad event 0 spad_model cj={spad_cj} vov={spad_vov} rav={spad_rav}", body)
        self.assertIn("echo spad_study_end\n.endc", body)

    def cell(self, text=".subckt readout_cell spad vss\n.ends\n"):
        path = Path(tempfile.mkdtemp()) / "readout_cell.spice"
        path.write_text(text)
        return path

    def test_armed_level_follows_excess_bias(self):
        corner = measure.Corner("tt", "tt", 1.2, 27)
        point = {"cj": 200e-15, "vov": 0.8, "rav": 4000.0}
        text = run.deck(corner, point, [self.cell()], run.bench_body(self.BENCH))
        self.assertIn("meas tran t_armed when v(spad)=0.7 fall=1", text)
        self.assertIn(".param spad_cj=2e-13 spad_vov=0.8 spad_rav=4000", text)
        self.assertIn(".temp 27", text)

    def test_changed_cell_changes_deck(self):
        corner = measure.Corner("tt", "tt", 1.2, 27)
        body = run.bench_body(self.BENCH)
        path = self.cell()
        before = run.deck(corner, run.NOMINAL, [path], body)
        path.write_text(".subckt readout_cell spad vss\nR1 spad vss 1G\n.ends\n")
        self.assertNotEqual(run.deck(corner, run.NOMINAL, [path], body), before)

    def test_no_spad_instance(self):
        with self.assertRaisesRegex(MeasureError, "SPAD instance found 0 times"):
            run.bench_body(self.BENCH.replace("xspad spad event 0 spad_model\n", ""))

    def test_instance_with_parameters(self):
        with self.assertRaisesRegex(MeasureError, "SPAD instance found 0 times"):
            run.bench_body(self.BENCH.replace("spad_model\n", "spad_model cj=200f\n", 1))

    def test_no_armed_level(self):
        with self.assertRaisesRegex(MeasureError, "armed level found 0 times"):
            run.bench_body(self.BENCH.replace("v(spad)=0.9", "v(spad)=0.8"))

    def test_cell_missing(self):
        text = self.BENCH.replace(".subckt bias_mirror", ".subckt other_mirror")
        with self.assertRaisesRegex(MeasureError, "subcircuit bias_mirror found 0 times"):
            run.bench_body(text)


class Box(unittest.TestCase):
    def test_linear(self):
        self.assertAlmostEqual(run.shrunk("vov", 0.7, 0.5), 0.85)
        self.assertAlmostEqual(run.shrunk("vov", 1.1, 0.0), 1.0)

    def test_ratio(self):
        self.assertAlmostEqual(run.shrunk("rav", 8000.0, 0.5), 4000.0)
        self.assertAlmostEqual(run.shrunk("cj", 600e-15, 1.0), 600e-15)


class Beyond(unittest.TestCase):
    def test_downward_nearest_first(self):
        tried = []

        def passes(value):
            tried.append(value)
            return value > 40e-15

        self.assertEqual(run.beyond("cj", 59e-15, 62e-15, passes), (50e-15, 25e-15))
        self.assertEqual(tried, [50e-15, 25e-15])

    def test_upward(self):
        self.assertEqual(run.beyond("rav", 3000.0, 2000.0, lambda value: value < 10000), (8000.0, 16000.0))

    def test_grid_ends_inside(self):
        self.assertEqual(run.beyond("vov", 1.06, 1.0, lambda value: True), (1.2, None))


class Variant(unittest.TestCase):
    CELL = """.subckt readout_cell spad vss
XMrea spad rearm vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XMo3 arm_late hold vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42 nf=1
.ends
"""

    def test_width(self):
        text = run.edited(self.CELL, [("XMrea", "W", "2")])
        self.assertIn("L=0.15 W=2 nf=1", text)
        self.assertIn("* W/nf * 0.29", text)
        self.assertIn("XMo3 arm_late hold vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42", text)

    def test_two_changes(self):
        text = run.edited(self.CELL, [("XMrea", "W", "2"), ("XMo3", "L", "4")])
        self.assertIn("L=4 W=0.42", text)
        self.assertIn("L=0.15 W=2", text)

    def test_continuation_kept(self):
        text = run.edited(self.CELL, [("XMrea", "mult", "2")])
        self.assertIn("+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=2 m=1", text)

    def test_missing_instance(self):
        with self.assertRaisesRegex(MeasureError, "0 instances named XMnokit"):
            run.edited(self.CELL, [("XMnokit", "W", "2")])

    def test_missing_key(self):
        with self.assertRaisesRegex(MeasureError, "XMo3: parameter mult found 0 times"):
            run.edited(self.CELL, [("XMo3", "mult", "2")])


if __name__ == "__main__":
    unittest.main()
