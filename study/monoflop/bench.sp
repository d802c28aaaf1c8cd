* monoflop dead time, ${variant} trip, ${kind} netlists, ${process} ${vdd} V ${temp} C MiM ${cap}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include ${models}/parameters_fet_${process}.spice
.include ${models}/parameters_res_nom.spice
.include ${models}/parameters_cap_${cap}.spice
.include ${models}/models_global.spice
.include ${models}/models_fet.spice
.include ${models}/models_capacitors.spice
.include ${netlist}
.include ${spad}

.param vdd=${vdd} wcap=${wcap}
.temp ${temp}
.option num_threads=1

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias ibias_dead 0 1u
xbias ibias_dead ${mirror} vref_dead vdd vss bias_mirror
${held}

* PIXEL
xcell spad vbias_dead vref_dead reset row_sel row_sel_b hitor data_b vdd vss readout_cell
xspad spad event vss spad_model
vhitor hitor 0 {vdd}
vdata data_b 0 {vdd}
vrow row_sel 0 0
vrowb row_sel_b 0 {vdd}

* STIMULUS
vreset reset 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
vevent event 0 pwl(0 0 ${event}n 0 ${event_rise}n 1 ${event_fall}n 1 ${event_end}n 0)

.control
set rndseed=1
save all @m.xcell.${sink}.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.05n ${stop}n 0 0.1n

* MEASURES
meas tran t_event when v(event)=0.5 rise=1
meas tran t_busy when v(xcell.busy)=${half} rise=1 from=${event}n
meas tran t_trip when v(xcell.trip_b)=${half} fall=1 from=${event}n
meas tran t_rearm when v(spad)=${low} fall=1 from=${event}n
meas tran ramp_trip find v(xcell.ramp) when v(xcell.trip_b)=${half} fall=1 from=${event}n
meas tran spad_peak max v(spad) from=${event}n to=${stop}n
meas tran busy_end avg v(xcell.busy) from=${settle}n to=${stop}n
meas tran vref find v(vref_dead) at=${event}n
meas tran vbias find v(vbias_dead) at=${event}n
meas tran vbias_peak max v(vbias_dead) from=${event}n to=${stop}n
${crossing}
let t_end = time[length(time) - 1]
print t_end
echo monoflop_end
.endc
.end
