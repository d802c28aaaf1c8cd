* two row pairs: a NAND2 and an inverter give the select and its complement,
* which open a transmission gate into an output inverter

.subckt select a b data out vdd vss
XMna select_b a inner vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
XMnb inner b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
XMpa select_b a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XMpb select_b b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XMni select select_b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMpi select select_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XMnt data select passed vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
XMpt data select_b passed vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XMno out passed vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 nf=1 m=1
XMpo out passed vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=1 m=1
.ends
