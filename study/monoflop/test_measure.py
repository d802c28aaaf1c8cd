import math
import unittest

import hand
import measure
from measure import FAILED, MeasureError, Outcome

STOP = 600e-9

TRIPPED = """
Circuit: * monoflop dead time

No. of Data Rows : 6035
t_event             =  5.005000e-08
t_busy              =  5.146709e-08
t_trip              =  9.551158e-08
t_rearm             =  9.984971e-08
ramp_trip           =  7.100000e-01
spad_peak           =  1.247401e+00 at=  9.650000e-08
busy_end            =  1.731989e-06 from=  5.980000e-07 to=  6.000000e-07
vref                =  7.999995e-01
vbias               =  5.883360e-01
vbias_peak          =  6.188000e-01 at=  5.210000e-08
t_cross             =  8.857177e-08
t_upper             =  6.200000e-08
t_lower             =  8.000000e-08
i_ramp              =  1.078413e-06 from=  6.200000e-08 to=  8.000000e-08
vbias_ramp          =  6.052302e-01 from=  6.200000e-08 to=  8.000000e-08
t_end = 6.000000e-07
monoflop_end
"""

HELD = """
t_event             =  5.005000e-08
t_busy              =  5.146709e-08
 meas tran t_trip when v(xcell.trip_b)=0.5 fall=1 from=50n failed!
 meas tran t_rearm when v(spad)=0.1 fall=1 from=50n failed!
 meas tran ramp_trip find v(xcell.ramp) when v(xcell.trip_b)=0.5 fall=1 from=50n failed!
spad_peak           =  1.000000e+00 at=  6.000000e-08
busy_end            =  1.000000e+00 from=  5.980000e-07 to=  6.000000e-07
vref                =  5.000000e-01
vbias               =  5.883360e-01
vbias_peak          =  6.188000e-01 at=  5.210000e-08
t_end = 6.000000e-07
monoflop_end
"""

EXTRA = measure.TIMES + measure.CROSSING


def outcome(dead):
    return Outcome("ok", dead)


class Parse(unittest.TestCase):
    def test_tripped(self):
        values = measure.parse(TRIPPED, STOP, EXTRA)
        self.assertAlmostEqual(values["t_rearm"], 9.984971e-08)
        self.assertAlmostEqual(values["spad_peak"], 1.247401)
        self.assertAlmostEqual(measure.classify(values, 1.2).dead, 49.79971)

    def test_no_trip(self):
        values = measure.parse(HELD, STOP)
        self.assertIs(values["t_rearm"], FAILED)
        result = measure.classify(values, 1.0)
        self.assertFalse(result.ok)
        self.assertEqual(str(result), "no trip")

    def test_no_rearm_with_latch_released(self):
        values = measure.parse(HELD.replace("busy_end            =  1.000000e+00",
                                            "busy_end            =  1.000000e-06"), STOP)
        self.assertEqual(measure.classify(values, 1.0).status, "no re-arm")

    def test_set_again(self):
        values = measure.parse(TRIPPED.replace("1.731989e-06 from", "1.190000e+00 from"), STOP, EXTRA)
        self.assertEqual(measure.classify(values, 1.2).status, "set again")

    def test_no_event(self):
        values = measure.parse(TRIPPED.replace("1.247401e+00", "1.000000e-03"), STOP, EXTRA)
        self.assertEqual(measure.classify(values, 1.2).status, "no event")

    def test_empty_output_fails(self):
        with self.assertRaises(MeasureError):
            measure.parse("", STOP)

    def test_missing_end_mark_fails(self):
        with self.assertRaises(MeasureError):
            measure.parse(TRIPPED.replace("monoflop_end", ""), STOP, EXTRA)

    def test_missing_measure_fails(self):
        text = "\n".join(line for line in TRIPPED.splitlines() if not line.startswith("t_rearm"))
        with self.assertRaises(MeasureError):
            measure.parse(text, STOP, EXTRA)

    def test_missing_crossing_fails_for_a_differential_deck(self):
        text = "\n".join(line for line in TRIPPED.splitlines() if not line.startswith("t_cross"))
        measure.parse(text, STOP)
        with self.assertRaises(MeasureError):
            measure.parse(text, STOP, EXTRA)

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            measure.parse(TRIPPED.replace("9.984971e-08", "9.98#971e-08"), STOP, EXTRA)

    def test_repeated_measure_fails(self):
        with self.assertRaises(MeasureError):
            measure.parse(TRIPPED + "t_rearm = 1e-7\n", STOP, EXTRA)

    def test_failed_required_measure_fails(self):
        text = TRIPPED.replace("vref                =  7.999995e-01",
                               " meas tran vref find v(vref_dead) at=50n failed!")
        with self.assertRaises(MeasureError):
            measure.parse(text, STOP, EXTRA)

    def test_short_transient_fails(self):
        with self.assertRaises(MeasureError):
            measure.parse(TRIPPED.replace("t_end = 6.000000e-07", "t_end = 4.100000e-07"), STOP, EXTRA)

    def test_rearm_before_event_fails(self):
        values = measure.parse(TRIPPED.replace("9.984971e-08", "4.000000e-08"), STOP, EXTRA)
        with self.assertRaises(MeasureError):
            measure.classify(values, 1.2)


class Phases(unittest.TestCase):
    def test_steps_add_up_to_dead_time(self):
        values = measure.parse(TRIPPED, STOP, EXTRA)
        steps = hand.phases(values)
        self.assertAlmostEqual(steps["start"], 1.41709)
        self.assertAlmostEqual(steps["ramp"], 37.10468)
        self.assertAlmostEqual(steps["comparator"], 6.93981)
        self.assertAlmostEqual(steps["rearm"], 4.33813)
        self.assertAlmostEqual(sum(steps.values()), measure.classify(values, 1.2).dead)

    def test_failed_crossing_fails(self):
        values = measure.parse(TRIPPED.replace("t_cross             =  8.857177e-08",
                                               " meas tran t_cross when v(xcell.ramp)=v(vref_dead) failed!"),
                               STOP, EXTRA)
        with self.assertRaises(MeasureError):
            hand.phases(values)

    def test_missing_busy_fails(self):
        values = measure.parse(TRIPPED, STOP, EXTRA)
        del values["t_busy"]
        with self.assertRaises(MeasureError):
            hand.phases(values)

    def test_out_of_order_fails(self):
        values = measure.parse(TRIPPED.replace("8.857177e-08", "9.600000e-08"), STOP, EXTRA)
        with self.assertRaises(MeasureError):
            hand.phases(values)


class Threshold(unittest.TestCase):
    def test_found(self):
        text = "threshold           =  5.961462e-01\nmonoflop_end\n"
        self.assertAlmostEqual(measure.threshold(text, 1.2), 0.5961462)

    def test_failed(self):
        text = " meas dc threshold when v(trip)=v(ramp) failed!\nmonoflop_end\n"
        with self.assertRaises(MeasureError):
            measure.threshold(text, 1.2)

    def test_outside_supply(self):
        with self.assertRaises(MeasureError):
            measure.threshold("threshold = 1.3\nmonoflop_end\n", 1.2)

    def test_missing(self):
        with self.assertRaises(MeasureError):
            measure.threshold("monoflop_end\n", 1.2)

    def test_garbled(self):
        with self.assertRaises(MeasureError):
            measure.threshold("threshold = 0.5.9\nmonoflop_end\n", 1.2)


class Limits(unittest.TestCase):
    def test_just_past_each_limit(self):
        self.assertTrue(measure.outside(32.49))
        self.assertFalse(measure.outside(32.5))
        self.assertFalse(measure.outside(67.5))
        self.assertTrue(measure.outside(67.51))


class Summarize(unittest.TestCase):
    def test_ratio_and_count(self):
        summary = measure.summarize([("a", outcome(40.0)), ("b", outcome(60.0)), ("c", outcome(67.6))])
        self.assertAlmostEqual(summary.ratio, 67.6 / 40.0)
        self.assertEqual(summary.outside, 1)
        self.assertEqual(summary.failures, 0)

    def test_picks_in_either_order(self):
        for points in ([("short", outcome(35.0)), ("long", outcome(61.0))],
                       [("long", outcome(61.0)), ("short", outcome(35.0))]):
            summary = measure.summarize(points)
            self.assertEqual(summary.least_point, "short")
            self.assertEqual(summary.greatest_point, "long")
            self.assertEqual(summary.least, 35.0)
            self.assertEqual(summary.greatest, 61.0)

    def test_failure_counts_outside_and_spoils_ratio(self):
        summary = measure.summarize([("a", outcome(50.0)), ("b", Outcome("no trip"))])
        self.assertEqual(summary.failures, 1)
        self.assertEqual(summary.outside, 1)
        self.assertTrue(math.isinf(summary.ratio))

    def test_all_failed(self):
        summary = measure.summarize([("a", Outcome("run failed"))])
        self.assertIsNone(summary.least)
        self.assertEqual(summary.outside, 1)

    def test_nothing_to_summarize_fails(self):
        with self.assertRaises(MeasureError):
            measure.summarize([])


class Centre(unittest.TestCase):
    def test_linear(self):
        width, tried = measure.centre(lambda w: 10 * w - 10, 49.8, 5.2, 5.6, grid=0.005)
        self.assertAlmostEqual(width, 5.98, places=6)
        self.assertLessEqual(len(tried), 4)

    def test_first_guess_accepted(self):
        width, tried = measure.centre(lambda w: 49.85, 49.8, 5.2, 5.6, grid=0.005)
        self.assertEqual((width, len(tried)), (5.2, 1))

    def test_flat_response_fails(self):
        with self.assertRaises(MeasureError):
            measure.centre(lambda w: 30.0, 49.8, 5.2, 5.6, grid=0.005)

    def test_step_response_stalls(self):
        with self.assertRaises(MeasureError):
            measure.centre(lambda w: 40 + (w > 5.3) * 30, 49.8, 5.2, 5.6, grid=0.005)

    def test_count_limit(self):
        with self.assertRaises(MeasureError):
            measure.centre(lambda w: 40 + 100 * (w - 5.2) ** 2, 49.8, 5.2, 5.6, grid=0.005, count=3)


if __name__ == "__main__":
    unittest.main()
