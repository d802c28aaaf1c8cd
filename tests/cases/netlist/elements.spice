** a kit device beside one bare element in each cell
.subckt resistor a y vdd vss
XMa y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
R1 y vdd 10k
.ends

.subckt capacitor a y vdd vss
C1 y vss 1f
XMa y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends

.subckt mosfet a y vdd vss
XMa y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
M1 y a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1
.ends

.subckt source a y vdd vss
XMa y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
Vprobe y a 0
.ends
