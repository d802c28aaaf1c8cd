* NAND2 with its series nfets sharing the diffusion of the inner node

.subckt nand2 a b y vdd vss
XMna y a inner vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
XMnb inner b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
.ends
