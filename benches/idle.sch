v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idle: readout_column with every cell idle for 10 us after one reset} -600 -700 0 0 0.5 0.5 {}
C {readout_column.sym} 0 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} -120 -240 0 0 {name=l1 sig_type=std_logic lab=spad[63:0]}
C {devices/lab_pin.sym} -120 -220 0 0 {name=l2 sig_type=std_logic lab=row_addr[3:0]}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l3 sig_type=std_logic lab=col_sel[1:0]}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l4 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} -120 -160 0 0 {name=l5 sig_type=std_logic lab=ibias_dead}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l6 sig_type=std_logic lab=hit_or}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l7 sig_type=std_logic lab=data_hit}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l9 sig_type=std_logic lab=0}
C {spad_model.sym} -500 -300 0 0 {name=xspad[63:0]}
C {devices/lab_pin.sym} -580 -320 0 0 {name=l10 sig_type=std_logic lab=spad[63:0]}
C {devices/lab_pin.sym} -580 -300 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -580 -280 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/vsource.sym} -600 200 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -600 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -600 230 0 1 {name=l14 sig_type=std_logic lab=0}
C {devices/isource.sym} -480 200 0 0 {name=Ibias value="1u"}
C {devices/lab_pin.sym} -480 170 0 1 {name=l15 sig_type=std_logic lab=ibias_dead}
C {devices/lab_pin.sym} -480 230 0 1 {name=l16 sig_type=std_logic lab=0}
C {devices/vsource.sym} -360 200 0 0 {name=Vreset value="pwl(0 0 \{t_reset1\} 0 \{t_reset1+t_edge\} \{vdd\} \{t_reset1+w_reset\} \{vdd\} \{t_reset1+w_reset+t_edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} -360 170 0 1 {name=l17 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} -360 230 0 1 {name=l18 sig_type=std_logic lab=0}
C {devices/vsource.sym} -240 200 0 0 {name=Vaddress0 value="0" savecurrent=false}
C {devices/lab_pin.sym} -240 170 0 1 {name=l19 sig_type=std_logic lab=row_addr[0]}
C {devices/lab_pin.sym} -240 230 0 1 {name=l20 sig_type=std_logic lab=0}
C {devices/vsource.sym} -120 200 0 0 {name=Vaddress1 value="0" savecurrent=false}
C {devices/lab_pin.sym} -120 170 0 1 {name=l21 sig_type=std_logic lab=row_addr[1]}
C {devices/lab_pin.sym} -120 230 0 1 {name=l22 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 200 0 0 {name=Vaddress2 value="0" savecurrent=false}
C {devices/lab_pin.sym} 0 170 0 1 {name=l23 sig_type=std_logic lab=row_addr[2]}
C {devices/lab_pin.sym} 0 230 0 1 {name=l24 sig_type=std_logic lab=0}
C {devices/vsource.sym} 120 200 0 0 {name=Vaddress3 value="0" savecurrent=false}
C {devices/lab_pin.sym} 120 170 0 1 {name=l25 sig_type=std_logic lab=row_addr[3]}
C {devices/lab_pin.sym} 120 230 0 1 {name=l26 sig_type=std_logic lab=0}
C {devices/vsource.sym} 240 200 0 0 {name=Vcolumn0 value="0" savecurrent=false}
C {devices/lab_pin.sym} 240 170 0 1 {name=l27 sig_type=std_logic lab=col_sel[0]}
C {devices/lab_pin.sym} 240 230 0 1 {name=l28 sig_type=std_logic lab=0}
C {devices/vsource.sym} 360 200 0 0 {name=Vcolumn1 value="0" savecurrent=false}
C {devices/lab_pin.sym} 360 170 0 1 {name=l29 sig_type=std_logic lab=col_sel[1]}
C {devices/lab_pin.sym} 360 230 0 1 {name=l30 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -600 -600 0 0 {name=models only_toplevel=true value="* Models and supply for a run outside sign-off. signoff drops the library
* and sets its corner's vdd after this block. A .temp here would override the
* corner's temperature, so a plain run takes ngspice's default of 27 C.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.2
.option num_threads=1
"}
C {devices/code_shown.sym} 400 -600 0 0 {name=control only_toplevel=true value="* STIMULUS TIMES
* The reset outlasts the 56.8 ns that the Hit-OR precharge needs at its slowest
* corner with 60 fF of wire on the bus, so that the bench judges the keeper's
* hold and not the precharge. On a bus of 16 extracted cells at ss_cold it is
* too short (doc/column.rst, Testbenches).
.param t_reset1 = 5n
.param w_reset = 60n
.param t_idle = \{t_reset1+w_reset+5n\}
.param t_stop = \{t_idle+10u\}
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
meas tran vdd_level avg v(vdd) from=1n to=\{t_reset1\}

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
"}
