* inverter drawn by the row planner

.subckt inverter a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
.ends
