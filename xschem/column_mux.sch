v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column_mux} -180 -140 0 0 0.6 0.6 {}
T {drawn by xschem/draw/column_mux.py from xschem/draw/column_mux.devices} -180 -80 0 0 0.3 0.3 {}
T {select decoder} 0 0 0 0 0.4 0.4 {}
T {sense inverters and column gates} 0 1110 0 0 0.4 0.4 {}
T {output} 3310 1110 0 0 0.4 0.4 {}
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
N 220 1260 220 1300 {}
N 180 1230 160 1230 {}
N 160 1230 160 1330 {}
N 160 1330 180 1330 {}
N 220 1230 220 1200 {}
N 220 1200 220 1180 {}
N 220 1330 220 1360 {}
N 220 1360 220 1380 {}
N 160 1280 80 1280 {}
N 220 1280 300 1280 {}
N 220 1550 220 1520 {}
N 220 1520 220 1500 {}
N 540 1550 540 1520 {}
N 540 1520 540 1500 {}
N 220 1580 220 1620 {}
N 540 1580 540 1600 {}
N 220 1600 640 1600 {}
N 220 1680 220 1720 {}
N 220 1650 340 1650 {}
N 340 1650 340 1680 {}
N 220 1750 220 1780 {}
N 220 1780 220 1800 {}
N 180 1550 160 1550 {}
N 160 1550 160 1650 {}
N 160 1650 180 1650 {}
N 120 1600 160 1600 {}
N 500 1550 440 1550 {}
N 180 1750 120 1750 {}
N 1020 1260 1020 1300 {}
N 980 1230 960 1230 {}
N 960 1230 960 1330 {}
N 960 1330 980 1330 {}
N 1020 1230 1020 1200 {}
N 1020 1200 1020 1180 {}
N 1020 1330 1020 1360 {}
N 1020 1360 1020 1380 {}
N 960 1280 880 1280 {}
N 1020 1280 1100 1280 {}
N 1020 1550 1020 1520 {}
N 1020 1520 1020 1500 {}
N 1340 1550 1340 1520 {}
N 1340 1520 1340 1500 {}
N 1020 1580 1020 1620 {}
N 1340 1580 1340 1600 {}
N 1020 1600 1440 1600 {}
N 1020 1680 1020 1720 {}
N 1020 1650 1140 1650 {}
N 1140 1650 1140 1680 {}
N 1020 1750 1020 1780 {}
N 1020 1780 1020 1800 {}
N 980 1550 960 1550 {}
N 960 1550 960 1650 {}
N 960 1650 980 1650 {}
N 920 1600 960 1600 {}
N 1300 1550 1240 1550 {}
N 980 1750 920 1750 {}
N 1820 1260 1820 1300 {}
N 1780 1230 1760 1230 {}
N 1760 1230 1760 1330 {}
N 1760 1330 1780 1330 {}
N 1820 1230 1820 1200 {}
N 1820 1200 1820 1180 {}
N 1820 1330 1820 1360 {}
N 1820 1360 1820 1380 {}
N 1760 1280 1680 1280 {}
N 1820 1280 1900 1280 {}
N 1820 1550 1820 1520 {}
N 1820 1520 1820 1500 {}
N 2140 1550 2140 1520 {}
N 2140 1520 2140 1500 {}
N 1820 1580 1820 1620 {}
N 2140 1580 2140 1600 {}
N 1820 1600 2240 1600 {}
N 1820 1680 1820 1720 {}
N 1820 1650 1940 1650 {}
N 1940 1650 1940 1680 {}
N 1820 1750 1820 1780 {}
N 1820 1780 1820 1800 {}
N 1780 1550 1760 1550 {}
N 1760 1550 1760 1650 {}
N 1760 1650 1780 1650 {}
N 1720 1600 1760 1600 {}
N 2100 1550 2040 1550 {}
N 1780 1750 1720 1750 {}
N 2620 1260 2620 1300 {}
N 2580 1230 2560 1230 {}
N 2560 1230 2560 1330 {}
N 2560 1330 2580 1330 {}
N 2620 1230 2620 1200 {}
N 2620 1200 2620 1180 {}
N 2620 1330 2620 1360 {}
N 2620 1360 2620 1380 {}
N 2560 1280 2480 1280 {}
N 2620 1280 2700 1280 {}
N 2620 1550 2620 1520 {}
N 2620 1520 2620 1500 {}
N 2940 1550 2940 1520 {}
N 2940 1520 2940 1500 {}
N 2620 1580 2620 1620 {}
N 2940 1580 2940 1600 {}
N 2620 1600 3040 1600 {}
N 2620 1680 2620 1720 {}
N 2620 1650 2740 1650 {}
N 2740 1650 2740 1680 {}
N 2620 1750 2620 1780 {}
N 2620 1780 2620 1800 {}
N 2580 1550 2560 1550 {}
N 2560 1550 2560 1650 {}
N 2560 1650 2580 1650 {}
N 2520 1600 2560 1600 {}
N 2900 1550 2840 1550 {}
N 2580 1750 2520 1750 {}
N 3500 1230 3500 1200 {}
N 3500 1200 3500 1180 {}
N 3460 1230 3380 1230 {}
N 3820 1230 3820 1200 {}
N 3820 1200 3820 1180 {}
N 3820 1260 3820 1280 {}
N 3780 1230 3740 1230 {}
N 4140 1230 4140 1200 {}
N 4140 1200 4140 1180 {}
N 4140 1260 4140 1280 {}
N 4100 1230 4060 1230 {}
N 4460 1230 4460 1200 {}
N 4460 1200 4460 1180 {}
N 4460 1260 4460 1280 {}
N 4420 1230 4380 1230 {}
N 3500 1300 3500 1260 {}
N 3500 1280 4580 1280 {}
N 3500 1360 3500 1400 {}
N 3500 1460 3500 1500 {}
N 3500 1560 3500 1600 {}
N 3460 1330 3380 1330 {}
N 3460 1430 3380 1430 {}
N 3460 1530 3380 1530 {}
N 3460 1630 3380 1630 {}
N 3500 1330 3620 1330 {}
N 3500 1430 3620 1430 {}
N 3500 1530 3620 1530 {}
N 3620 1330 3620 1560 {}
N 3500 1630 3500 1660 {}
N 3500 1660 3500 1680 {}
C {devices/ipin.sym} -140 60 0 0 {name=p1 lab=data_b_0}
C {devices/ipin.sym} -140 100 0 0 {name=p2 lab=data_b_1}
C {devices/ipin.sym} -140 140 0 0 {name=p3 lab=data_b_2}
C {devices/ipin.sym} -140 180 0 0 {name=p4 lab=data_b_3}
C {devices/ipin.sym} -140 220 0 0 {name=p5 lab=col_sel_0}
C {devices/ipin.sym} -140 260 0 0 {name=p6 lab=col_sel_1}
C {devices/opin.sym} 4800 60 0 0 {name=p7 lab=data_hit}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1230 0 0 {name=Msense0p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1330 0 0 {name=Msense0n
W=5.04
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1230 0 0 {name=Msense1p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1330 0 0 {name=Msense1n
W=5.04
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1230 0 0 {name=Msense2p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1330 0 0 {name=Msense2n
W=5.04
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1230 0 0 {name=Msense3p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1330 0 0 {name=Msense3n
W=5.04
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1550 0 0 {name=Mgate0pa
W=1.68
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1550 0 0 {name=Mgate0pb
W=1.68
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1650 0 0 {name=Mgate0na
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1750 0 0 {name=Mgate0nb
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1550 0 0 {name=Mgate1pa
W=1.68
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1550 0 0 {name=Mgate1pb
W=1.68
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1650 0 0 {name=Mgate1na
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1750 0 0 {name=Mgate1nb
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1550 0 0 {name=Mgate2pa
W=1.68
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 1550 0 0 {name=Mgate2pb
W=1.68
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1650 0 0 {name=Mgate2na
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1750 0 0 {name=Mgate2nb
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1550 0 0 {name=Mgate3pa
W=1.68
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 1550 0 0 {name=Mgate3pb
W=1.68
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1650 0 0 {name=Mgate3na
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1750 0 0 {name=Mgate3nb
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 1230 0 0 {name=Mjoin0p
W=1.68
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 1230 0 0 {name=Mjoin1p
W=1.68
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4120 1230 0 0 {name=Mjoin2p
W=1.68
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4440 1230 0 0 {name=Mjoin3p
W=1.68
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 1330 0 0 {name=Mjoin0n
W=5.04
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 1430 0 0 {name=Mjoin1n
W=5.04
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 1530 0 0 {name=Mjoin2n
W=5.04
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 1630 0 0 {name=Mjoin3n
W=5.04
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
C {devices/lab_pin.sym} 220 1180 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1380 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 1280 0 0 {name=l63 sig_type=std_logic lab=data_b_0}
C {devices/lab_pin.sym} 300 1280 0 1 {name=l64 sig_type=std_logic lab=hit_0}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 1600 0 1 {name=l67 sig_type=std_logic lab=gated_0}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l68 sig_type=std_logic lab=gate_stack_0}
C {devices/lab_pin.sym} 340 1680 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1600 0 0 {name=l71 sig_type=std_logic lab=hit_0}
C {devices/lab_pin.sym} 440 1550 0 0 {name=l72 sig_type=std_logic lab=select_0}
C {devices/lab_pin.sym} 120 1750 0 0 {name=l73 sig_type=std_logic lab=select_0}
C {devices/lab_pin.sym} 1020 1180 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1380 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 1280 0 0 {name=l76 sig_type=std_logic lab=data_b_1}
C {devices/lab_pin.sym} 1100 1280 0 1 {name=l77 sig_type=std_logic lab=hit_1}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 1500 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 1600 0 1 {name=l80 sig_type=std_logic lab=gated_1}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l81 sig_type=std_logic lab=gate_stack_1}
C {devices/lab_pin.sym} 1140 1680 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l84 sig_type=std_logic lab=hit_1}
C {devices/lab_pin.sym} 1240 1550 0 0 {name=l85 sig_type=std_logic lab=select_1}
C {devices/lab_pin.sym} 920 1750 0 0 {name=l86 sig_type=std_logic lab=select_1}
C {devices/lab_pin.sym} 1820 1180 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1380 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 1280 0 0 {name=l89 sig_type=std_logic lab=data_b_2}
C {devices/lab_pin.sym} 1900 1280 0 1 {name=l90 sig_type=std_logic lab=hit_2}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 1500 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 1600 0 1 {name=l93 sig_type=std_logic lab=gated_2}
C {devices/lab_pin.sym} 1820 1700 0 1 {name=l94 sig_type=std_logic lab=gate_stack_2}
C {devices/lab_pin.sym} 1940 1680 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1600 0 0 {name=l97 sig_type=std_logic lab=hit_2}
C {devices/lab_pin.sym} 2040 1550 0 0 {name=l98 sig_type=std_logic lab=select_2}
C {devices/lab_pin.sym} 1720 1750 0 0 {name=l99 sig_type=std_logic lab=select_2}
C {devices/lab_pin.sym} 2620 1180 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 1380 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 1280 0 0 {name=l102 sig_type=std_logic lab=data_b_3}
C {devices/lab_pin.sym} 2700 1280 0 1 {name=l103 sig_type=std_logic lab=hit_3}
C {devices/lab_pin.sym} 2620 1500 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2940 1500 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3040 1600 0 1 {name=l106 sig_type=std_logic lab=gated_3}
C {devices/lab_pin.sym} 2620 1700 0 1 {name=l107 sig_type=std_logic lab=gate_stack_3}
C {devices/lab_pin.sym} 2740 1680 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 1800 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 1600 0 0 {name=l110 sig_type=std_logic lab=hit_3}
C {devices/lab_pin.sym} 2840 1550 0 0 {name=l111 sig_type=std_logic lab=select_3}
C {devices/lab_pin.sym} 2520 1750 0 0 {name=l112 sig_type=std_logic lab=select_3}
C {devices/lab_pin.sym} 3500 1180 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 1230 0 0 {name=l114 sig_type=std_logic lab=gated_0}
C {devices/lab_pin.sym} 3820 1180 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3740 1230 0 0 {name=l116 sig_type=std_logic lab=gated_1}
C {devices/lab_pin.sym} 4140 1180 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4060 1230 0 0 {name=l118 sig_type=std_logic lab=gated_2}
C {devices/lab_pin.sym} 4460 1180 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4380 1230 0 0 {name=l120 sig_type=std_logic lab=gated_3}
C {devices/lab_pin.sym} 4580 1280 0 1 {name=l121 sig_type=std_logic lab=data_hit}
C {devices/lab_pin.sym} 3500 1380 0 1 {name=l122 sig_type=std_logic lab=join_stack_1}
C {devices/lab_pin.sym} 3500 1480 0 1 {name=l123 sig_type=std_logic lab=join_stack_2}
C {devices/lab_pin.sym} 3500 1580 0 1 {name=l124 sig_type=std_logic lab=join_stack_3}
C {devices/lab_pin.sym} 3380 1330 0 0 {name=l125 sig_type=std_logic lab=gated_0}
C {devices/lab_pin.sym} 3380 1430 0 0 {name=l126 sig_type=std_logic lab=gated_1}
C {devices/lab_pin.sym} 3380 1530 0 0 {name=l127 sig_type=std_logic lab=gated_2}
C {devices/lab_pin.sym} 3380 1630 0 0 {name=l128 sig_type=std_logic lab=gated_3}
C {devices/lab_pin.sym} 3620 1560 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3500 1680 0 1 {name=l130 sig_type=std_logic lab=vss}
