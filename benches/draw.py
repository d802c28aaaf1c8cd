#!/usr/bin/env python3
import argparse
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""
CELLS = 64

MODELS = """* Models and supply for a run outside sign-off. signoff drops the library
* and sets its corner's vdd after this block. A .temp here would override the
* corner's temperature, so a plain run takes ngspice's default of 27 C.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.2
.option num_threads=1
"""

COLUMN = """* STIMULUS TIMES
* The reset after the flash outlasts the 56.8 ns that the Hit-OR precharge
* needs at its slowest corner with 60 fF of wire on the bus. After a reset of
* 10 ns hit_or is still high. On a bus of 16 extracted cells at ss_cold the
* 60 ns reset is too short too (doc/column.rst, Testbenches).
.param t_reset1 = 5n
.param w_reset1 = 10n
.param t_flash = 30n
.param t_reset2 = 120n
.param w_reset2 = 60n
.param t_one = {t_reset2+w_reset2+20n}
.param t_select = {t_one+10n}
.param t_release = {t_select+15n}
.param t_stop = {t_release+25n}
.param w_event = 1n
.param t_edge = 0.1n
.csparam t_reset1 = t_reset1
.csparam w_reset2 = w_reset2
.csparam t_flash = t_flash
.csparam t_reset2 = t_reset2
.csparam t_one = t_one
.csparam t_select = t_select
.csparam t_release = t_release
.csparam t_stop = t_stop
.option method=gear
* KLU solves the column's matrix faster than ngspice's default solver.
.option klu
.control
save v(event_flash) v(event_one) v(vdd) v(hit_or) v(data_hit) v(row_addr[0]) v(xdut.x0.hit) v(xdut.hitor_0)
save ANODES
tran 0.1n $&t_stop
meas tran vdd_level avg v(vdd) from=1n to={t_reset1}
let half_vdd = vdd_level/2

* HIT-OR FALL
* Cell 0 (row 0, column 0) fires alone, with the whole column idle.
meas tran t_hit when v(xdut.x0.hit)={vdd/2} rise=1 from={t_one-1n}
meas tran t_bus when v(xdut.hitor_0)={vdd/10} fall=1 from={t_one-1n}
let hitor_fall_ns = (t_bus - t_hit)*1e9
print hitor_fall_ns

* ROW SELECT TO DATAHIT
* Row 1 is selected until bit 0 falls and selects row 0, whose column 0 holds
* the hit written above. Bit 0 then rises and selects row 1 again.
meas tran t_select_address when v(row_addr[0])={vdd/2} fall=1 from={t_select-1n}
meas tran t_select_data when v(data_hit)={vdd/2} rise=1 from={t_select-1n}
meas tran t_release_address when v(row_addr[0])={vdd/2} rise=1 from={t_release-1n}
meas tran t_release_data when v(data_hit)={vdd/2} fall=1 from={t_release-1n}
let rise_ns = (t_select_data - t_select_address)*1e9
let fall_ns = (t_release_data - t_release_address)*1e9
let row_to_datahit_ns = (rise_ns + fall_ns + abs(rise_ns - fall_ns))/2
print row_to_datahit_ns

* ALL-HIT DEAD TIME
* A cell that has not re-armed when the second reset rises keeps the time of
* that reset, so it is printed with a dead time past the row's limit. The
* bench lists t_rearm as a measure that may fail for this reason.
meas tran t_event when v(event_flash)=0.5 rise=1
foreach index INDICES
let t_rearm = t_reset2
meas tran t_rearm when v(spad[$index])={vdd/10} fall=1 from={t_flash+2n} to={t_reset2}
let all_hit_dead_time_ns = (t_rearm - t_event)*1e9
print all_hit_dead_time_ns
end

* HIT-OR AFTER THE RESET THAT FOLLOWS THE FLASH
meas tran hitor_flash min v(hit_or) from={t_flash+5n} to={t_reset2}
meas tran hitor_cleared max v(hit_or) from={t_reset2+w_reset2+5n} to={t_one}
let hitor_low_after_reset = (hitor_flash gt half_vdd) and (hitor_cleared lt half_vdd)
print hitor_low_after_reset
.endc
"""

IDLE = """* STIMULUS TIMES
* The reset outlasts the 56.8 ns that the Hit-OR precharge needs at its slowest
* corner with 60 fF of wire on the bus, so that the bench judges the keeper's
* hold and not the precharge. On a bus of 16 extracted cells at ss_cold it is
* too short (doc/column.rst, Testbenches).
.param t_reset1 = 5n
.param w_reset = 60n
.param t_idle = {t_reset1+w_reset+5n}
.param t_stop = {t_idle+10u}
.param t_edge = 0.1n
.csparam t_reset1 = t_reset1
.csparam t_idle = t_idle
.csparam t_stop = t_stop
.option method=gear
.option klu
.control
save v(vdd) v(hit_or) v(xdut.hitor_0) v(xdut.hitor_1) v(xdut.hitor_2) v(xdut.hitor_3)
* The reset edges are breakpoints, which keep the step short around them, so
* one large maximum step serves the idle part.
tran 10n $&t_stop 0 50n
meas tran vdd_level avg v(vdd) from=1n to={t_reset1}

* RISES OF HIT_OR
* hit_or is taken as low until the reset is over, so one that is still high
* then counts as a rise.
let above = (v(hit_or) gt vdd_level/2) and (time gt $&t_idle)
let points = length(above)
let before = above[0,points-2]
let after = above[1,points-1]
let rises = after gt before
let false_hitor = floor(mean(rises)*length(rises) + 0.5)
print false_hitor

* LOWEST BUS
meas tran bus_0 min v(xdut.hitor_0) from=$&t_idle to=$&t_stop
meas tran bus_1 min v(xdut.hitor_1) from=$&t_idle to=$&t_stop
meas tran bus_2 min v(xdut.hitor_2) from=$&t_idle to=$&t_stop
meas tran bus_3 min v(xdut.hitor_3) from=$&t_idle to=$&t_stop
let hitor_min_v = min(min(bus_0, bus_1), min(bus_2, bus_3))
print hitor_min_v
.endc
"""


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')


class Bench:
    def __init__(self, title):
        self.lines = [f"T {{{title}}} -600 -700 0 0 0.5 0.5 {{}}"]
        self.labels = 0

    def instance(self, symbol, x, y, properties):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{properties}}}")

    def label(self, x, y, net, right=False):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(right)} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def column(self, x, y):
        self.instance("readout_column.sym", x, y, "name=xdut")
        for index, net in enumerate(("spad[63:0]", "row_addr[3:0]", "col_sel[1:0]", "reset", "ibias_dead")):
            self.label(x - 120, y - 40 + 20 * index, net)
        for index, net in enumerate(("hit_or", "data_hit", "vdd", "0")):
            self.label(x + 120, y - 40 + 20 * index, net, right=True)

    def spad(self, x, y, name, anode, event):
        self.instance("spad_model.sym", x, y, f"name={name}")
        for index, net in enumerate((anode, event, "0")):
            self.label(x - 80, y - 20 + 20 * index, net)

    def source(self, x, kind, name, value, net):
        y = 200
        symbol = {"v": "devices/vsource.sym", "i": "devices/isource.sym", "c": "devices/capa.sym"}[kind]
        if kind == "v":
            properties = f'name={name} value="{escape(value)}" savecurrent=false'
        elif kind == "i":
            properties = f'name={name} value="{escape(value)}"'
        else:
            properties = f"name={name} m=1 value={value}"
        self.instance(symbol, x, y, properties)
        self.label(x, y - 30, net, right=True)
        self.label(x, y + 30, "0", right=True)

    def code(self, x, name, value):
        self.instance("devices/code_shown.sym", x, -600, f'name={name} only_toplevel=true value="{escape(value)}"')

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER + "\n".join(self.lines) + "\n")


# Pulses from 0 to high, each a start time and a width as parameter names
def pulse(*pulses, high="{vdd}"):
    points = ["0 0"]
    for time, width in pulses:
        points += [f"{{{time}}} 0", f"{{{time}+t_edge}} {high}", f"{{{time}+{width}}} {high}",
                   f"{{{time}+{width}+t_edge}} 0"]
    return "pwl(" + " ".join(points) + ")"


def common(bench, events):
    bench.column(0, -200)
    for index, (name, anode, event) in enumerate(events):
        bench.spad(-500, -300 + 120 * index, name, anode, event)
    bench.source(-600, "v", "Vdd", "{vdd}", "vdd")
    bench.source(-480, "i", "Ibias", "1u", "ibias_dead")


def column():
    bench = Bench("column: readout_column with SPAD models on every anode, Hit-OR fall, row select to DataHit and the all-hit write")
    common(bench, [("xspad0", "spad[0]", "event_one"), ("xspad[63:1]", "spad[63:1]", "event_flash")])
    bench.source(-360, "v", "Vreset", pulse(("t_reset1", "w_reset1"), ("t_reset2", "w_reset2")), "reset")
    bench.source(-240, "v", "Vflash", pulse(("t_flash", "w_event"), high="1"), "event_flash")
    bench.source(-120, "v", "Vone", pulse(("t_flash", "w_event"), ("t_one", "w_event"), high="1"), "event_one")
    bench.source(0, "v", "Vaddress0", "pwl(0 {vdd} {t_select} {vdd} {t_select+t_edge} 0 {t_release} 0 "
                 "{t_release+t_edge} {vdd})", "row_addr[0]")
    for bit in (1, 2, 3):
        bench.source(120 * bit, "v", f"Vaddress{bit}", "0", f"row_addr[{bit}]")
    for bit in (0, 1):
        bench.source(480 + 120 * bit, "v", f"Vcolumn{bit}", "0", f"col_sel[{bit}]")
    bench.source(720, "c", "Cdata_hit", "50f", "data_hit")
    bench.code(-600, "models", MODELS)
    anodes = " ".join(f"v(spad[{index}])" for index in range(CELLS))
    indices = " ".join(str(index) for index in range(CELLS))
    bench.code(400, "control", COLUMN.replace("ANODES", anodes).replace("INDICES", indices))
    return bench


def idle():
    bench = Bench("idle: readout_column with every cell idle for 10 us after one reset")
    common(bench, [("xspad[63:0]", "spad[63:0]", "0")])
    bench.source(-360, "v", "Vreset", pulse(("t_reset1", "w_reset")), "reset")
    for bit in range(4):
        bench.source(-240 + 120 * bit, "v", f"Vaddress{bit}", "0", f"row_addr[{bit}]")
    for bit in (0, 1):
        bench.source(240 + 120 * bit, "v", f"Vcolumn{bit}", "0", f"col_sel[{bit}]")
    bench.code(-600, "models", MODELS)
    bench.code(400, "control", IDLE)
    return bench


def main():
    parser = argparse.ArgumentParser(description="Draws the column testbenches benches/column.sch and benches/idle.sch.")
    parser.add_argument("--output", default=os.path.join(ROOT, "benches"))
    arguments = parser.parse_args()
    column().write(os.path.join(arguments.output, "column.sch"))
    idle().write(os.path.join(arguments.output, "idle.sch"))


if __name__ == "__main__":
    main()
