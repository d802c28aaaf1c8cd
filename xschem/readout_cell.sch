v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=spad}
C {devices/ipin.sym} -200 -380 0 0 {name=p2 lab=vbias_dead}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=vref_dead}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=reset}
C {devices/ipin.sym} -200 -320 0 0 {name=p5 lab=row_sel}
C {devices/ipin.sym} -200 -300 0 0 {name=p6 lab=row_sel_b}
C {devices/iopin.sym} -200 -280 0 0 {name=p7 lab=hitor}
C {devices/iopin.sym} -200 -260 0 0 {name=p8 lab=data_b}
C {devices/iopin.sym} -200 -240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 -220 0 0 {name=p10 lab=vss}
T {readout_cell} -200 -480 0 0 0.6 0.6 {}
T {front end} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 60 -200 0 0 {name=Mhd
W=0.42
L=0.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X}
C {devices/lab_pin.sym} 80 -230 0 1 {name=l1 sig_type=std_logic lab=spad}
C {devices/lab_pin.sym} 80 -170 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -90 0 0 {name=Minh
W=4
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
C {devices/lab_pin.sym} 80 -60 0 1 {name=l5 sig_type=std_logic lab=spad}
C {devices/lab_pin.sym} 80 -120 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -90 0 0 {name=l7 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 80 -90 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 20 0 0 {name=Mrea
W=1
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
C {devices/lab_pin.sym} 80 -10 0 1 {name=l9 sig_type=std_logic lab=spad}
C {devices/lab_pin.sym} 80 50 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 20 0 0 {name=l11 sig_type=std_logic lab=rearm}
C {devices/lab_pin.sym} 80 20 0 1 {name=l12 sig_type=std_logic lab=vss}
T {anode comparator} 300 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -200 0 0 {name=Mcp
W=0.42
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
C {devices/lab_pin.sym} 380 -170 0 1 {name=l13 sig_type=std_logic lab=det_b}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l15 sig_type=std_logic lab=spad}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -90 0 0 {name=Mcn
W=1.5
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
C {devices/lab_pin.sym} 380 -120 0 1 {name=l17 sig_type=std_logic lab=det_b}
C {devices/lab_pin.sym} 380 -60 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -90 0 0 {name=l19 sig_type=std_logic lab=spad}
C {devices/lab_pin.sym} 380 -90 0 1 {name=l20 sig_type=std_logic lab=vss}
T {det} 600 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -200 0 0 {name=Mdp1
W=2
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
C {devices/lab_pin.sym} 680 -170 0 1 {name=l21 sig_type=std_logic lab=d_1}
C {devices/lab_pin.sym} 680 -230 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l23 sig_type=std_logic lab=rearm}
C {devices/lab_pin.sym} 680 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -90 0 0 {name=Mdp2
W=1.5
L=0.5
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
C {devices/lab_pin.sym} 680 -60 0 1 {name=l25 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 680 -120 0 1 {name=l26 sig_type=std_logic lab=d_1}
C {devices/lab_pin.sym} 640 -90 0 0 {name=l27 sig_type=std_logic lab=det_b}
C {devices/lab_pin.sym} 680 -90 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 20 0 0 {name=Mdn1
W=0.42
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
C {devices/lab_pin.sym} 680 -10 0 1 {name=l29 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 680 50 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 20 0 0 {name=l31 sig_type=std_logic lab=det_b}
C {devices/lab_pin.sym} 680 20 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 130 0 0 {name=Mdn2
W=0.42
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
C {devices/lab_pin.sym} 680 100 0 1 {name=l33 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 680 160 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 130 0 0 {name=l35 sig_type=std_logic lab=rearm}
C {devices/lab_pin.sym} 680 130 0 1 {name=l36 sig_type=std_logic lab=vss}
T {delayed copy} 900 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -200 0 0 {name=Mlp
W=0.42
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
C {devices/lab_pin.sym} 980 -170 0 1 {name=l37 sig_type=std_logic lab=det_late_b}
C {devices/lab_pin.sym} 980 -230 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l39 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -90 0 0 {name=Mln
W=0.42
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
C {devices/lab_pin.sym} 980 -120 0 1 {name=l41 sig_type=std_logic lab=det_late_b}
C {devices/lab_pin.sym} 980 -60 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 -90 0 0 {name=l43 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 980 -90 0 1 {name=l44 sig_type=std_logic lab=vss}
T {set pulse nand3} 1200 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -200 0 0 {name=Ms1
W=0.42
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
C {devices/lab_pin.sym} 1280 -170 0 1 {name=l45 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l47 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -90 0 0 {name=Ms2
W=0.42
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
C {devices/lab_pin.sym} 1280 -60 0 1 {name=l49 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1280 -120 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 -90 0 0 {name=l51 sig_type=std_logic lab=det_late_b}
C {devices/lab_pin.sym} 1280 -90 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 20 0 0 {name=Ms3
W=0.42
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
C {devices/lab_pin.sym} 1280 50 0 1 {name=l53 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1280 -10 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 20 0 0 {name=l55 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1280 20 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 130 0 0 {name=Ms4
W=1.26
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
C {devices/lab_pin.sym} 1280 100 0 1 {name=l57 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1280 160 0 1 {name=l58 sig_type=std_logic lab=s_1}
C {devices/lab_pin.sym} 1240 130 0 0 {name=l59 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 240 0 0 {name=Ms5
W=1.26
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
C {devices/lab_pin.sym} 1280 210 0 1 {name=l61 sig_type=std_logic lab=s_1}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l62 sig_type=std_logic lab=s_2}
C {devices/lab_pin.sym} 1240 240 0 0 {name=l63 sig_type=std_logic lab=det_late_b}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 350 0 0 {name=Ms6
W=1.26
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
C {devices/lab_pin.sym} 1280 320 0 1 {name=l65 sig_type=std_logic lab=s_2}
C {devices/lab_pin.sym} 1280 380 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 350 0 0 {name=l67 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l68 sig_type=std_logic lab=vss}
T {reset inverter} 1500 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -200 0 0 {name=Mrp
W=0.42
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
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l69 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1580 -230 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l71 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -90 0 0 {name=Mrn
W=0.42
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
C {devices/lab_pin.sym} 1580 -120 0 1 {name=l73 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1580 -60 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 -90 0 0 {name=l75 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1580 -90 0 1 {name=l76 sig_type=std_logic lab=vss}
T {hit latch} 1800 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -200 0 0 {name=Mh1
W=1.26
L=0.5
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
C {devices/lab_pin.sym} 1880 -170 0 1 {name=l77 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 1880 -230 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 -200 0 0 {name=l79 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1880 -200 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -90 0 0 {name=Mh2
W=0.42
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
C {devices/lab_pin.sym} 1880 -60 0 1 {name=l81 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 1880 -120 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 -90 0 0 {name=l83 sig_type=std_logic lab=hit_b}
C {devices/lab_pin.sym} 1880 -90 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 20 0 0 {name=Mh3
W=0.42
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
C {devices/lab_pin.sym} 1880 -10 0 1 {name=l85 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 1880 50 0 1 {name=l86 sig_type=std_logic lab=h_1}
C {devices/lab_pin.sym} 1840 20 0 0 {name=l87 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1880 20 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 130 0 0 {name=Mh4
W=0.42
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
C {devices/lab_pin.sym} 1880 100 0 1 {name=l89 sig_type=std_logic lab=h_1}
C {devices/lab_pin.sym} 1880 160 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 130 0 0 {name=l91 sig_type=std_logic lab=hit_b}
C {devices/lab_pin.sym} 1880 130 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 240 0 0 {name=Mh5
W=0.42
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
C {devices/lab_pin.sym} 1880 270 0 1 {name=l93 sig_type=std_logic lab=hit_b}
C {devices/lab_pin.sym} 1880 210 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 240 0 0 {name=l95 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 1880 240 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 350 0 0 {name=Mh6
W=0.42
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
C {devices/lab_pin.sym} 1880 380 0 1 {name=l97 sig_type=std_logic lab=hit_b}
C {devices/lab_pin.sym} 1880 320 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 350 0 0 {name=l99 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1880 350 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 460 0 0 {name=Mh7
W=0.42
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
C {devices/lab_pin.sym} 1880 430 0 1 {name=l101 sig_type=std_logic lab=hit_b}
C {devices/lab_pin.sym} 1880 490 0 1 {name=l102 sig_type=std_logic lab=h_2}
C {devices/lab_pin.sym} 1840 460 0 0 {name=l103 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 1880 460 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 570 0 0 {name=Mh8
W=0.42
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
C {devices/lab_pin.sym} 1880 540 0 1 {name=l105 sig_type=std_logic lab=h_2}
C {devices/lab_pin.sym} 1880 600 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l107 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1880 570 0 1 {name=l108 sig_type=std_logic lab=vss}
T {monoflop latch} 2100 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -200 0 0 {name=Mb1
W=1.26
L=0.5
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
C {devices/lab_pin.sym} 2180 -170 0 1 {name=l109 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 2180 -230 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 -200 0 0 {name=l111 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 2180 -200 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -90 0 0 {name=Mb2
W=0.42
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
C {devices/lab_pin.sym} 2180 -60 0 1 {name=l113 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 2180 -120 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 -90 0 0 {name=l115 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} 2180 -90 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 20 0 0 {name=Mb3
W=0.42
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
C {devices/lab_pin.sym} 2180 -10 0 1 {name=l117 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 2180 50 0 1 {name=l118 sig_type=std_logic lab=b_1}
C {devices/lab_pin.sym} 2140 20 0 0 {name=l119 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 2180 20 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 130 0 0 {name=Mb4
W=0.42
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
C {devices/lab_pin.sym} 2180 100 0 1 {name=l121 sig_type=std_logic lab=b_1}
C {devices/lab_pin.sym} 2180 160 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 130 0 0 {name=l123 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} 2180 130 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 240 0 0 {name=Mb5
W=0.42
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
C {devices/lab_pin.sym} 2180 270 0 1 {name=l125 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} 2180 210 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 240 0 0 {name=l127 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 2180 240 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 350 0 0 {name=Mb6
W=0.42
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
C {devices/lab_pin.sym} 2180 380 0 1 {name=l129 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} 2180 320 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 350 0 0 {name=l131 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2180 350 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 460 0 0 {name=Mb7
W=0.42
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
C {devices/lab_pin.sym} 2180 490 0 1 {name=l133 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} 2180 430 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 460 0 0 {name=l135 sig_type=std_logic lab=trip_b}
C {devices/lab_pin.sym} 2180 460 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 570 0 0 {name=Mb8
W=0.84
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
C {devices/lab_pin.sym} 2180 540 0 1 {name=l137 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} 2180 600 0 1 {name=l138 sig_type=std_logic lab=b_2}
C {devices/lab_pin.sym} 2140 570 0 0 {name=l139 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 2180 570 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 680 0 0 {name=Mb9
W=0.84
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
C {devices/lab_pin.sym} 2180 650 0 1 {name=l141 sig_type=std_logic lab=b_2}
C {devices/lab_pin.sym} 2180 710 0 1 {name=l142 sig_type=std_logic lab=b_3}
C {devices/lab_pin.sym} 2140 680 0 0 {name=l143 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2180 680 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 790 0 0 {name=Mb10
W=0.84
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
C {devices/lab_pin.sym} 2180 760 0 1 {name=l145 sig_type=std_logic lab=b_3}
C {devices/lab_pin.sym} 2180 820 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 790 0 0 {name=l147 sig_type=std_logic lab=trip_b}
C {devices/lab_pin.sym} 2180 790 0 1 {name=l148 sig_type=std_logic lab=vss}
T {arm = nor(busy, reset)} 2400 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -200 0 0 {name=Ma1
W=1.5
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
C {devices/lab_pin.sym} 2480 -170 0 1 {name=l149 sig_type=std_logic lab=a_1}
C {devices/lab_pin.sym} 2480 -230 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2440 -200 0 0 {name=l151 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2480 -200 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -90 0 0 {name=Ma2
W=1.5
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
C {devices/lab_pin.sym} 2480 -60 0 1 {name=l153 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 2480 -120 0 1 {name=l154 sig_type=std_logic lab=a_1}
C {devices/lab_pin.sym} 2440 -90 0 0 {name=l155 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 2480 -90 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 20 0 0 {name=Ma3
W=0.84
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
C {devices/lab_pin.sym} 2480 -10 0 1 {name=l157 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 2480 50 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2440 20 0 0 {name=l159 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 2480 20 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 130 0 0 {name=Ma4
W=0.84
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
C {devices/lab_pin.sym} 2480 100 0 1 {name=l161 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 2480 160 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2440 130 0 0 {name=l163 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2480 130 0 1 {name=l164 sig_type=std_logic lab=vss}
T {hold, arm_late, rearm pulse} 2700 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 -200 0 0 {name=Mo1
W=0.84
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
C {devices/lab_pin.sym} 2780 -170 0 1 {name=l165 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2780 -230 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2740 -200 0 0 {name=l167 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 2780 -200 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 -90 0 0 {name=Mo2
W=0.84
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
C {devices/lab_pin.sym} 2780 -120 0 1 {name=l169 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2780 -60 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2740 -90 0 0 {name=l171 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 2780 -90 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 20 0 0 {name=Mo3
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
C {devices/lab_pin.sym} 2780 50 0 1 {name=l173 sig_type=std_logic lab=arm_late}
C {devices/lab_pin.sym} 2780 -10 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2740 20 0 0 {name=l175 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2780 20 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 130 0 0 {name=Mo4
W=0.42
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
C {devices/lab_pin.sym} 2780 100 0 1 {name=l177 sig_type=std_logic lab=arm_late}
C {devices/lab_pin.sym} 2780 160 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2740 130 0 0 {name=l179 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2780 130 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 240 0 0 {name=Mo5
W=1.26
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
C {devices/lab_pin.sym} 2780 270 0 1 {name=l181 sig_type=std_logic lab=r_1}
C {devices/lab_pin.sym} 2780 210 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2740 240 0 0 {name=l183 sig_type=std_logic lab=arm_late}
C {devices/lab_pin.sym} 2780 240 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 350 0 0 {name=Mo6
W=1.26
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
C {devices/lab_pin.sym} 2780 380 0 1 {name=l185 sig_type=std_logic lab=rearm}
C {devices/lab_pin.sym} 2780 320 0 1 {name=l186 sig_type=std_logic lab=r_1}
C {devices/lab_pin.sym} 2740 350 0 0 {name=l187 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2780 350 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 460 0 0 {name=Mo7
W=0.42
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
C {devices/lab_pin.sym} 2780 430 0 1 {name=l189 sig_type=std_logic lab=rearm}
C {devices/lab_pin.sym} 2780 490 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2740 460 0 0 {name=l191 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2780 460 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 570 0 0 {name=Mo8
W=0.42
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
C {devices/lab_pin.sym} 2780 540 0 1 {name=l193 sig_type=std_logic lab=rearm}
C {devices/lab_pin.sym} 2780 600 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2740 570 0 0 {name=l195 sig_type=std_logic lab=arm_late}
C {devices/lab_pin.sym} 2780 570 0 1 {name=l196 sig_type=std_logic lab=vss}
T {timing node} 3000 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 -200 0 0 {name=Mt1
W=1.5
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
C {devices/lab_pin.sym} 3080 -170 0 1 {name=l197 sig_type=std_logic lab=t_1}
C {devices/lab_pin.sym} 3080 -230 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3040 -200 0 0 {name=l199 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 3080 -200 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 -90 0 0 {name=Mt2
W=1.5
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
C {devices/lab_pin.sym} 3080 -60 0 1 {name=l201 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 3080 -120 0 1 {name=l202 sig_type=std_logic lab=t_1}
C {devices/lab_pin.sym} 3040 -90 0 0 {name=l203 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 3080 -90 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 20 0 0 {name=Mt3
W=1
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
C {devices/lab_pin.sym} 3080 -10 0 1 {name=l205 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 3080 50 0 1 {name=l206 sig_type=std_logic lab=ramp_s}
C {devices/lab_pin.sym} 3040 20 0 0 {name=l207 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 3080 20 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 130 0 0 {name=Mt4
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
C {devices/lab_pin.sym} 3080 100 0 1 {name=l209 sig_type=std_logic lab=ramp_s}
C {devices/lab_pin.sym} 3080 160 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3040 130 0 0 {name=l211 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 3080 130 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 240 0 0 {name=Ccap model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3060 210 0 1 {name=l213 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 3060 270 0 1 {name=l214 sig_type=std_logic lab=vss}
T {trip comparator} 3300 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 -200 0 0 {name=Mc1
W=4
L=0.5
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
C {devices/lab_pin.sym} 3380 -230 0 1 {name=l215 sig_type=std_logic lab=cmp_d}
C {devices/lab_pin.sym} 3380 -170 0 1 {name=l216 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3340 -200 0 0 {name=l217 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 3380 -200 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 -90 0 0 {name=Mc2
W=4
L=0.5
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
C {devices/lab_pin.sym} 3380 -120 0 1 {name=l219 sig_type=std_logic lab=cmpo}
C {devices/lab_pin.sym} 3380 -60 0 1 {name=l220 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3340 -90 0 0 {name=l221 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} 3380 -90 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 20 0 0 {name=Mc3
W=3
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
C {devices/lab_pin.sym} 3380 50 0 1 {name=l223 sig_type=std_logic lab=cmp_d}
C {devices/lab_pin.sym} 3380 -10 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3340 20 0 0 {name=l225 sig_type=std_logic lab=cmp_d}
C {devices/lab_pin.sym} 3380 20 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 130 0 0 {name=Mc4
W=3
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
C {devices/lab_pin.sym} 3380 160 0 1 {name=l227 sig_type=std_logic lab=cmpo}
C {devices/lab_pin.sym} 3380 100 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3340 130 0 0 {name=l229 sig_type=std_logic lab=cmp_d}
C {devices/lab_pin.sym} 3380 130 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 240 0 0 {name=Mc5
W=1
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
C {devices/lab_pin.sym} 3380 210 0 1 {name=l231 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3380 270 0 1 {name=l232 sig_type=std_logic lab=tail_s}
C {devices/lab_pin.sym} 3340 240 0 0 {name=l233 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 3380 240 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 350 0 0 {name=Mc6
W=2
L=1.5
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
C {devices/lab_pin.sym} 3380 320 0 1 {name=l235 sig_type=std_logic lab=tail_s}
C {devices/lab_pin.sym} 3380 380 0 1 {name=l236 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3340 350 0 0 {name=l237 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 3380 350 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 460 0 0 {name=Mc7
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 3380 490 0 1 {name=l239 sig_type=std_logic lab=cmpo}
C {devices/lab_pin.sym} 3380 430 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3340 460 0 0 {name=l241 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 3380 460 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 570 0 0 {name=Mc8
W=0.84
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
C {devices/lab_pin.sym} 3380 600 0 1 {name=l243 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 3380 540 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3340 570 0 0 {name=l245 sig_type=std_logic lab=cmpo}
C {devices/lab_pin.sym} 3380 570 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 680 0 0 {name=Mc9
W=0.42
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
C {devices/lab_pin.sym} 3380 650 0 1 {name=l247 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 3380 710 0 1 {name=l248 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3340 680 0 0 {name=l249 sig_type=std_logic lab=cmpo}
C {devices/lab_pin.sym} 3380 680 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 790 0 0 {name=Mc10
W=0.42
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
C {devices/lab_pin.sym} 3380 820 0 1 {name=l251 sig_type=std_logic lab=trip_b}
C {devices/lab_pin.sym} 3380 760 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3340 790 0 0 {name=l253 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 3380 790 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 900 0 0 {name=Mc11
W=0.42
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
C {devices/lab_pin.sym} 3380 870 0 1 {name=l255 sig_type=std_logic lab=trip_b}
C {devices/lab_pin.sym} 3380 930 0 1 {name=l256 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3340 900 0 0 {name=l257 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 3380 900 0 1 {name=l258 sig_type=std_logic lab=vss}
T {hit-or and read} 3600 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3660 -200 0 0 {name=Mor1
W=1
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
C {devices/lab_pin.sym} 3680 -230 0 1 {name=l259 sig_type=std_logic lab=hitor}
C {devices/lab_pin.sym} 3680 -170 0 1 {name=l260 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3640 -200 0 0 {name=l261 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 3680 -200 0 1 {name=l262 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3660 -90 0 0 {name=Mr1
W=0.84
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
C {devices/lab_pin.sym} 3680 -60 0 1 {name=l263 sig_type=std_logic lab=r_p}
C {devices/lab_pin.sym} 3680 -120 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3640 -90 0 0 {name=l265 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 3680 -90 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3660 20 0 0 {name=Mr2
W=0.84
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
C {devices/lab_pin.sym} 3680 50 0 1 {name=l267 sig_type=std_logic lab=data_b}
C {devices/lab_pin.sym} 3680 -10 0 1 {name=l268 sig_type=std_logic lab=r_p}
C {devices/lab_pin.sym} 3640 20 0 0 {name=l269 sig_type=std_logic lab=row_sel_b}
C {devices/lab_pin.sym} 3680 20 0 1 {name=l270 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3660 130 0 0 {name=Mr3
W=0.84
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
C {devices/lab_pin.sym} 3680 100 0 1 {name=l271 sig_type=std_logic lab=data_b}
C {devices/lab_pin.sym} 3680 160 0 1 {name=l272 sig_type=std_logic lab=r_n}
C {devices/lab_pin.sym} 3640 130 0 0 {name=l273 sig_type=std_logic lab=row_sel}
C {devices/lab_pin.sym} 3680 130 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3660 240 0 0 {name=Mr4
W=0.84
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
C {devices/lab_pin.sym} 3680 210 0 1 {name=l275 sig_type=std_logic lab=r_n}
C {devices/lab_pin.sym} 3680 270 0 1 {name=l276 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3640 240 0 0 {name=l277 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 3680 240 0 1 {name=l278 sig_type=std_logic lab=vss}
