** two cells, the second with a continued line
.subckt inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1
.ends

.subckt pair in out vdd vss PARAM=1
*.PININFO in:I out:O vdd:B vss:B
XMa out in vss vss sky130_fd_pr__nfet_01v8_lvt
+ L=0.5 W=4 nf=2 m=3 ad='int((nf+1)/2) * W/nf * 0.29' nrd='0.29 / W'
.ends
