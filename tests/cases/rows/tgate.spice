* transmission gate

.subckt tgate a b enable enable_b vdd vss
XMn a enable b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
XMp a enable_b b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
.ends
