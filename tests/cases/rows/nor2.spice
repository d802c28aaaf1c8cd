* NOR2 with its series pfets sharing the diffusion of the inner node

.subckt nor2 a b y vdd vss
XMna y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMnb y b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMpa inner a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=1 m=1
XMpb y b inner vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=1 m=1
.ends
