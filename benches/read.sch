v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {read: the selected readout_cell, the one selected before it and 14 more cells on one data_b} -400 -760 0 0 0.5 0.5 {}
C {readout_cell.sym} 0 -200 0 0 {name=xselected}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l1 sig_type=std_logic lab=spad_selected}
C {devices/lab_pin.sym} -120 -230 0 0 {name=l2 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} -120 -210 0 0 {name=l3 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} -120 -190 0 0 {name=l4 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} -120 -170 0 0 {name=l5 sig_type=std_logic lab=row_sel}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l6 sig_type=std_logic lab=row_sel_b}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l7 sig_type=std_logic lab=hitor}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l8 sig_type=std_logic lab=data_b}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l10 sig_type=std_logic lab=0}
C {readout_cell.sym} 400 -200 0 0 {name=xprevious}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l11 sig_type=std_logic lab=spad_previous}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l12 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 280 -210 0 0 {name=l13 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} 280 -190 0 0 {name=l14 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 280 -170 0 0 {name=l15 sig_type=std_logic lab=row_previous}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l16 sig_type=std_logic lab=row_previous_b}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l17 sig_type=std_logic lab=hitor}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l18 sig_type=std_logic lab=data_b}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l20 sig_type=std_logic lab=0}
C {bias_mirror.sym} -400 -200 0 0 {name=xbias}
C {devices/lab_pin.sym} -520 -230 0 0 {name=l21 sig_type=std_logic lab=ibias_dead}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l22 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} -280 -210 0 1 {name=l23 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} -280 -190 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l25 sig_type=std_logic lab=0}
C {spad_model.sym} 0 0 0 0 {name=xspad_selected}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l26 sig_type=std_logic lab=spad_selected}
C {devices/lab_pin.sym} -80 0 0 0 {name=l27 sig_type=std_logic lab=event_selected}
C {devices/lab_pin.sym} -80 20 0 0 {name=l28 sig_type=std_logic lab=0}
C {spad_model.sym} 400 0 0 0 {name=xspad_previous}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l29 sig_type=std_logic lab=spad_previous}
C {devices/lab_pin.sym} 320 0 0 0 {name=l30 sig_type=std_logic lab=event_previous}
C {devices/lab_pin.sym} 320 20 0 0 {name=l31 sig_type=std_logic lab=0}
C {devices/capa.sym} 700 -200 0 0 {name=Cdata value=60f m=1}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l32 sig_type=std_logic lab=data_b}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l33 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 200 0 0 {name=Vbias value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -400 170 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 230 0 1 {name=l35 sig_type=std_logic lab=0}
C {devices/isource.sym} -280 200 0 0 {name=Ibias value="1u"}
C {devices/lab_pin.sym} -280 170 0 1 {name=l36 sig_type=std_logic lab=ibias_dead}
C {devices/lab_pin.sym} -280 230 0 1 {name=l37 sig_type=std_logic lab=0}
C {devices/vsource.sym} -160 200 0 0 {name=Vhitor value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -160 170 0 1 {name=l38 sig_type=std_logic lab=hitor}
C {devices/lab_pin.sym} -160 230 0 1 {name=l39 sig_type=std_logic lab=0}
C {devices/vsource.sym} -40 200 0 0 {name=Vreset value="pwl(0 0 \{t_reset1\} 0 \{t_reset1+t_edge\} \{vdd\} \{t_reset1+w_reset\} \{vdd\} \{t_reset1+w_reset+t_edge\} 0 \{t_reset2\} 0 \{t_reset2+t_edge\} \{vdd\} \{t_reset2+w_reset\} \{vdd\} \{t_reset2+w_reset+t_edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} -40 170 0 1 {name=l40 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} -40 230 0 1 {name=l41 sig_type=std_logic lab=0}
C {devices/vsource.sym} 80 200 0 0 {name=Vrow value="pwl(0 0 \{t_rise\} 0 \{t_rise+t_edge\} \{vdd\} \{t_reset2\} \{vdd\} \{t_reset2+t_edge\} 0 \{t_fall\} 0 \{t_fall+t_edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 80 170 0 1 {name=l42 sig_type=std_logic lab=row_sel}
C {devices/lab_pin.sym} 80 230 0 1 {name=l43 sig_type=std_logic lab=0}
C {devices/vsource.sym} 200 200 0 0 {name=Vrowb value="pwl(0 \{vdd\} \{t_rise\} \{vdd\} \{t_rise+t_edge\} 0 \{t_reset2\} 0 \{t_reset2+t_edge\} \{vdd\} \{t_fall\} \{vdd\} \{t_fall+t_edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 200 170 0 1 {name=l44 sig_type=std_logic lab=row_sel_b}
C {devices/lab_pin.sym} 200 230 0 1 {name=l45 sig_type=std_logic lab=0}
C {devices/vsource.sym} 320 200 0 0 {name=Vprevious value="pwl(0 \{vdd\} \{t_rise\} \{vdd\} \{t_rise+t_edge\} 0 \{t_reset2\} 0 \{t_reset2+t_edge\} \{vdd\} \{t_fall\} \{vdd\} \{t_fall+t_edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 320 170 0 1 {name=l46 sig_type=std_logic lab=row_previous}
C {devices/lab_pin.sym} 320 230 0 1 {name=l47 sig_type=std_logic lab=0}
C {devices/vsource.sym} 440 200 0 0 {name=Vpreviousb value="pwl(0 0 \{t_rise\} 0 \{t_rise+t_edge\} \{vdd\} \{t_reset2\} \{vdd\} \{t_reset2+t_edge\} 0 \{t_fall\} 0 \{t_fall+t_edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 440 170 0 1 {name=l48 sig_type=std_logic lab=row_previous_b}
C {devices/lab_pin.sym} 440 230 0 1 {name=l49 sig_type=std_logic lab=0}
C {devices/vsource.sym} 560 200 0 0 {name=Veventprevious value="pwl(0 0 \{t_event_previous\} 0 \{t_event_previous+t_edge\} 1 \{t_event_previous+w_event\} 1 \{t_event_previous+w_event+t_edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 170 0 1 {name=l50 sig_type=std_logic lab=event_previous}
C {devices/lab_pin.sym} 560 230 0 1 {name=l51 sig_type=std_logic lab=0}
C {devices/vsource.sym} 680 200 0 0 {name=Veventothers value="pwl(0 0 \{t_event_others\} 0 \{t_event_others+t_edge\} 1 \{t_event_others+w_event\} 1 \{t_event_others+w_event+t_edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 680 170 0 1 {name=l52 sig_type=std_logic lab=event_others}
C {devices/lab_pin.sym} 680 230 0 1 {name=l53 sig_type=std_logic lab=0}
C {devices/vsource.sym} 800 200 0 0 {name=Veventselected value="pwl(0 0 \{t_event_selected\} 0 \{t_event_selected+t_edge\} 1 \{t_event_selected+w_event\} 1 \{t_event_selected+w_event+t_edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 800 170 0 1 {name=l54 sig_type=std_logic lab=event_selected}
C {devices/lab_pin.sym} 800 230 0 1 {name=l55 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -400 -660 0 0 {name=models only_toplevel=true value="* Models and supply for a run outside sign-off. signoff drops the library
* and sets its corner's vdd after this block.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.2
.option num_threads=1
"}
C {devices/code_shown.sym} 100 -660 0 0 {name=others only_toplevel=true value="* The 14 other cells of the column, unselected, as one instance with m = 14
* and their SPADs likewise.
xothers spad_others vbias_dead vref_dead reset 0 vdd hitor data_b vdd 0 readout_cell m=14
xspad_others spad_others event_others 0 spad_model m=14
"}
C {devices/code_shown.sym} 600 -660 0 0 {name=control only_toplevel=true value="* STIMULUS TIMES
.param t_reset1 = 10n
.param t_event_previous = 50n
.param t_rise = 80n
.param t_event_others = 100n
.param t_reset2 = 140n
.param t_event_selected = 180n
.param t_fall = 200n
.param t_stop = 240n
.param w_reset = 10n
.param w_event = 1n
.param t_edge = 0.1n
* copies of the times for the measure windows below
.csparam t_reset1 = t_reset1
.csparam t_rise = t_rise
.csparam t_fall = t_fall
.csparam t_event_others = t_event_others
.csparam t_reset2 = t_reset2
.csparam t_stop = t_stop
.option method=gear
.control
tran 0.1n $&t_stop
meas tran vdd_level avg v(vdd) from=1n to=\{t_reset1-5n\}

* rising data_b
* The previous row holds a hit and drives data_b low until the selected cell,
* which holds none, takes over.
meas tran t_select_rise when v(row_sel)=\{vdd/2\} rise=1 from=\{t_rise-1n\}
meas tran t_data_rise when v(data_b)=\{vdd/2\} rise=1 from=\{t_rise-1n\}
let data_b_rise_ns = (t_data_rise - t_select_rise)*1e9

* high level
* The other 14 cells fire too, so 15 unselected cells hold a hit.
meas tran high_min min v(data_b) from=\{t_event_others+20n\} to=\{t_reset2-1n\}
let data_b_high_drop_mv = 1e3*(vdd_level - high_min)

* falling data_b
* After the second reset only the selected cell holds a hit, and the previous
* row drives data_b high until the selected cell takes over.
meas tran t_select_fall when v(row_sel)=\{vdd/2\} rise=1 from=\{t_fall-1n\}
meas tran t_data_fall when v(data_b)=\{vdd/2\} fall=1 from=\{t_fall-1n\}
let data_b_fall_ns = (t_data_fall - t_select_fall)*1e9

* low level, with 15 unselected cells that hold no hit
meas tran low_max max v(data_b) from=\{t_fall+20n\}
let data_b_low_mv = 1e3*low_max

print data_b_rise_ns
print data_b_fall_ns
print data_b_high_drop_mv
print data_b_low_mv
.endc
"}
