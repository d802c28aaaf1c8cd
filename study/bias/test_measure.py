import unittest

import measure
from bench import END_MARK


def output(*lines, end=True):
    return "\n".join(list(lines) + ([END_MARK] if end else [])) + "\n"


class Read(unittest.TestCase):
    def test_number(self):
        self.assertEqual(measure.read(output("t_rearm             =  9.29e-08"), "t_rearm"), 9.29e-08)

    def test_failed_measure_is_none(self):
        text = output(" meas tran t_rearm when v(spad)=0.1 fall=1 from=52n failed!")
        self.assertIsNone(measure.read(text, "t_rearm"))

    def test_missing(self):
        with self.assertRaisesRegex(measure.MeasureError, "t_rearm missing"):
            measure.read(output("t_event = 5e-08"), "t_rearm")

    def test_repeated(self):
        with self.assertRaisesRegex(measure.MeasureError, "more than once"):
            measure.read(output("t_rearm = 1e-07", "t_rearm = 2e-07"), "t_rearm")

    def test_failed_and_found(self):
        text = output("t_rearm = 1e-07", " meas tran t_rearm when v(spad)=0.1 fall=1 failed!")
        with self.assertRaisesRegex(measure.MeasureError, "more than once"):
            measure.read(text, "t_rearm")

    def test_garbled(self):
        with self.assertRaisesRegex(measure.MeasureError, "cannot read"):
            measure.read(output("t_rearm = 9.2x-08"), "t_rearm")

    def test_prefix_is_another_figure(self):
        with self.assertRaisesRegex(measure.MeasureError, "vref missing"):
            measure.read(output("vref_before = 0.8"), "vref")


class Parse(unittest.TestCase):
    def test_complete(self):
        values = measure.parse(output("t_end = 2e-07", "t_rearm = 9e-08"), 200e-9, ("t_rearm",))
        self.assertEqual(values, {"t_rearm": 9e-08})

    def test_no_end_mark(self):
        with self.assertRaisesRegex(measure.MeasureError, "ends before the measures"):
            measure.parse(output("t_end = 2e-07", end=False), 200e-9, ())

    def test_short_transient(self):
        with self.assertRaisesRegex(measure.MeasureError, "stopped at"):
            measure.parse(output("t_end = 1.99e-07"), 200e-9, ())

    def test_transient_just_inside(self):
        self.assertEqual(measure.parse(output("t_end = 1.9999e-07"), 200e-9, ()), {})

    def test_end_missing(self):
        with self.assertRaisesRegex(measure.MeasureError, "t_end missing"):
            measure.parse(output("t_rearm = 9e-08"), 200e-9, ("t_rearm",))

    def test_operating_point(self):
        self.assertEqual(measure.parse(output("t_end = 0", "vdd_current = 1e-05"), 0, ("vdd_current",)),
                         {"vdd_current": 1e-05})


if __name__ == "__main__":
    unittest.main()
