.subckt inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15
.ends
