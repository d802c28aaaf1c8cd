** lines the reader cannot take
.subckt word a y vdd vss
XMa y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1 fast
.ends

.subckt quote a y vdd vss
XMa y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad='int((nf+1)/2) * W/nf
.ends

.subckt card a y vdd vss
XMa y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.param wide=2
.ends

.subckt symbol a y vdd vss
XMa y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
=XMb y a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
.ends

.subckt bare a y vdd vss
XMa y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMb
.ends

.subckt nodes a y vdd vss
XMa y sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends

.subckt twice a y vdd vss
XMa y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
.ends
