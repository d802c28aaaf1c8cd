* drain current of one ${model} W=${width} L=${length}, tt ${vdd} V 27 C
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include ${models}/parameters_fet_tt.spice
.include ${models}/parameters_res_nom.spice
.include ${models}/parameters_cap_nom.spice
.include ${models}/models_global.spice
.include ${models}/models_fet.spice

.temp 27
.option num_threads=1

* A pfet is biased with negative drain and gate voltages, so both sweeps run from 0 V.
vdrain drain 0 0
vgate gate 0 ${gate}
xdut drain gate 0 0 ${model} ${parameters}

.control
dc vdrain 0 ${drain_end} ${step_signed}
wrdata output.txt i(vdrain)
alter vdrain dc=${half}
dc vgate 0 ${gate} ${step_signed}
wrdata transfer.txt i(vdrain)
echo drive_end
.endc
.end
