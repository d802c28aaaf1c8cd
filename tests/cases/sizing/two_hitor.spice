** a readout cell with a second device on hitor
.subckt readout_cell spad vbias_dead vref_dead reset row_sel row_sel_b hitor data_b vdd vss
XMor1 hitor hit vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMor2 vss hit hitor vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1
XMr3 data_b row_sel r_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
.ends
