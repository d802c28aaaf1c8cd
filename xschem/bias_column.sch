v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_column} -180 -140 0 0 0.6 0.6 {}
T {drawn by xschem/draw/bias_column.py from xschem/draw/bias_column.devices} -180 -80 0 0 0.3 0.3 {}
T {current copy} 0 0 0 0 0.4 0.4 {}
T {vref_dead buffer} 630 0 0 0 0.4 0.4 {}
T {decoupling} 1570 0 0 0 0.4 0.4 {}
N 220 120 220 90 {}
N 220 90 220 70 {}
N 220 220 220 250 {}
N 220 250 220 270 {}
N 220 150 220 190 {}
N 180 120 100 120 {}
N 180 220 160 220 {}
N 160 220 160 170 {}
N 160 170 220 170 {}
N 220 170 340 170 {}
N 850 140 850 110 {}
N 850 110 850 90 {}
N 1110 140 1110 110 {}
N 1110 110 1110 90 {}
N 850 170 850 210 {}
N 1110 170 1110 210 {}
N 850 190 790 190 {}
N 790 190 790 60 {}
N 790 60 1170 60 {}
N 1170 60 1170 140 {}
N 1170 140 1150 140 {}
N 810 140 790 140 {}
N 850 240 960 240 {}
N 960 240 960 270 {}
N 1110 240 1000 240 {}
N 1000 240 1000 210 {}
N 810 240 730 240 {}
N 1150 240 1190 240 {}
N 1190 240 1190 190 {}
N 1190 190 1110 190 {}
N 1190 190 1290 190 {}
N 850 270 850 290 {}
N 850 290 1110 290 {}
N 1110 290 1110 270 {}
N 980 290 980 360 {}
N 980 390 980 420 {}
N 980 420 980 440 {}
N 730 390 940 390 {}
N 1790 120 1790 150 {}
N 1790 150 1790 170 {}
N 1790 90 1790 70 {}
N 1750 120 1670 120 {}
N 1790 280 1790 310 {}
N 1790 310 1790 330 {}
N 1790 250 1790 230 {}
N 1750 280 1670 280 {}
C {devices/ipin.sym} -140 60 0 0 {name=p1 lab=ibias_dead}
C {devices/ipin.sym} -140 100 0 0 {name=p2 lab=vref_tap}
C {devices/opin.sym} 2010 60 0 0 {name=p3 lab=vbias_dead}
C {devices/opin.sym} 2010 100 0 0 {name=p4 lab=vref_dead}
C {devices/iopin.sym} -140 140 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -140 180 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 120 0 0 {name=Mpc
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 220 0 0 {name=Mnc
W=2
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1770 120 0 0 {name=Mbd
W=10
L=10
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 830 140 0 0 {name=Ml1
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1130 140 0 1 {name=Ml2
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 240 0 0 {name=Mi1
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1130 240 0 1 {name=Mi2
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 390 0 0 {name=Mbt
W=2
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1770 280 0 0 {name=Mrd
W=10
L=10
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 270 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 120 0 0 {name=l3 sig_type=std_logic lab=ibias_dead}
C {devices/lab_pin.sym} 340 170 0 1 {name=l4 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 850 90 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1110 90 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 850 180 0 1 {name=l7 sig_type=std_logic lab=buffer_d}
C {devices/lab_pin.sym} 960 270 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 210 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 730 240 0 0 {name=l10 sig_type=std_logic lab=vref_tap}
C {devices/lab_pin.sym} 1290 190 0 1 {name=l11 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} 980 330 0 1 {name=l12 sig_type=std_logic lab=buffer_tail}
C {devices/lab_pin.sym} 980 440 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 730 390 0 0 {name=l14 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 1790 170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1790 70 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 120 0 0 {name=l17 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 1790 330 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1790 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 280 0 0 {name=l20 sig_type=std_logic lab=vref_dead}
