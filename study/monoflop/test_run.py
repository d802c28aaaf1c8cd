import os
import unittest
from unittest import mock

import run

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

    def test_pdk_root_required(self):
        with mock.patch.dict(os.environ, clear=True):
            with self.assertRaises(SystemExit):
                run.deck("differential", POINT, 6.2)


if __name__ == "__main__":
    unittest.main()
