v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror} -180 -140 0 0 0.6 0.6 {}
T {drawn by xschem/draw/bias_mirror.py from xschem/draw/bias_mirror.devices} -180 -80 0 0 0.3 0.3 {}
T {mirror} 0 0 0 0 0.4 0.4 {}
T {divider} 720 0 0 0 0.4 0.4 {}
T {decoupling} 1180 0 0 0 0.4 0.4 {}
N 100 140 100 110 {}
N 100 110 100 90 {}
N 300 140 300 110 {}
N 300 110 300 90 {}
N 300 240 300 270 {}
N 300 270 300 290 {}
N 100 170 100 220 {}
N 100 190 40 190 {}
N 40 190 40 60 {}
N 40 60 240 60 {}
N 240 60 240 140 {}
N 240 140 260 140 {}
N 60 140 40 140 {}
N 300 170 300 210 {}
N 260 240 230 240 {}
N 230 240 230 190 {}
N 230 190 300 190 {}
N 300 190 420 190 {}
N 780 150 780 190 {}
N 780 250 780 290 {}
N 780 120 780 90 {}
N 780 220 780 190 {}
N 780 320 780 290 {}
N 780 90 780 70 {}
N 740 120 720 120 {}
N 720 120 720 170 {}
N 720 170 780 170 {}
N 740 220 720 220 {}
N 720 220 720 270 {}
N 720 270 780 270 {}
N 740 320 720 320 {}
N 720 320 720 370 {}
N 720 370 780 370 {}
N 780 350 780 370 {}
N 780 170 900 170 {}
N 1400 120 1400 150 {}
N 1400 150 1400 170 {}
N 1400 90 1400 70 {}
N 1360 120 1280 120 {}
N 1400 280 1400 310 {}
N 1400 310 1400 330 {}
N 1400 250 1400 230 {}
N 1360 280 1280 280 {}
C {devices/iopin.sym} -140 60 0 1 {name=p1 lab=ibias_dead}
C {devices/opin.sym} 1620 60 0 0 {name=p2 lab=vbias_dead}
C {devices/opin.sym} 1620 100 0 0 {name=p3 lab=vref_dead}
C {devices/iopin.sym} -140 100 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -140 140 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 140 0 0 {name=Mpd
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 140 0 0 {name=Mpm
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 240 0 0 {name=Mnr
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 120 0 0 {name=Mdb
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 120 0 0 {name=Mvt
W=0.42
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 220 0 0 {name=Mvm
W=0.42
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 320 0 0 {name=Mvb
W=0.42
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 280 0 0 {name=Mdr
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
C {devices/lab_pin.sym} 100 90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 90 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 290 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 220 0 0 {name=l4 sig_type=std_logic lab=ibias_dead}
C {devices/lab_pin.sym} 420 190 0 1 {name=l5 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 780 70 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 370 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 270 0 1 {name=l8 sig_type=std_logic lab=div_m}
C {devices/lab_pin.sym} 900 170 0 1 {name=l9 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l12 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l15 sig_type=std_logic lab=vref_dead}
