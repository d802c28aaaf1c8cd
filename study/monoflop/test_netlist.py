import unittest

import hand
import netlist
from measure import MeasureError
from netlist import NetlistError

AREA = "ad='int((nf+1)/2) * W/nf * 0.29'\n+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' m=1"

CELL = f"""** sch_path: readout_cell.sch
.subckt readout_cell spad vbias_dead vref_dead reset row_sel row_sel_b hitor data_b vdd vss
*.PININFO spad:B vdd:B vss:B
XMt1 t_1 busy vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1.5 nf=1 {AREA}
XMt2 ramp busy t_1 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1.5 nf=1 {AREA}
XMt3 ramp busy ramp_s vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 {AREA}
XMt4 ramp_s vbias_dead vss vss sky130_fd_pr__nfet_01v8_lvt L=6 W=2 nf=1 {AREA}
XCcap ramp vss sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2 MF=1 m=1
XMc1 cmp_d ramp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 {AREA}
XMc2 cmpo vref_dead tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 {AREA}
XMc3 cmp_d cmp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3 nf=1 {AREA}
XMc4 cmpo cmp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=3 nf=1 {AREA}
XMc5 tail busy tail_s vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 {AREA}
XMc6 tail_s vbias_dead vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=2 nf=1 {AREA}
XMc7 cmpo busy vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 {AREA}
XMc8 trip cmpo vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.84 nf=1 {AREA}
XMc9 trip cmpo vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 {AREA}
XMc10 trip_b trip vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 {AREA}
XMc11 trip_b trip vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 {AREA}
.ends
"""

BIAS = f"""** sch_path: bias_mirror.sch
.subckt bias_mirror ibias_dead vbias_dead vref_dead vdd vss
XMvt vref_dead vref_dead vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 {AREA}
XMvm div_m div_m vref_dead vref_dead sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 {AREA}
XMvb vss vss div_m div_m sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 {AREA}
.ends
"""

PARAMETERS = """.param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
"""


EXTRACTED_CELL = """* readout_cell, extracted by Magic
.subckt readout_cell spad vbias_dead vref_dead reset row_sel row_sel_b hitor data_b vdd vss
X29 ramp_s__a_2813_3175t0 busy__label2xt11 ramp__label3xt0 vss__label11xt34 sky130_fd_pr__nfet_01v8_lvt ad=0.3375 pd=2.375 as=0.3 ps=2.6 w=1 l=0.15
X28 vss__label11xt40 vbias_dead__label5xt1 tail_s vss__label11xt39 sky130_fd_pr__nfet_01v8_lvt ad=0.63 pd=4.63 as=0.2875 ps=2.325 w=2 l=1.5
X66 ramp__label3xt2 vss__label11xt43 sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2
X67 vss__label11xt38 vbias_dead__label5xt0 ramp_s vss__label11xt37 sky130_fd_pr__nfet_01v8_lvt ad=0.73 pd=4.73 as=0.3375 ps=2.375 w=2 l=6
X15 vdd__label10xt23 trip trip_b__a_2909_787t1 vdd__label10xt22 sky130_fd_pr__pfet_01v8_lvt ad=0.1323 pd=1.47 as=0.1323 ps=1.47 w=0.42 l=0.35
Rw84 ramp ramp__label3xn3 4.60347
Rw86 ramp__label3xn3 ramp__label3xt2 7.33108
Rw90 ramp__label3xn3 ramp__label3xt0 113.331
Rw97 busy busy__label2xt11 12.5
Rw98 trip_b trip_b__a_2909_787t1 8.1
Cw0 ramp__label3xn3 vss 2.1e-16
Cw1 busy__label2xt11 ramp__label3xt0 1.3e-17
.ends
"""

EXTRACTED_BIAS = """* bias_mirror, extracted by Magic
.subckt bias_mirror ibias_dead vbias_dead vref_dead vdd vss
X4 vbias_dead__label4xt5 vbias_dead__label4xt4 vss__label3xt1 vss__label3xt0 sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=6
Rw6 vbias_dead vbias_dead__label4xn5 1.33448
Cw3 vbias_dead vss 4.2e-16
.ends
"""


def cards(text, name):
    return {card.name: card for card in netlist.Subckt(text, name).cards}


class Variants(unittest.TestCase):
    def test_differential_unchanged(self):
        cell, bias = netlist.build("differential", CELL, BIAS)
        self.assertEqual(cards(cell, "readout_cell").keys(), cards(CELL, "readout_cell").keys())
        self.assertIn("W=6.2 L=6.2", cell)
        for name in ("XMc3", "XMc4"):
            self.assertIn(" L=1 W=3 ", cards(cell, "readout_cell")[name].text())
        self.assertIn("XMvm div_m div_m vref_dead vref_dead", bias)

    def test_inverter_replaces_comparator(self):
        cell, bias = netlist.build("inverter", CELL, BIAS)
        found = cards(cell, "readout_cell")
        self.assertFalse([name for name in found if name.startswith("XMc") and int(name[3:]) < 10])
        self.assertEqual(found["XMi1"].nodes, ["trip", "ramp", "vdd", "vdd"])
        self.assertEqual(found["XMi1"].model, "sky130_fd_pr__pfet_01v8_lvt")
        self.assertEqual(found["XMi2"].nodes, ["trip", "ramp", "vss", "vss"])
        self.assertEqual(found["XMi2"].model, "sky130_fd_pr__nfet_01v8_lvt")
        self.assertIn(" L=1 W=0.84 ", found["XMi1"].text())
        self.assertIn(" L=1 W=0.42 ", found["XMi2"].text())
        self.assertIn("W/nf * 0.29", found["XMi1"].text())
        self.assertEqual(found["XMc10"].nodes, ["trip_b", "trip", "vdd", "vdd"])
        self.assertIn("W={wcap} L={wcap}", cell)
        self.assertEqual(bias, netlist.Subckt(BIAS, "bias_mirror").text())

    def test_half_reference_has_two_divider_pfets(self):
        cell, bias = netlist.build("half_reference", CELL, BIAS)
        found = cards(bias, "bias_mirror")
        self.assertNotIn("XMvm", found)
        self.assertEqual(found["XMvb"].nodes, ["vss", "vss", "vref_dead", "vref_dead"])
        self.assertNotIn("div_m", bias)
        self.assertIn("W={wcap} L={wcap}", cell)

    def test_first_load(self):
        cell, bias = netlist.build("first_load", CELL, BIAS)
        found = cards(cell, "readout_cell")
        for name in ("XMc3", "XMc4"):
            self.assertIn(" L=2 W=1.5 ", found[name].text())
            self.assertEqual(found[name].model, "sky130_fd_pr__pfet_01v8_lvt")
        self.assertEqual(found["XMc3"].nodes, ["cmp_d", "cmp_d", "vdd", "vdd"])
        self.assertEqual(found["XMc4"].nodes, ["cmpo", "cmp_d", "vdd", "vdd"])
        for name in ("XMc1", "XMc2"):
            self.assertIn(" L=0.5 W=4 ", found[name].text())
        self.assertIn("W={wcap} L={wcap}", cell)
        self.assertEqual(found.keys(), cards(CELL, "readout_cell").keys())
        self.assertEqual(bias, netlist.Subckt(BIAS, "bias_mirror").text())

    def test_first_load_missing_load_fails(self):
        with self.assertRaises(NetlistError):
            netlist.build("first_load", CELL.replace("XMc4 ", "XMx4 "), BIAS)

    def test_continuation_lines_follow_their_card(self):
        cell, _ = netlist.build("inverter", CELL, BIAS)
        lines = cell.splitlines()
        index = next(i for i, line in enumerate(lines) if line.startswith("XMi1"))
        self.assertTrue(lines[index + 1].startswith("+ pd="))


class Errors(unittest.TestCase):
    def test_missing_instance(self):
        with self.assertRaises(NetlistError):
            netlist.build("inverter", CELL.replace("XMc7 ", "XMx7 "), BIAS)

    def test_duplicate_instance(self):
        text = CELL.replace(".ends", "XMc3 a b c d sky130_fd_pr__pfet_01v8_lvt L=1 W=1\n.ends")
        with self.assertRaises(NetlistError):
            netlist.build("first_load", text, BIAS)

    def test_missing_subckt(self):
        with self.assertRaises(NetlistError):
            netlist.build("differential", "", BIAS)

    def test_unterminated_subckt(self):
        with self.assertRaises(NetlistError):
            netlist.build("differential", CELL.replace(".ends", ""), BIAS)

    def test_wrong_terminal_count(self):
        subckt = netlist.Subckt(BIAS, "bias_mirror")
        with self.assertRaises(NetlistError):
            subckt.connect("XMvb", ["vss", "vss", "vref_dead"])

    def test_missing_parameter(self):
        subckt = netlist.Subckt(CELL, "readout_cell")
        with self.assertRaises(NetlistError):
            subckt.set("XCcap", NF=2)


class Capacitor(unittest.TestCase):
    def test_nominal_mim(self):
        self.assertAlmostEqual(hand.mim(PARAMETERS, 6.4, 6.4), 2 * 6.55 ** 2, places=6)

    def test_corner_factor_applies(self):
        low = PARAMETERS.replace("{2e-15+corner_factor*0.0}", "{2e-15+corner_factor*-2.2e-16}")
        self.assertAlmostEqual(hand.mim(low, 6.4, 6.4), 1.78 * 6.55 ** 2, places=6)

    def test_missing_parameter_fails(self):
        with self.assertRaises(MeasureError):
            hand.mim(PARAMETERS.splitlines()[0], 6.4, 6.4)

    def test_garbled_parameter_fails(self):
        with self.assertRaises(MeasureError):
            hand.mim(PARAMETERS.replace("{2e-15+", "{2x-15+"), 6.4, 6.4)

    def test_timing_node_reads_sizes(self):
        devices = dict(hand.timing_node(netlist.Subckt(CELL, "readout_cell")))
        self.assertAlmostEqual(devices["Mc1 gate, saturated"], 2 / 3 * 8.33 * 4 * 0.5 + 2 * 0.239 * 4)
        wider = CELL.replace("L=6 W=2 nf=1", "L=6 W=4 nf=1")
        self.assertGreater(dict(hand.timing_node(netlist.Subckt(wider, "readout_cell")))["Mt3 source, Mt4 drain"],
                           devices["Mt3 source, Mt4 drain"])

    def test_timing_node_missing_device_fails(self):
        with self.assertRaises(NetlistError):
            hand.timing_node(netlist.Subckt(CELL.replace("XMt4 ", "XMx4 "), "readout_cell"))

    def test_garbled_size_fails(self):
        with self.assertRaises(NetlistError):
            hand.timing_node(netlist.Subckt(CELL.replace("L=6 W=2 nf=1", "L=6 W=2u5 nf=1"), "readout_cell"))

    def test_released_by_busy(self):
        hand.released_by_busy(netlist.Subckt(CELL, "readout_cell"))

    def test_precharge_on_another_net_fails(self):
        text = CELL.replace("XMt2 ramp busy t_1", "XMt2 ramp hold t_1")
        with self.assertRaises(NetlistError):
            hand.released_by_busy(netlist.Subckt(text, "readout_cell"))

    def test_switch_missing_fails(self):
        with self.assertRaises(NetlistError):
            hand.released_by_busy(netlist.Subckt(CELL.replace("XMt3 ", "XMx3 "), "readout_cell"))

    def test_hand_dead_time(self):
        self.assertAlmostEqual(hand.dead_time(100, 1.2, 0.8, 1e-6, 10), 50.0)


class Extracted(unittest.TestCase):
    def test_finds_sink_and_mim(self):
        found = netlist.extracted(EXTRACTED_CELL, EXTRACTED_BIAS)
        self.assertEqual(found.sink, "x67")
        self.assertEqual((found.sink_width, found.sink_length), (2, 6))
        self.assertEqual((found.mim_width, found.mim_length), (6.2, 6.2))
        self.assertEqual((found.devices, found.resistors, found.capacitors), (5, 5, 2))

    def test_sink_either_way_round(self):
        text = EXTRACTED_CELL.replace("X67 vss__label11xt38 vbias_dead__label5xt0 ramp_s ",
                                      "X67 ramp_s vbias_dead__label5xt0 vss__label11xt38 ")
        self.assertEqual(netlist.extracted(text, EXTRACTED_BIAS).sink, "x67")

    def test_schematic_is_not_extracted(self):
        with self.assertRaises(NetlistError):
            netlist.extracted(CELL, EXTRACTED_BIAS)

    def test_bias_without_parasitics_fails(self):
        with self.assertRaises(NetlistError):
            netlist.extracted(EXTRACTED_CELL, EXTRACTED_BIAS.replace("Rw6 ", "* Rw6 "))

    def test_port_order_fails(self):
        text = EXTRACTED_CELL.replace("spad vbias_dead vref_dead", "spad vref_dead vbias_dead")
        with self.assertRaises(NetlistError):
            netlist.extracted(text, EXTRACTED_BIAS)

    def test_ports_on_continuation_line(self):
        text = EXTRACTED_CELL.replace(" hitor data_b vdd vss\n", "\n+ hitor data_b vdd vss\n")
        self.assertEqual(netlist.extracted(text, EXTRACTED_BIAS).sink, "x67")

    def test_second_mim_fails(self):
        text = EXTRACTED_CELL.replace(".ends", "X70 ramp vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n.ends")
        with self.assertRaises(NetlistError):
            netlist.extracted(text, EXTRACTED_BIAS)

    def test_mim_on_another_net_fails(self):
        text = EXTRACTED_CELL.replace("X66 ramp__label3xt2", "X66 tail_s")
        with self.assertRaises(NetlistError):
            netlist.extracted(text, EXTRACTED_BIAS)

    def test_missing_sink_fails(self):
        text = EXTRACTED_CELL.replace("vbias_dead__label5xt0 ramp_s", "vbias_dead__label5xt0 tail_s")
        with self.assertRaises(NetlistError):
            netlist.extracted(text, EXTRACTED_BIAS)

    def test_missing_probe_node_fails(self):
        text = EXTRACTED_CELL.replace("Rw98 trip_b ", "Rw98 trip_b__a_1 ")
        with self.assertRaises(NetlistError):
            netlist.extracted(text, EXTRACTED_BIAS)

    def test_truncated_fails(self):
        with self.assertRaises(NetlistError):
            netlist.extracted(EXTRACTED_CELL.split(".ends")[0], EXTRACTED_BIAS)

    def test_garbled_mim_size_fails(self):
        with self.assertRaises(NetlistError):
            netlist.extracted(EXTRACTED_CELL.replace("l=6.2 w=6.2", "l=6.2 w=6,2"), EXTRACTED_BIAS)


if __name__ == "__main__":
    unittest.main()
