v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pixel: one readout_cell with its bias_mirror and the SPAD model} -400 -700 0 0 0.5 0.5 {}
C {readout_cell.sym} 0 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l1 sig_type=std_logic lab=spad}
C {devices/lab_pin.sym} -120 -230 0 0 {name=l2 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} -120 -210 0 0 {name=l3 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} -120 -190 0 0 {name=l4 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} -120 -170 0 0 {name=l5 sig_type=std_logic lab=row_sel}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l6 sig_type=std_logic lab=row_sel_b}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l7 sig_type=std_logic lab=hitor}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l8 sig_type=std_logic lab=data_b}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l9 sig_type=std_logic lab=vdd_cell}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l10 sig_type=std_logic lab=0}
C {bias_mirror.sym} -400 -200 0 0 {name=xbias}
C {devices/lab_pin.sym} -520 -230 0 0 {name=l11 sig_type=std_logic lab=ibias_dead}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l12 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} -280 -210 0 1 {name=l13 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} -280 -190 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l15 sig_type=std_logic lab=0}
C {spad_model.sym} 0 0 0 0 {name=xspad}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l16 sig_type=std_logic lab=spad}
C {devices/lab_pin.sym} -80 0 0 0 {name=l17 sig_type=std_logic lab=event}
C {devices/lab_pin.sym} -80 20 0 0 {name=l18 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 200 0 0 {name=Vbias value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -400 170 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 230 0 1 {name=l20 sig_type=std_logic lab=0}
C {devices/vsource.sym} -280 200 0 0 {name=Vcell value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -280 170 0 1 {name=l21 sig_type=std_logic lab=vdd_cell}
C {devices/lab_pin.sym} -280 230 0 1 {name=l22 sig_type=std_logic lab=0}
C {devices/isource.sym} -160 200 0 0 {name=Ibias value="1u"}
C {devices/lab_pin.sym} -160 170 0 1 {name=l23 sig_type=std_logic lab=ibias_dead}
C {devices/lab_pin.sym} -160 230 0 1 {name=l24 sig_type=std_logic lab=0}
C {devices/vsource.sym} -40 200 0 0 {name=Vhitor value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -40 170 0 1 {name=l25 sig_type=std_logic lab=hitor}
C {devices/lab_pin.sym} -40 230 0 1 {name=l26 sig_type=std_logic lab=0}
C {devices/vsource.sym} 80 200 0 0 {name=Vdata value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 80 170 0 1 {name=l27 sig_type=std_logic lab=data_b}
C {devices/lab_pin.sym} 80 230 0 1 {name=l28 sig_type=std_logic lab=0}
C {devices/vsource.sym} 200 200 0 0 {name=Vrow value="pwl(0 \{vdd\} \{t_row_off\} \{vdd\} \{t_row_off+t_edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 200 170 0 1 {name=l29 sig_type=std_logic lab=row_sel}
C {devices/lab_pin.sym} 200 230 0 1 {name=l30 sig_type=std_logic lab=0}
C {devices/vsource.sym} 320 200 0 0 {name=Vrowb value="pwl(0 0 \{t_row_off\} 0 \{t_row_off+t_edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 320 170 0 1 {name=l31 sig_type=std_logic lab=row_sel_b}
C {devices/lab_pin.sym} 320 230 0 1 {name=l32 sig_type=std_logic lab=0}
C {devices/vsource.sym} 440 200 0 0 {name=Vreset value="pwl(0 0 \{t_reset1\} 0 \{t_reset1+t_edge\} \{vdd\} \{t_reset1+w_reset1\} \{vdd\} \{t_reset1+w_reset1+t_edge\} 0 \{t_reset2\} 0 \{t_reset2+t_edge\} \{vdd\} \{t_reset2+w_reset2\} \{vdd\} \{t_reset2+w_reset2+t_edge\} 0 \{t_reset3\} 0 \{t_reset3+t_edge\} \{vdd\} \{t_reset3+w_reset3\} \{vdd\} \{t_reset3+w_reset3+t_edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 440 170 0 1 {name=l33 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 440 230 0 1 {name=l34 sig_type=std_logic lab=0}
C {devices/vsource.sym} 560 200 0 0 {name=Vevent value="pwl(0 0 \{t_first\} 0 \{t_first+t_edge\} 1 \{t_first+w_event\} 1 \{t_first+w_event+t_edge\} 0 \{t_second\} 0 \{t_second+t_edge\} 1 \{t_second+w_event\} 1 \{t_second+w_event+t_edge\} 0 \{t_third\} 0 \{t_third+t_edge\} 1 \{t_third+w_event\} 1 \{t_third+w_event+t_edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 170 0 1 {name=l35 sig_type=std_logic lab=event}
C {devices/lab_pin.sym} 560 230 0 1 {name=l36 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -400 -600 0 0 {name=models only_toplevel=true value="* Models and supply for a run outside sign-off. signoff drops the library
* and sets its corner's vdd after this block. A .temp here would override the
* corner's temperature, so a plain run takes ngspice's default of 27 C.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.2
.option num_threads=1
"}
C {devices/code_shown.sym} 400 -600 0 0 {name=control only_toplevel=true value="* STIMULUS TIMES
.param t_reset1 = 10n
.param w_reset1 = 20n
.param t_row_off = 60n
.param t_first = 100n
.param t_second = 200n
.param t_reset2 = 210n
.param w_reset2 = 10n
.param t_reset3 = 260n
.param w_reset3 = 80n
.param t_third = 300n
.param w_event = 1n
.param t_edge = 0.1n
.param t_stop = \{t_reset3+w_reset3+40n\}
* copies of the times for the measure windows below
.csparam t_reset1 = t_reset1
.csparam t_row_off = t_row_off
.csparam t_first = t_first
.csparam t_second = t_second
.csparam t_reset2 = t_reset2
.csparam w_reset2 = w_reset2
.csparam t_reset3 = t_reset3
.csparam w_reset3 = w_reset3
.csparam t_stop = t_stop
.option method=gear
.control
* PASS A: EVENT, DEAD TIME, IDLE, RESET CASES
tran 0.2n $&t_stop
meas tran t_event when v(event)=0.5 rise=1
meas tran t_hit when v(xdut.hit)=\{vdd/2\} rise=1 from=\{t_first-10n\}
* The re-arm pulse blanks the anode comparator, so the cell counts as armed
* once the anode is below vdd/10 and that pulse has ended.
meas tran t_anode_low when v(spad)=\{vdd/10\} fall=1 from=\{t_first+2n\}
meas tran t_pulse when v(xdut.rearm)=\{vdd/2\} rise=1 from=\{t_first+2n\}
meas tran t_unblank when v(xdut.rearm)=\{vdd/2\} fall=1 from=$&t_pulse
let t_rearm = t_anode_low + (t_unblank - t_anode_low)*(t_unblank gt t_anode_low)
meas tran t_armed when v(spad)=0.9 fall=1 from=\{t_first+2n\}
meas tran vdd_level avg v(vdd_cell) from=1n to=\{t_reset1-5n\}
let half_vdd = vdd_level/2
let event_to_hit_ns = (t_hit - t_event)*1e9
let dead_time_ns = (t_rearm - t_event)*1e9

let i_cell = -(i(vcell) + i(vhitor) + i(vdata))
meas tran idle_selected avg i_cell from=\{t_row_off-15n\} to=\{t_row_off-2n\}
meas tran idle_unselected avg i_cell from=\{t_first-15n\} to=\{t_first-2n\}
let idle_current_ua = 1e6*(idle_selected + idle_unselected + abs(idle_selected - idle_unselected))/2

* event 20 ns before reset falls
meas tran hit_before_reset max v(xdut.hit) from=\{t_second+2n\} to=\{t_reset2-1n\}
meas tran hit_after_reset max v(xdut.hit) from=\{t_reset2+w_reset2+5n\} to=\{t_reset3-5n\}
let reset_clears_hit = (hit_before_reset gt half_vdd) and (hit_after_reset lt half_vdd)

* event while reset is high
* Both windows run to the end of the run. A computed end can fall a rounding
* step short of the last time point and leave it out.
meas tran hit_after_long_reset max v(xdut.hit) from=\{t_reset3+w_reset3+5n\}
meas tran anode_after_long_reset max v(spad) from=\{t_stop-10n\}
let event_in_reset_ignored = (hit_after_long_reset lt half_vdd) and (anode_after_long_reset lt vdd_level/10)

* anode held up by the inhibition pfet
* The window runs from halfway through the dead time, where pass B fires its
* second event, to the fall of busy. Earlier the anode is still settling. At
* 1.0 V it dips for about a nanosecond while the pfet turns on, and at 1.4 V the
* pfet is still lifting it from about 1.0 V, where the avalanche leaves it.
let t_half = t_event + (t_rearm - t_event)/2
meas tran t_busy_end when v(xdut.busy)=\{vdd/2\} fall=1 from=\{t_first+2n\}
meas tran anode_held min v(spad) from=$&t_half to=$&t_busy_end
let anode_drop_mv = 1e3*(vdd_level - anode_held)

* set pulse of the edge detector
meas tran t_set_fall when v(xdut.set_b)=\{vdd/2\} fall=1 from=\{t_first-10n\}
meas tran t_set_rise when v(xdut.set_b)=\{vdd/2\} rise=1 from=$&t_set_fall
let set_pulse_ns = (t_set_rise - t_set_fall)*1e9

print event_to_hit_ns
print dead_time_ns
print idle_current_ua
print reset_clears_hit
print event_in_reset_ignored
print anode_drop_mv
print set_pulse_ns

* PASS B: SECOND EVENT HALFWAY THROUGH THE DEAD TIME
* vectors do not survive into the next plot, so pass values on as variables
set first_rearm = $&t_rearm
set half_time = $&t_half
set armed_time = $&t_armed
set half_level = $&half_vdd
let second_stop = t_first + 120n
let afterpulse_stop = t_first + 170n
set second_stop = $&second_stop
set afterpulse_stop = $&afterpulse_stop
let late_time = t_rearm + 0.5n
let late_stop = t_rearm + 20n
let set_to_hit = (t_hit - t_set_fall)*1e9
set late_time = $&late_time
set late_stop = $&late_stop
set set_to_hit = $&set_to_hit

* the third event and the later resets wait past the end of both passes
let t_later = 2*t_stop
let t_latest = 3*t_stop
alterparam t_second = $half_time
alterparam t_third = $&t_latest
alterparam t_reset2 = $&t_later
alterparam t_reset3 = $&t_latest
reset
tran 0.2n $second_stop
meas tran t_anode_second when v(spad)=\{vdd/10\} fall=1 from=\{t_first+2n\}
meas tran t_pulse_second when v(xdut.rearm)=\{vdd/2\} rise=1 from=\{t_first+2n\}
meas tran t_unblank_second when v(xdut.rearm)=\{vdd/2\} fall=1 from=$&t_pulse_second
let t_rearm_second = t_anode_second + (t_unblank_second - t_anode_second)*(t_unblank_second gt t_anode_second)
let t_window_end = t_rearm_second - 0.5n
meas tran set_min_second min v(xdut.set_b) from=$half_time to=$&t_window_end
meas tran avalanche_second max v(xspad.st) from=$half_time to=$&t_window_end
let second_event_ignored = (abs(t_rearm_second - $first_rearm) lt 1n) and (set_min_second gt $half_level) and (avalanche_second lt 0.5)
print second_event_ignored

* PASS C: AFTERPULSE AS SOON AS THE ANODE IS ARMED
alterparam t_second = $armed_time
reset
tran 0.2n $afterpulse_stop
meas tran t_afterpulse when v(event)=0.5 rise=2
* The afterpulse arrives during the first re-arm pulse, so its own pulse is the
* next one to rise.
meas tran t_anode_after when v(spad)=\{vdd/10\} fall=1 from=$&t_afterpulse
meas tran t_pulse_after when v(xdut.rearm)=\{vdd/2\} rise=1 from=$&t_afterpulse
meas tran t_unblank_after when v(xdut.rearm)=\{vdd/2\} fall=1 from=$&t_pulse_after
let t_rearm_after = t_anode_after + (t_unblank_after - t_anode_after)*(t_unblank_after gt t_anode_after)
let afterpulse_dead_time_ns = (t_rearm_after - t_afterpulse)*1e9
print afterpulse_dead_time_ns

* PASS D: EVENT 0.5 NS AFTER THE END OF THE DEAD TIME
* The hit from the first event is still latched, so the late event is timed to
* the fall of set_b and given pass A's delay from set_b to the hit.
alterparam t_second = $late_time
reset
tran 0.2n $late_stop
meas tran t_late_event when v(event)=0.5 rise=2
meas tran t_late_set when v(xdut.set_b)=\{vdd/2\} fall=1 from=$&t_late_event
let late_event_to_hit_ns = (t_late_set - t_late_event)*1e9 + $set_to_hit
print late_event_to_hit_ns
.endc
"}
