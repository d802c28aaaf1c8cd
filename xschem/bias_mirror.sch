v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=ibias_dead}
C {devices/opin.sym} -200 -380 0 0 {name=p2 lab=vbias_dead}
C {devices/opin.sym} -200 -360 0 0 {name=p3 lab=vref_dead}
C {devices/iopin.sym} -200 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -320 0 0 {name=p5 lab=vss}
T {bias_mirror} -200 -480 0 0 0.6 0.6 {}
T {dead-time bias} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -200 0 0 {name=Mpd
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
C {devices/lab_pin.sym} 80 -170 0 1 {name=l1 sig_type=std_logic lab=ibias_dead}
C {devices/lab_pin.sym} 80 -230 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l3 sig_type=std_logic lab=ibias_dead}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -90 0 0 {name=Mpm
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
C {devices/lab_pin.sym} 80 -60 0 1 {name=l5 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 80 -120 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -90 0 0 {name=l7 sig_type=std_logic lab=ibias_dead}
C {devices/lab_pin.sym} 80 -90 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 20 0 0 {name=Mnr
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
C {devices/lab_pin.sym} 80 -10 0 1 {name=l9 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 80 50 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 20 0 0 {name=l11 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 80 20 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 130 0 0 {name=Mdb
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
C {devices/lab_pin.sym} 80 100 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 160 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 130 0 0 {name=l15 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 80 130 0 1 {name=l16 sig_type=std_logic lab=vss}
T {trip reference} 300 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -200 0 0 {name=Mvt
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
C {devices/lab_pin.sym} 380 -170 0 1 {name=l17 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l19 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -90 0 0 {name=Mvm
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
C {devices/lab_pin.sym} 380 -60 0 1 {name=l21 sig_type=std_logic lab=div_m}
C {devices/lab_pin.sym} 380 -120 0 1 {name=l22 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} 340 -90 0 0 {name=l23 sig_type=std_logic lab=div_m}
C {devices/lab_pin.sym} 380 -90 0 1 {name=l24 sig_type=std_logic lab=vref_dead}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 20 0 0 {name=Mvb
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
C {devices/lab_pin.sym} 380 50 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -10 0 1 {name=l26 sig_type=std_logic lab=div_m}
C {devices/lab_pin.sym} 340 20 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 20 0 1 {name=l28 sig_type=std_logic lab=div_m}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 130 0 0 {name=Mdr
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
C {devices/lab_pin.sym} 380 100 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 160 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 130 0 0 {name=l31 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} 380 130 0 1 {name=l32 sig_type=std_logic lab=vss}
