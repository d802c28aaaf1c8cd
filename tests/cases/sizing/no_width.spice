** a readout cell whose pull-down card has no width
.subckt readout_cell spad vbias_dead vref_dead reset row_sel row_sel_b hitor data_b vdd vss
XMor1 hitor hit vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
.ends
