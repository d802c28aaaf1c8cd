v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column: readout_column with SPAD models on every anode, Hit-OR fall, row select to DataHit and the all-hit write} -600 -700 0 0 0.5 0.5 {}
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
C {spad_model.sym} -500 -300 0 0 {name=xspad0}
C {devices/lab_pin.sym} -580 -320 0 0 {name=l10 sig_type=std_logic lab=spad[0]}
C {devices/lab_pin.sym} -580 -300 0 0 {name=l11 sig_type=std_logic lab=event_one}
C {devices/lab_pin.sym} -580 -280 0 0 {name=l12 sig_type=std_logic lab=0}
C {spad_model.sym} -500 -180 0 0 {name=xspad[63:1]}
C {devices/lab_pin.sym} -580 -200 0 0 {name=l13 sig_type=std_logic lab=spad[63:1]}
C {devices/lab_pin.sym} -580 -180 0 0 {name=l14 sig_type=std_logic lab=event_flash}
C {devices/lab_pin.sym} -580 -160 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/vsource.sym} -600 200 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -600 170 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -600 230 0 1 {name=l17 sig_type=std_logic lab=0}
C {devices/isource.sym} -480 200 0 0 {name=Ibias value="1u"}
C {devices/lab_pin.sym} -480 170 0 1 {name=l18 sig_type=std_logic lab=ibias_dead}
C {devices/lab_pin.sym} -480 230 0 1 {name=l19 sig_type=std_logic lab=0}
C {devices/vsource.sym} -360 200 0 0 {name=Vreset value="pwl(0 0 \{t_reset1\} 0 \{t_reset1+t_edge\} \{vdd\} \{t_reset1+w_reset1\} \{vdd\} \{t_reset1+w_reset1+t_edge\} 0 \{t_reset2\} 0 \{t_reset2+t_edge\} \{vdd\} \{t_reset2+w_reset2\} \{vdd\} \{t_reset2+w_reset2+t_edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} -360 170 0 1 {name=l20 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} -360 230 0 1 {name=l21 sig_type=std_logic lab=0}
C {devices/vsource.sym} -240 200 0 0 {name=Vflash value="pwl(0 0 \{t_flash\} 0 \{t_flash+t_edge\} 1 \{t_flash+w_event\} 1 \{t_flash+w_event+t_edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} -240 170 0 1 {name=l22 sig_type=std_logic lab=event_flash}
C {devices/lab_pin.sym} -240 230 0 1 {name=l23 sig_type=std_logic lab=0}
C {devices/vsource.sym} -120 200 0 0 {name=Vone value="pwl(0 0 \{t_flash\} 0 \{t_flash+t_edge\} 1 \{t_flash+w_event\} 1 \{t_flash+w_event+t_edge\} 0 \{t_one\} 0 \{t_one+t_edge\} 1 \{t_one+w_event\} 1 \{t_one+w_event+t_edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} -120 170 0 1 {name=l24 sig_type=std_logic lab=event_one}
C {devices/lab_pin.sym} -120 230 0 1 {name=l25 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 200 0 0 {name=Vaddress0 value="pwl(0 \{vdd\} \{t_select\} \{vdd\} \{t_select+t_edge\} 0 \{t_release\} 0 \{t_release+t_edge\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 0 170 0 1 {name=l26 sig_type=std_logic lab=row_addr[0]}
C {devices/lab_pin.sym} 0 230 0 1 {name=l27 sig_type=std_logic lab=0}
C {devices/vsource.sym} 120 200 0 0 {name=Vaddress1 value="0" savecurrent=false}
C {devices/lab_pin.sym} 120 170 0 1 {name=l28 sig_type=std_logic lab=row_addr[1]}
C {devices/lab_pin.sym} 120 230 0 1 {name=l29 sig_type=std_logic lab=0}
C {devices/vsource.sym} 240 200 0 0 {name=Vaddress2 value="0" savecurrent=false}
C {devices/lab_pin.sym} 240 170 0 1 {name=l30 sig_type=std_logic lab=row_addr[2]}
C {devices/lab_pin.sym} 240 230 0 1 {name=l31 sig_type=std_logic lab=0}
C {devices/vsource.sym} 360 200 0 0 {name=Vaddress3 value="0" savecurrent=false}
C {devices/lab_pin.sym} 360 170 0 1 {name=l32 sig_type=std_logic lab=row_addr[3]}
C {devices/lab_pin.sym} 360 230 0 1 {name=l33 sig_type=std_logic lab=0}
C {devices/vsource.sym} 480 200 0 0 {name=Vcolumn0 value="0" savecurrent=false}
C {devices/lab_pin.sym} 480 170 0 1 {name=l34 sig_type=std_logic lab=col_sel[0]}
C {devices/lab_pin.sym} 480 230 0 1 {name=l35 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 200 0 0 {name=Vcolumn1 value="0" savecurrent=false}
C {devices/lab_pin.sym} 600 170 0 1 {name=l36 sig_type=std_logic lab=col_sel[1]}
C {devices/lab_pin.sym} 600 230 0 1 {name=l37 sig_type=std_logic lab=0}
C {devices/capa.sym} 720 200 0 0 {name=Cdata_hit m=1 value=50f}
C {devices/lab_pin.sym} 720 170 0 1 {name=l38 sig_type=std_logic lab=data_hit}
C {devices/lab_pin.sym} 720 230 0 1 {name=l39 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -600 -600 0 0 {name=models only_toplevel=true value="* Models and supply for a run outside sign-off. signoff drops the library
* and sets its corner's vdd after this block. A .temp here would override the
* corner's temperature, so a plain run takes ngspice's default of 27 C.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.2
.option num_threads=1
"}
C {devices/code_shown.sym} 400 -600 0 0 {name=control only_toplevel=true value="* STIMULUS TIMES
* The reset after the flash outlasts the 56.8 ns that the Hit-OR precharge
* needs at its slowest corner with 60 fF of wire on the bus. After a reset of
* 10 ns hit_or is still high. On a bus of 16 extracted cells at ss_cold the
* 60 ns reset is too short too (doc/column.rst, Testbenches).
.param t_reset1 = 5n
.param w_reset1 = 10n
.param t_flash = 30n
.param t_reset2 = 120n
.param w_reset2 = 60n
.param t_one = \{t_reset2+w_reset2+20n\}
.param t_select = \{t_one+10n\}
.param t_release = \{t_select+15n\}
.param t_stop = \{t_release+25n\}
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
save v(spad[0]) v(spad[1]) v(spad[2]) v(spad[3]) v(spad[4]) v(spad[5]) v(spad[6]) v(spad[7]) v(spad[8]) v(spad[9]) v(spad[10]) v(spad[11]) v(spad[12]) v(spad[13]) v(spad[14]) v(spad[15]) v(spad[16]) v(spad[17]) v(spad[18]) v(spad[19]) v(spad[20]) v(spad[21]) v(spad[22]) v(spad[23]) v(spad[24]) v(spad[25]) v(spad[26]) v(spad[27]) v(spad[28]) v(spad[29]) v(spad[30]) v(spad[31]) v(spad[32]) v(spad[33]) v(spad[34]) v(spad[35]) v(spad[36]) v(spad[37]) v(spad[38]) v(spad[39]) v(spad[40]) v(spad[41]) v(spad[42]) v(spad[43]) v(spad[44]) v(spad[45]) v(spad[46]) v(spad[47]) v(spad[48]) v(spad[49]) v(spad[50]) v(spad[51]) v(spad[52]) v(spad[53]) v(spad[54]) v(spad[55]) v(spad[56]) v(spad[57]) v(spad[58]) v(spad[59]) v(spad[60]) v(spad[61]) v(spad[62]) v(spad[63])
tran 0.1n $&t_stop
meas tran vdd_level avg v(vdd) from=1n to=\{t_reset1\}
let half_vdd = vdd_level/2

* HIT-OR FALL
* Cell 0 (row 0, column 0) fires alone, with the whole column idle.
meas tran t_hit when v(xdut.x0.hit)=\{vdd/2\} rise=1 from=\{t_one-1n\}
meas tran t_bus when v(xdut.hitor_0)=\{vdd/10\} fall=1 from=\{t_one-1n\}
let hitor_fall_ns = (t_bus - t_hit)*1e9
print hitor_fall_ns

* ROW SELECT TO DATAHIT
* Row 1 is selected until bit 0 falls and selects row 0, whose column 0 holds
* the hit written above. Bit 0 then rises and selects row 1 again.
meas tran t_select_address when v(row_addr[0])=\{vdd/2\} fall=1 from=\{t_select-1n\}
meas tran t_select_data when v(data_hit)=\{vdd/2\} rise=1 from=\{t_select-1n\}
meas tran t_release_address when v(row_addr[0])=\{vdd/2\} rise=1 from=\{t_release-1n\}
meas tran t_release_data when v(data_hit)=\{vdd/2\} fall=1 from=\{t_release-1n\}
let rise_ns = (t_select_data - t_select_address)*1e9
let fall_ns = (t_release_data - t_release_address)*1e9
let row_to_datahit_ns = (rise_ns + fall_ns + abs(rise_ns - fall_ns))/2
print row_to_datahit_ns

* ALL-HIT DEAD TIME
* A cell that has not re-armed when the second reset rises keeps the time of
* that reset, so it is printed with a dead time past the row's limit. The
* bench lists t_rearm as a measure that may fail for this reason.
meas tran t_event when v(event_flash)=0.5 rise=1
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
let t_rearm = t_reset2
meas tran t_rearm when v(spad[$index])=\{vdd/10\} fall=1 from=\{t_flash+2n\} to=\{t_reset2\}
let all_hit_dead_time_ns = (t_rearm - t_event)*1e9
print all_hit_dead_time_ns
end

* HIT-OR AFTER THE RESET THAT FOLLOWS THE FLASH
meas tran hitor_flash min v(hit_or) from=\{t_flash+5n\} to=\{t_reset2\}
meas tran hitor_cleared max v(hit_or) from=\{t_reset2+w_reset2+5n\} to=\{t_one\}
let hitor_low_after_reset = (hitor_flash gt half_vdd) and (hitor_cleared lt half_vdd)
print hitor_low_after_reset
.endc
"}
