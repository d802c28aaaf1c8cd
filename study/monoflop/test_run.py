import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import hand
import measure
import run
from netlist import NetlistError
from test_measure import TRIPPED
from test_netlist import EXTRACTED_BIAS, EXTRACTED_CELL

POINT = ("tt", 1.2, 27, "nom")


class Deck(unittest.TestCase):
    def setUp(self):
        patch = mock.patch.dict(os.environ, {"PDK_ROOT": "/pdk"})
        patch.start()
        self.addCleanup(patch.stop)

    def test_bias_from_mirror(self):
        text = run.deck("differential", POINT, 6.2)
        self.assertIn("xbias ibias_dead vbias_dead vref_dead vdd vss bias_mirror", text)
        self.assertNotIn("vheld", text)
        self.assertIn("meas tran vbias_ramp avg v(vbias_dead)", text)
        self.assertIn("from=t_busy", text)

    def test_held_bias(self):
        text = run.deck("differential", POINT, 6.2, held=0.5883358)
        self.assertIn("xbias ibias_dead vbias_mirror vref_dead vdd vss bias_mirror", text)
        self.assertIn("vheld vbias_dead 0 0.588336", text)
        self.assertEqual(text.count(" vbias_dead "), 2)

    def test_inverter_has_no_crossing(self):
        text = run.deck("inverter", POINT, 4.9)
        self.assertNotIn("t_cross", text)
        self.assertIn("wcap=4.9", text)

    def test_held_run_has_its_own_folder(self):
        self.assertNotEqual(run.name("differential", POINT, 6.2), run.name("differential", POINT, 6.2, 0.588))
        self.assertTrue(run.name("differential", POINT, 6.2, 0.588).endswith("_held"))

    def test_every_variant_has_a_netlist_builder(self):
        self.assertEqual(set(run.VARIANTS), set(run.netlist.VARIANTS))
        self.assertLessEqual(set(run.DIFFERENTIAL), set(run.VARIANTS))

    def test_extracted_deck(self):
        source = run.Source("extracted", run.EXTRACTED, "x67")
        text = run.deck("differential", POINT, 6.2, source=source)
        self.assertIn("differential trip, extracted netlists", text.splitlines()[0])
        self.assertIn(f"{run.EXTRACTED}/netlist/differential.spice", text)
        self.assertIn("save all @m.xcell.x67.msky130_fd_pr__nfet_01v8_lvt[id]", text)
        self.assertIn("meas tran i_ramp avg @m.xcell.x67.", text)
        self.assertNotIn("xmt4", text)

    def test_schematic_deck_keeps_mt4(self):
        text = run.deck("differential", POINT, 6.2)
        self.assertIn("schematic netlists", text.splitlines()[0])
        self.assertEqual(text.count("@m.xcell.xmt4."), 2)

    def test_pdk_root_required(self):
        with mock.patch.dict(os.environ, clear=True):
            with self.assertRaises(SystemExit):
                run.deck("differential", POINT, 6.2)


class ExtractedInput(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        patch = mock.patch.object(run, "EXTRACTED", self.folder / "out")
        patch.start()
        self.addCleanup(patch.stop)

    def write(self, cell, bias):
        (self.folder / "readout_cell.spice").write_text(cell)
        (self.folder / "bias_mirror.spice").write_text(bias)

    def test_reads_and_copies(self):
        self.write(EXTRACTED_CELL, EXTRACTED_BIAS)
        paths, layout, bias = run.extracted_netlists(self.folder)
        self.assertEqual(layout.sink, "x67")
        self.assertEqual(bias, (1, 1))
        self.assertEqual((self.folder / "out" / "netlist" / "differential.spice").read_text(),
                         EXTRACTED_CELL + EXTRACTED_BIAS)

    def test_missing_file_fails(self):
        (self.folder / "readout_cell.spice").write_text(EXTRACTED_CELL)
        with self.assertRaises(SystemExit):
            run.extracted_netlists(self.folder)

    def test_empty_file_fails(self):
        self.write(EXTRACTED_CELL, "")
        with self.assertRaises(NetlistError):
            run.extracted_netlists(self.folder)


class Reference(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = Path(folder.name) / "reference.txt"
        cell = mock.Mock()
        cell.find.return_value.parameter.return_value = 6.2
        for target, value in (("netlists", (cell, None)), ("commit", ("abc1234", "as committed")),
                              ("hand_check", None)):
            patch = mock.patch.object(run, target, return_value=value)
            patch.start()
            self.addCleanup(patch.stop)

    def simulate(self, text):
        values = measure.parse(text, run.STOP * 1e-9, measure.TIMES + measure.CROSSING)
        return mock.patch.object(run, "simulate", return_value=(values, measure.classify(values, 1.2)))

    def test_written_figures_read_back(self):
        with self.simulate(TRIPPED):
            self.assertEqual(run.reference(self.path), 0)
        text = self.path.read_text()
        self.assertIn("run.py --reference", text)
        self.assertIn("commit abc1234", text)
        values = measure.parse(text, run.STOP * 1e-9, measure.TIMES + measure.CROSSING)
        self.assertAlmostEqual(hand.simulated(values)["dead"], 49.79971)

    def test_failed_measure_writes_nothing(self):
        failed = TRIPPED.replace("t_cross             =  8.857177e-08",
                                 " meas tran t_cross when v(xcell.ramp)=v(vref_dead) fall=1 failed!")
        with self.simulate(failed):
            with self.assertRaises(SystemExit):
                run.reference(self.path)
        self.assertFalse(self.path.exists())

    def test_no_trip_writes_nothing(self):
        with mock.patch.object(run, "simulate", return_value=({}, measure.Outcome("no trip"))):
            with self.assertRaises(SystemExit):
                run.reference(self.path)
        self.assertFalse(self.path.exists())


if __name__ == "__main__":
    unittest.main()
