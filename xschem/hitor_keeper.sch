v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hitor_keeper} -180 -140 0 0 0.6 0.6 {}
T {drawn by xschem/draw/hitor_keeper.py from xschem/draw/hitor_keeper.devices with sizes from sizing/sizes.tcl} -180 -80 0 0 0.3 0.3 {}
T {reset inverter} 0 0 0 0 0.4 0.4 {}
T {precharge and keeper} 520 0 0 0 0.4 0.4 {}
T {sense inverter} 1440 0 0 0 0.4 0.4 {}
N 170 150 170 190 {}
N 130 120 110 120 {}
N 110 120 110 220 {}
N 110 220 130 220 {}
N 170 120 170 90 {}
N 170 90 170 70 {}
N 170 220 170 250 {}
N 170 250 170 270 {}
N 50 170 110 170 {}
N 170 170 250 170 {}
N 750 120 750 90 {}
N 750 90 750 70 {}
N 750 150 750 190 {}
N 750 220 860 220 {}
N 860 190 860 220 {}
N 710 120 650 120 {}
N 650 120 650 220 {}
N 650 220 710 220 {}
N 590 170 650 170 {}
N 1070 220 1070 190 {}
N 1070 190 1070 170 {}
N 1030 220 970 220 {}
N 750 250 750 320 {}
N 750 320 1190 320 {}
N 1070 250 1070 320 {}
N 1610 150 1610 190 {}
N 1570 120 1550 120 {}
N 1550 120 1550 220 {}
N 1550 220 1570 220 {}
N 1610 120 1610 90 {}
N 1610 90 1610 70 {}
N 1610 220 1610 250 {}
N 1610 250 1610 270 {}
N 1490 170 1550 170 {}
N 1610 170 1690 170 {}
C {devices/iopin.sym} 1880 60 0 0 {name=p1 lab=hitor}
C {devices/ipin.sym} -140 60 0 0 {name=p2 lab=reset}
C {devices/opin.sym} 1880 100 0 0 {name=p3 lab=sense}
C {devices/iopin.sym} -140 100 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -140 140 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 120 0 0 {name=Mreset_p
W=4
L=0.35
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 220 0 0 {name=Mreset_n
W=4
L=0.15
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 730 120 0 0 {name=Mprecharge_1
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
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 730 220 0 0 {name=Mprecharge_2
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
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 220 0 0 {name=Mkeeper
W=0.42
L=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1590 120 0 0 {name=Msense_p
W=1
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1590 220 0 0 {name=Msense_n
W=0.42
L=2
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
C {devices/lab_pin.sym} 170 70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 270 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 50 170 0 0 {name=l3 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 250 170 0 1 {name=l4 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 750 70 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 750 170 0 1 {name=l6 sig_type=std_logic lab=precharge_middle}
C {devices/lab_pin.sym} 860 190 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 590 170 0 0 {name=l8 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1070 170 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 970 220 0 0 {name=l10 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1190 320 0 1 {name=l11 sig_type=std_logic lab=hitor}
C {devices/lab_pin.sym} 1610 70 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1610 270 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1490 170 0 0 {name=l14 sig_type=std_logic lab=hitor}
C {devices/lab_pin.sym} 1690 170 0 1 {name=l15 sig_type=std_logic lab=sense}
