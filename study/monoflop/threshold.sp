* inverter trip threshold, ${process} ${vdd} V ${temp} C
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include ${models}/parameters_fet_${process}.spice
.include ${models}/parameters_res_nom.spice
.include ${models}/parameters_cap_nom.spice
.include ${models}/models_global.spice
.include ${models}/models_fet.spice

.temp ${temp}
.option num_threads=1

vdd vdd 0 ${vdd}
vramp ramp 0 0
xpfet trip ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=${wp} L=${lp}
xnfet trip ramp 0 0 sky130_fd_pr__nfet_01v8_lvt W=${wn} L=${ln}

.control
dc vramp 0 ${vdd} 1m
meas dc threshold when v(trip)=v(ramp)
echo monoflop_end
.endc
.end
