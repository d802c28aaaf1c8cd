v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column_mux} -180 -140 0 0 0.6 0.6 {}
T {drawn by xschem/draw/column_mux.py from xschem/draw/column_mux.devices} -180 -80 0 0 0.3 0.3 {}
T {select decoder} 0 0 0 0 0.4 0.4 {}
T {transmission gates} 0 1110 0 0 0.4 0.4 {}
T {output} 1780 1110 0 0 0.4 0.4 {}
N 240 150 240 190 {}
N 200 120 180 120 {}
N 180 120 180 220 {}
N 180 220 200 220 {}
N 240 120 240 90 {}
N 240 90 240 70 {}
N 240 220 240 250 {}
N 240 250 240 270 {}
N 180 170 100 170 {}
N 240 170 320 170 {}
N 740 150 740 190 {}
N 700 120 680 120 {}
N 680 120 680 220 {}
N 680 220 700 220 {}
N 740 120 740 90 {}
N 740 90 740 70 {}
N 740 220 740 250 {}
N 740 250 740 270 {}
N 680 170 600 170 {}
N 740 170 820 170 {}
N 240 440 240 410 {}
N 240 410 240 390 {}
N 560 440 560 410 {}
N 560 410 560 390 {}
N 240 470 240 510 {}
N 560 470 560 490 {}
N 240 490 660 490 {}
N 240 570 240 610 {}
N 240 540 360 540 {}
N 360 540 360 570 {}
N 240 640 240 670 {}
N 240 670 240 690 {}
N 200 440 180 440 {}
N 180 440 180 540 {}
N 180 540 200 540 {}
N 140 490 180 490 {}
N 520 440 460 440 {}
N 200 640 140 640 {}
N 240 830 240 870 {}
N 200 800 180 800 {}
N 180 800 180 900 {}
N 180 900 200 900 {}
N 240 800 240 770 {}
N 240 770 240 750 {}
N 240 900 240 930 {}
N 240 930 240 950 {}
N 180 850 100 850 {}
N 240 850 320 850 {}
N 1040 440 1040 410 {}
N 1040 410 1040 390 {}
N 1360 440 1360 410 {}
N 1360 410 1360 390 {}
N 1040 470 1040 510 {}
N 1360 470 1360 490 {}
N 1040 490 1460 490 {}
N 1040 570 1040 610 {}
N 1040 540 1160 540 {}
N 1160 540 1160 570 {}
N 1040 640 1040 670 {}
N 1040 670 1040 690 {}
N 1000 440 980 440 {}
N 980 440 980 540 {}
N 980 540 1000 540 {}
N 940 490 980 490 {}
N 1320 440 1260 440 {}
N 1000 640 940 640 {}
N 1040 830 1040 870 {}
N 1000 800 980 800 {}
N 980 800 980 900 {}
N 980 900 1000 900 {}
N 1040 800 1040 770 {}
N 1040 770 1040 750 {}
N 1040 900 1040 930 {}
N 1040 930 1040 950 {}
N 980 850 900 850 {}
N 1040 850 1120 850 {}
N 1840 440 1840 410 {}
N 1840 410 1840 390 {}
N 2160 440 2160 410 {}
N 2160 410 2160 390 {}
N 1840 470 1840 510 {}
N 2160 470 2160 490 {}
N 1840 490 2260 490 {}
N 1840 570 1840 610 {}
N 1840 540 1960 540 {}
N 1960 540 1960 570 {}
N 1840 640 1840 670 {}
N 1840 670 1840 690 {}
N 1800 440 1780 440 {}
N 1780 440 1780 540 {}
N 1780 540 1800 540 {}
N 1740 490 1780 490 {}
N 2120 440 2060 440 {}
N 1800 640 1740 640 {}
N 1840 830 1840 870 {}
N 1800 800 1780 800 {}
N 1780 800 1780 900 {}
N 1780 900 1800 900 {}
N 1840 800 1840 770 {}
N 1840 770 1840 750 {}
N 1840 900 1840 930 {}
N 1840 930 1840 950 {}
N 1780 850 1700 850 {}
N 1840 850 1920 850 {}
N 2640 440 2640 410 {}
N 2640 410 2640 390 {}
N 2960 440 2960 410 {}
N 2960 410 2960 390 {}
N 2640 470 2640 510 {}
N 2960 470 2960 490 {}
N 2640 490 3060 490 {}
N 2640 570 2640 610 {}
N 2640 540 2760 540 {}
N 2760 540 2760 570 {}
N 2640 640 2640 670 {}
N 2640 670 2640 690 {}
N 2600 440 2580 440 {}
N 2580 440 2580 540 {}
N 2580 540 2600 540 {}
N 2540 490 2580 490 {}
N 2920 440 2860 440 {}
N 2600 640 2540 640 {}
N 2640 830 2640 870 {}
N 2600 800 2580 800 {}
N 2580 800 2580 900 {}
N 2580 900 2600 900 {}
N 2640 800 2640 770 {}
N 2640 770 2640 750 {}
N 2640 900 2640 930 {}
N 2640 930 2640 950 {}
N 2580 850 2500 850 {}
N 2640 850 2720 850 {}
N 180 1270 180 1410 {}
N 180 1240 300 1240 {}
N 300 1240 300 1210 {}
N 180 1440 300 1440 {}
N 300 1440 300 1470 {}
N 180 1210 180 1180 {}
N 180 1470 180 1500 {}
N 140 1240 100 1240 {}
N 140 1440 100 1440 {}
N 580 1270 580 1410 {}
N 580 1240 700 1240 {}
N 700 1240 700 1210 {}
N 580 1440 700 1440 {}
N 700 1440 700 1470 {}
N 580 1210 580 1180 {}
N 580 1470 580 1500 {}
N 540 1240 500 1240 {}
N 540 1440 500 1440 {}
N 980 1270 980 1410 {}
N 980 1240 1100 1240 {}
N 1100 1240 1100 1210 {}
N 980 1440 1100 1440 {}
N 1100 1440 1100 1470 {}
N 980 1210 980 1180 {}
N 980 1470 980 1500 {}
N 940 1240 900 1240 {}
N 940 1440 900 1440 {}
N 1380 1270 1380 1410 {}
N 1380 1240 1500 1240 {}
N 1500 1240 1500 1210 {}
N 1380 1440 1500 1440 {}
N 1500 1440 1500 1470 {}
N 1380 1210 1380 1180 {}
N 1380 1470 1380 1500 {}
N 1340 1240 1300 1240 {}
N 1340 1440 1300 1440 {}
N 180 1340 580 1340 {}
N 580 1340 980 1340 {}
N 980 1340 1380 1340 {}
N 1380 1340 1540 1340 {}
N 1950 1260 1950 1300 {}
N 1910 1230 1890 1230 {}
N 1890 1230 1890 1330 {}
N 1890 1330 1910 1330 {}
N 1950 1230 1950 1200 {}
N 1950 1200 1950 1180 {}
N 1950 1330 1950 1360 {}
N 1950 1360 1950 1380 {}
N 1890 1280 1810 1280 {}
N 1950 1280 2030 1280 {}
C {devices/ipin.sym} -140 60 0 0 {name=p1 lab=data_b_0}
C {devices/ipin.sym} -140 100 0 0 {name=p2 lab=data_b_1}
C {devices/ipin.sym} -140 140 0 0 {name=p3 lab=data_b_2}
C {devices/ipin.sym} -140 180 0 0 {name=p4 lab=data_b_3}
C {devices/ipin.sym} -140 220 0 0 {name=p5 lab=col_sel_0}
C {devices/ipin.sym} -140 260 0 0 {name=p6 lab=col_sel_1}
C {devices/opin.sym} 3300 60 0 0 {name=p7 lab=data_hit}
C {devices/iopin.sym} -140 300 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -140 340 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 120 0 0 {name=Mcomp0p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 220 0 0 {name=Mcomp0n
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 120 0 0 {name=Mcomp1p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 220 0 0 {name=Mcomp1n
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 440 0 0 {name=Mnand0pa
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 440 0 0 {name=Mnand0pb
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 540 0 0 {name=Mnand0na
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 640 0 0 {name=Mnand0nb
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 440 0 0 {name=Mnand1pa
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 440 0 0 {name=Mnand1pb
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 540 0 0 {name=Mnand1na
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 640 0 0 {name=Mnand1nb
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 440 0 0 {name=Mnand2pa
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 440 0 0 {name=Mnand2pb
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 540 0 0 {name=Mnand2na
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 640 0 0 {name=Mnand2nb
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 440 0 0 {name=Mnand3pa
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 440 0 0 {name=Mnand3pb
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 540 0 0 {name=Mnand3na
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 640 0 0 {name=Mnand3nb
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 800 0 0 {name=Mdrive0p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 900 0 0 {name=Mdrive0n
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 800 0 0 {name=Mdrive1p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 900 0 0 {name=Mdrive1n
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 800 0 0 {name=Mdrive2p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 900 0 0 {name=Mdrive2n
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 800 0 0 {name=Mdrive3p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 900 0 0 {name=Mdrive3n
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1240 0 0 {name=Mpass0p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 1440 0 0 {name=Mpass0n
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1240 0 0 {name=Mpass1p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1440 0 0 {name=Mpass1n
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1240 0 0 {name=Mpass2p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1440 0 0 {name=Mpass2n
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1240 0 0 {name=Mpass3p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1440 0 0 {name=Mpass3n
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1930 1230 0 0 {name=Moutp
W=0.63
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1930 1330 0 0 {name=Moutn
W=2.52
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
C {devices/lab_pin.sym} 240 70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 270 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 170 0 0 {name=l3 sig_type=std_logic lab=col_sel_0}
C {devices/lab_pin.sym} 320 170 0 1 {name=l4 sig_type=std_logic lab=col_sel_0_b}
C {devices/lab_pin.sym} 740 70 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 270 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 170 0 0 {name=l7 sig_type=std_logic lab=col_sel_1}
C {devices/lab_pin.sym} 820 170 0 1 {name=l8 sig_type=std_logic lab=col_sel_1_b}
C {devices/lab_pin.sym} 240 390 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 390 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 490 0 1 {name=l11 sig_type=std_logic lab=select_b_0}
C {devices/lab_pin.sym} 240 590 0 1 {name=l12 sig_type=std_logic lab=stack_0}
C {devices/lab_pin.sym} 360 570 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 690 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 490 0 0 {name=l15 sig_type=std_logic lab=col_sel_0_b}
C {devices/lab_pin.sym} 460 440 0 0 {name=l16 sig_type=std_logic lab=col_sel_1_b}
C {devices/lab_pin.sym} 140 640 0 0 {name=l17 sig_type=std_logic lab=col_sel_1_b}
C {devices/lab_pin.sym} 240 750 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 950 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 850 0 0 {name=l20 sig_type=std_logic lab=select_b_0}
C {devices/lab_pin.sym} 320 850 0 1 {name=l21 sig_type=std_logic lab=select_0}
C {devices/lab_pin.sym} 1040 390 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 390 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 490 0 1 {name=l24 sig_type=std_logic lab=select_b_1}
C {devices/lab_pin.sym} 1040 590 0 1 {name=l25 sig_type=std_logic lab=stack_1}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 690 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 490 0 0 {name=l28 sig_type=std_logic lab=col_sel_0}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l29 sig_type=std_logic lab=col_sel_1_b}
C {devices/lab_pin.sym} 940 640 0 0 {name=l30 sig_type=std_logic lab=col_sel_1_b}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 950 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 850 0 0 {name=l33 sig_type=std_logic lab=select_b_1}
C {devices/lab_pin.sym} 1120 850 0 1 {name=l34 sig_type=std_logic lab=select_1}
C {devices/lab_pin.sym} 1840 390 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2160 390 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 490 0 1 {name=l37 sig_type=std_logic lab=select_b_2}
C {devices/lab_pin.sym} 1840 590 0 1 {name=l38 sig_type=std_logic lab=stack_2}
C {devices/lab_pin.sym} 1960 570 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 690 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 490 0 0 {name=l41 sig_type=std_logic lab=col_sel_0_b}
C {devices/lab_pin.sym} 2060 440 0 0 {name=l42 sig_type=std_logic lab=col_sel_1}
C {devices/lab_pin.sym} 1740 640 0 0 {name=l43 sig_type=std_logic lab=col_sel_1}
C {devices/lab_pin.sym} 1840 750 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 950 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 850 0 0 {name=l46 sig_type=std_logic lab=select_b_2}
C {devices/lab_pin.sym} 1920 850 0 1 {name=l47 sig_type=std_logic lab=select_2}
C {devices/lab_pin.sym} 2640 390 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 390 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3060 490 0 1 {name=l50 sig_type=std_logic lab=select_b_3}
C {devices/lab_pin.sym} 2640 590 0 1 {name=l51 sig_type=std_logic lab=stack_3}
C {devices/lab_pin.sym} 2760 570 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 690 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 490 0 0 {name=l54 sig_type=std_logic lab=col_sel_0}
C {devices/lab_pin.sym} 2860 440 0 0 {name=l55 sig_type=std_logic lab=col_sel_1}
C {devices/lab_pin.sym} 2540 640 0 0 {name=l56 sig_type=std_logic lab=col_sel_1}
C {devices/lab_pin.sym} 2640 750 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 950 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 850 0 0 {name=l59 sig_type=std_logic lab=select_b_3}
C {devices/lab_pin.sym} 2720 850 0 1 {name=l60 sig_type=std_logic lab=select_3}
C {devices/lab_pin.sym} 300 1210 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1180 0 1 {name=l63 sig_type=std_logic lab=data_b_0}
C {devices/lab_pin.sym} 180 1500 0 1 {name=l64 sig_type=std_logic lab=data_b_0}
C {devices/lab_pin.sym} 100 1240 0 0 {name=l65 sig_type=std_logic lab=select_b_0}
C {devices/lab_pin.sym} 100 1440 0 0 {name=l66 sig_type=std_logic lab=select_0}
C {devices/lab_pin.sym} 700 1210 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1180 0 1 {name=l69 sig_type=std_logic lab=data_b_1}
C {devices/lab_pin.sym} 580 1500 0 1 {name=l70 sig_type=std_logic lab=data_b_1}
C {devices/lab_pin.sym} 500 1240 0 0 {name=l71 sig_type=std_logic lab=select_b_1}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l72 sig_type=std_logic lab=select_1}
C {devices/lab_pin.sym} 1100 1210 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1180 0 1 {name=l75 sig_type=std_logic lab=data_b_2}
C {devices/lab_pin.sym} 980 1500 0 1 {name=l76 sig_type=std_logic lab=data_b_2}
C {devices/lab_pin.sym} 900 1240 0 0 {name=l77 sig_type=std_logic lab=select_b_2}
C {devices/lab_pin.sym} 900 1440 0 0 {name=l78 sig_type=std_logic lab=select_2}
C {devices/lab_pin.sym} 1500 1210 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1180 0 1 {name=l81 sig_type=std_logic lab=data_b_3}
C {devices/lab_pin.sym} 1380 1500 0 1 {name=l82 sig_type=std_logic lab=data_b_3}
C {devices/lab_pin.sym} 1300 1240 0 0 {name=l83 sig_type=std_logic lab=select_b_3}
C {devices/lab_pin.sym} 1300 1440 0 0 {name=l84 sig_type=std_logic lab=select_3}
C {devices/lab_pin.sym} 1540 1340 0 1 {name=l85 sig_type=std_logic lab=mux}
C {devices/lab_pin.sym} 1950 1180 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1950 1380 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1810 1280 0 0 {name=l88 sig_type=std_logic lab=mux}
C {devices/lab_pin.sym} 2030 1280 0 1 {name=l89 sig_type=std_logic lab=data_hit}
