** a kit device beside a subcircuit instance, with and without parameters
.subckt inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
.ends

.subckt buffer a y vdd vss
XMa y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
x1 a y vdd vss inv
.ends

.subckt scaled a y vdd vss
x2 a y vdd vss inv SCALE=2
XMa y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends
