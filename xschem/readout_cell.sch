v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {readout_cell} -180 -140 0 0 0.6 0.6 {}
T {drawn by xschem/draw/readout_cell.py from xschem/draw/readout_cell.devices} -180 -80 0 0 0.3 0.3 {}
T {front end and anode comparator} 0 0 0 0 0.4 0.4 {}
T {edge detector} 940 0 0 0 0.4 0.4 {}
T {hit latch} 2680 0 0 0 0.4 0.4 {}
T {reset inverter} 0 760 0 0 0.4 0.4 {}
T {monoflop latch} 520 760 0 0 0.4 0.4 {}
T {arm NOR} 2070 760 0 0 0.4 0.4 {}
T {re-arm pulse} 2800 760 0 0 0.4 0.4 {}
T {timing node} 0 1570 0 0 0.4 0.4 {}
T {trip comparator} 840 1570 0 0 0.4 0.4 {}
T {Hit-OR and read driver} 2360 1570 0 0 0.4 0.4 {}
N 170 120 170 90 {}
N 170 90 170 70 {}
N 170 220 170 250 {}
N 170 250 170 270 {}
N 370 220 370 250 {}
N 170 150 170 190 {}
N 130 120 50 120 {}
N 130 220 50 220 {}
N 330 220 310 220 {}
N 310 220 310 270 {}
N 310 270 370 270 {}
N 370 250 370 270 {}
N 590 150 590 190 {}
N 550 120 530 120 {}
N 530 120 530 220 {}
N 530 220 550 220 {}
N 590 120 590 90 {}
N 590 90 590 70 {}
N 590 220 590 250 {}
N 590 250 590 270 {}
N 50 170 170 170 {}
N 170 170 370 170 {}
N 370 170 530 170 {}
N 370 170 370 190 {}
N 590 170 690 170 {}
N 1150 120 1150 90 {}
N 1150 90 1150 70 {}
N 1150 220 1260 220 {}
N 1260 190 1260 220 {}
N 1150 320 1150 350 {}
N 1150 350 1150 370 {}
N 1350 320 1350 350 {}
N 1350 350 1350 370 {}
N 1150 150 1150 190 {}
N 1150 250 1150 290 {}
N 1150 270 1350 270 {}
N 1350 270 1350 290 {}
N 1110 220 1090 220 {}
N 1090 220 1090 320 {}
N 1090 320 1110 320 {}
N 1070 120 1110 120 {}
N 1070 120 1070 400 {}
N 1070 400 1290 400 {}
N 1290 400 1290 320 {}
N 1290 320 1310 320 {}
N 1010 270 1090 270 {}
N 1010 120 1070 120 {}
N 1590 400 1590 440 {}
N 1350 270 1870 270 {}
N 1530 270 1530 470 {}
N 1530 470 1550 470 {}
N 1550 370 1530 370 {}
N 1590 370 1590 340 {}
N 1590 340 1590 320 {}
N 1590 470 1590 500 {}
N 1590 500 1590 520 {}
N 1930 220 1930 190 {}
N 1930 190 1930 170 {}
N 2130 220 2130 190 {}
N 2130 190 2130 170 {}
N 2330 220 2330 190 {}
N 2330 190 2330 170 {}
N 1930 250 1930 290 {}
N 2130 250 2130 270 {}
N 2330 250 2330 270 {}
N 1930 270 2430 270 {}
N 1930 350 1930 390 {}
N 1930 450 1930 490 {}
N 1930 320 2040 320 {}
N 1930 420 2040 420 {}
N 2040 320 2040 450 {}
N 1930 520 1930 550 {}
N 1930 550 1930 570 {}
N 1890 220 1870 220 {}
N 1870 220 1870 320 {}
N 1870 320 1890 320 {}
N 1590 420 1850 420 {}
N 1850 420 1850 140 {}
N 1850 140 2050 140 {}
N 2050 140 2050 220 {}
N 2050 220 2090 220 {}
N 1850 420 1890 420 {}
N 1010 600 1870 600 {}
N 1870 600 1870 520 {}
N 1870 520 1890 520 {}
N 1870 600 2250 600 {}
N 2250 600 2250 220 {}
N 2250 220 2290 220 {}
N 2850 230 2850 200 {}
N 2850 200 2850 180 {}
N 3090 230 3090 200 {}
N 3090 200 3090 180 {}
N 3390 230 3390 200 {}
N 3390 200 3390 180 {}
N 3590 230 3590 200 {}
N 3590 200 3590 180 {}
N 2850 300 2850 280 {}
N 2850 360 2850 400 {}
N 2850 330 2960 330 {}
N 2960 330 2960 360 {}
N 2850 430 2850 460 {}
N 2850 460 2850 480 {}
N 3390 300 3390 280 {}
N 3390 360 3390 400 {}
N 3390 330 3500 330 {}
N 3500 330 3500 360 {}
N 3390 430 3390 460 {}
N 3390 460 3390 480 {}
N 2850 260 2850 280 {}
N 3090 260 3090 280 {}
N 2850 280 3330 280 {}
N 2810 230 2790 230 {}
N 2790 230 2790 330 {}
N 2790 330 2810 330 {}
N 2730 280 2790 280 {}
N 3610 280 3770 280 {}
N 3770 280 3770 550 {}
N 3770 550 2770 550 {}
N 2770 550 2770 430 {}
N 2770 430 2810 430 {}
N 3030 550 3030 230 {}
N 3030 230 3050 230 {}
N 3200 280 3200 70 {}
N 3350 230 3330 230 {}
N 3330 230 3330 330 {}
N 3330 330 3350 330 {}
N 3390 260 3390 280 {}
N 3590 260 3590 280 {}
N 3390 280 3610 280 {}
N 3290 150 3530 150 {}
N 3530 150 3530 230 {}
N 3530 230 3550 230 {}
N 3290 150 3290 430 {}
N 3290 430 3350 430 {}
N 170 910 170 950 {}
N 130 880 110 880 {}
N 110 880 110 980 {}
N 110 980 130 980 {}
N 170 880 170 850 {}
N 170 850 170 830 {}
N 170 980 170 1010 {}
N 170 1010 170 1030 {}
N 50 930 110 930 {}
N 170 930 250 930 {}
N 690 990 690 960 {}
N 690 960 690 940 {}
N 930 990 930 960 {}
N 930 960 930 940 {}
N 1230 990 1230 960 {}
N 1230 960 1230 940 {}
N 1430 990 1430 960 {}
N 1430 960 1430 940 {}
N 1630 990 1630 960 {}
N 1630 960 1630 940 {}
N 690 1060 690 1040 {}
N 690 1120 690 1160 {}
N 690 1090 800 1090 {}
N 800 1090 800 1120 {}
N 690 1190 690 1220 {}
N 690 1220 690 1240 {}
N 1230 1060 1230 1040 {}
N 1230 1120 1230 1160 {}
N 1230 1220 1230 1260 {}
N 1230 1090 1340 1090 {}
N 1230 1190 1340 1190 {}
N 1340 1090 1340 1220 {}
N 1230 1290 1230 1320 {}
N 1230 1320 1230 1340 {}
N 690 1020 690 1040 {}
N 930 1020 930 1040 {}
N 690 1040 1170 1040 {}
N 650 990 630 990 {}
N 630 990 630 1090 {}
N 630 1090 650 1090 {}
N 570 1040 630 1040 {}
N 1650 1040 1810 1040 {}
N 1810 1040 1810 1410 {}
N 1810 1410 610 1410 {}
N 610 1410 610 1190 {}
N 610 1190 650 1190 {}
N 870 1410 870 990 {}
N 870 990 890 990 {}
N 1040 1040 1040 830 {}
N 1190 990 1170 990 {}
N 1170 990 1170 1090 {}
N 1170 1090 1190 1090 {}
N 1230 1020 1230 1040 {}
N 1430 1020 1430 1040 {}
N 1630 1020 1630 1040 {}
N 1230 1040 1650 1040 {}
N 1130 910 1370 910 {}
N 1370 910 1370 990 {}
N 1370 990 1390 990 {}
N 1130 910 1130 1190 {}
N 1130 1190 1190 1190 {}
N 1110 870 1570 870 {}
N 1570 870 1570 990 {}
N 1570 990 1590 990 {}
N 1110 870 1110 1290 {}
N 1110 1290 1190 1290 {}
N 2260 880 2260 850 {}
N 2260 850 2260 830 {}
N 2260 980 2370 980 {}
N 2370 950 2370 980 {}
N 2260 1080 2260 1110 {}
N 2260 1110 2260 1130 {}
N 2460 1080 2460 1110 {}
N 2460 1110 2460 1130 {}
N 2260 910 2260 950 {}
N 2260 1010 2260 1050 {}
N 2260 1030 2460 1030 {}
N 2460 1030 2460 1050 {}
N 2220 980 2200 980 {}
N 2200 980 2200 1080 {}
N 2200 1080 2220 1080 {}
N 2180 880 2220 880 {}
N 2180 880 2180 1160 {}
N 2180 1160 2400 1160 {}
N 2400 1160 2400 1080 {}
N 2400 1080 2420 1080 {}
N 2460 1030 2560 1030 {}
N 2120 1030 2200 1030 {}
N 2120 880 2180 880 {}
N 2950 1010 2950 1050 {}
N 2910 980 2890 980 {}
N 2890 980 2890 1080 {}
N 2890 1080 2910 1080 {}
N 2950 980 2950 950 {}
N 2950 950 2950 930 {}
N 2950 1080 2950 1110 {}
N 2950 1110 2950 1130 {}
N 3150 1010 3150 1050 {}
N 3110 980 3090 980 {}
N 3090 980 3090 1080 {}
N 3090 1080 3110 1080 {}
N 3150 980 3150 950 {}
N 3150 950 3150 930 {}
N 3150 1080 3150 1110 {}
N 3150 1110 3150 1130 {}
N 2830 1030 2890 1030 {}
N 2950 1030 3090 1030 {}
N 3490 880 3490 850 {}
N 3490 850 3490 830 {}
N 3490 980 3600 980 {}
N 3600 950 3600 980 {}
N 3490 1080 3490 1110 {}
N 3490 1110 3490 1130 {}
N 3690 1080 3690 1110 {}
N 3690 1110 3690 1130 {}
N 3490 910 3490 950 {}
N 3490 1010 3490 1050 {}
N 3490 1030 3690 1030 {}
N 3690 1030 3690 1050 {}
N 3450 980 3430 980 {}
N 3430 980 3430 1080 {}
N 3430 1080 3450 1080 {}
N 3410 880 3450 880 {}
N 3410 880 3410 1160 {}
N 3410 1160 3630 1160 {}
N 3630 1160 3630 1080 {}
N 3630 1080 3650 1080 {}
N 3690 1030 3790 1030 {}
N 3060 1030 3060 1200 {}
N 3060 1200 3430 1200 {}
N 3430 1200 3430 1080 {}
N 3150 1030 3410 1030 {}
N 220 1720 220 1760 {}
N 220 1820 220 1860 {}
N 220 1920 220 1960 {}
N 220 1690 220 1660 {}
N 220 1660 220 1640 {}
N 220 1990 220 2020 {}
N 220 2020 220 2040 {}
N 220 1790 330 1790 {}
N 330 1760 330 1790 {}
N 220 1890 330 1890 {}
N 330 1890 330 1920 {}
N 180 1690 160 1690 {}
N 160 1690 160 1890 {}
N 160 1890 180 1890 {}
N 180 1790 160 1790 {}
N 100 1790 160 1790 {}
N 100 1990 180 1990 {}
N 220 2110 220 2090 {}
N 220 2170 220 2190 {}
N 220 2140 280 2140 {}
N 100 2140 180 2140 {}
N 220 1840 440 1840 {}
N 440 1840 440 1860 {}
N 440 1920 440 1940 {}
N 440 1840 600 1840 {}
N 1060 1760 1060 1730 {}
N 1060 1730 1060 1710 {}
N 1320 1760 1320 1730 {}
N 1320 1730 1320 1710 {}
N 1060 1790 1060 1830 {}
N 1320 1790 1320 1830 {}
N 1060 1810 1000 1810 {}
N 1000 1810 1000 1680 {}
N 1000 1680 1380 1680 {}
N 1380 1680 1380 1760 {}
N 1380 1760 1360 1760 {}
N 1020 1760 1000 1760 {}
N 1060 1860 1170 1860 {}
N 1170 1860 1170 1890 {}
N 1320 1860 1210 1860 {}
N 1210 1860 1210 1830 {}
N 1020 1860 940 1860 {}
N 1360 1860 1400 1860 {}
N 1400 1860 1400 2240 {}
N 1060 1890 1060 1910 {}
N 1060 1910 1320 1910 {}
N 1320 1910 1320 1890 {}
N 1190 1910 1190 1980 {}
N 1190 2040 1190 2080 {}
N 1190 2010 1300 2010 {}
N 1300 2010 1300 2040 {}
N 1190 2110 1190 2140 {}
N 1190 2140 1190 2160 {}
N 940 2110 1150 2110 {}
N 1150 2010 960 2010 {}
N 960 2010 960 1640 {}
N 960 1640 1500 1640 {}
N 1560 1760 1560 1730 {}
N 1560 1730 1560 1710 {}
N 1500 1640 1500 1760 {}
N 1500 1760 1520 1760 {}
N 1320 1810 1560 1810 {}
N 1560 1810 1560 1790 {}
N 1800 1790 1800 1830 {}
N 1760 1760 1740 1760 {}
N 1740 1760 1740 1860 {}
N 1740 1860 1760 1860 {}
N 1800 1760 1800 1730 {}
N 1800 1730 1800 1710 {}
N 1800 1860 1800 1890 {}
N 1800 1890 1800 1910 {}
N 2000 1790 2000 1830 {}
N 1960 1760 1940 1760 {}
N 1940 1760 1940 1860 {}
N 1940 1860 1960 1860 {}
N 2000 1760 2000 1730 {}
N 2000 1730 2000 1710 {}
N 2000 1860 2000 1890 {}
N 2000 1890 2000 1910 {}
N 1560 1810 1740 1810 {}
N 1800 1810 1940 1810 {}
N 2000 1810 2100 1810 {}
N 2790 1720 2790 1690 {}
N 2790 1690 2790 1670 {}
N 2790 2020 2790 2050 {}
N 2790 2050 2790 2070 {}
N 3130 1720 3130 1750 {}
N 3130 1750 3130 1770 {}
N 2790 1750 2790 1790 {}
N 2790 1850 2790 1890 {}
N 2790 1950 2790 1990 {}
N 2790 1820 2680 1820 {}
N 2680 1820 2680 1790 {}
N 2790 1920 2680 1920 {}
N 2680 1920 2680 1960 {}
N 2750 1720 2650 1720 {}
N 2650 1720 2650 2020 {}
N 2650 2020 2750 2020 {}
N 2550 1850 2550 1890 {}
N 2510 1820 2490 1820 {}
N 2490 1820 2490 1920 {}
N 2490 1920 2510 1920 {}
N 2550 1820 2550 1790 {}
N 2550 1790 2550 1770 {}
N 2550 1920 2550 1950 {}
N 2550 1950 2550 1970 {}
N 2550 1870 2650 1870 {}
N 2410 1870 2490 1870 {}
N 2410 1640 3070 1640 {}
N 3070 1640 3070 1720 {}
N 3070 1720 3090 1720 {}
N 2830 1820 3230 1820 {}
N 2790 1870 3230 1870 {}
N 2830 1920 3230 1920 {}
N 3130 1690 3130 1660 {}
N 3130 1660 3230 1660 {}
C {devices/iopin.sym} -140 60 0 1 {name=p1 lab=spad}
C {devices/ipin.sym} -140 100 0 0 {name=p2 lab=vbias_dead}
C {devices/ipin.sym} -140 140 0 0 {name=p3 lab=vref_dead}
C {devices/ipin.sym} -140 180 0 0 {name=p4 lab=reset}
C {devices/ipin.sym} -140 220 0 0 {name=p5 lab=row_sel}
C {devices/ipin.sym} -140 260 0 0 {name=p6 lab=row_sel_b}
C {devices/iopin.sym} 3980 60 0 0 {name=p7 lab=hitor}
C {devices/iopin.sym} 3980 100 0 0 {name=p8 lab=data_b}
C {devices/iopin.sym} -140 300 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -140 340 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 350 220 0 0 {name=Mhd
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 120 0 0 {name=Minh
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 220 0 0 {name=Mrea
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 570 120 0 0 {name=Mcp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 570 220 0 0 {name=Mcn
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1130 120 0 0 {name=Mdp1
W=3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1130 220 0 0 {name=Mdp2
W=2.52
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1130 320 0 0 {name=Mdn1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1330 320 0 0 {name=Mdn2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1570 370 0 0 {name=Mlp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1570 470 0 0 {name=Mln
W=0.42
L=3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1910 220 0 0 {name=Ms1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2110 220 0 0 {name=Ms2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2310 220 0 0 {name=Ms3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1910 320 0 0 {name=Ms4
W=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1910 420 0 0 {name=Ms5
W=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1910 520 0 0 {name=Ms6
W=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 880 0 0 {name=Mrp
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 980 0 0 {name=Mrn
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2830 230 0 0 {name=Mh1
W=1.68
L=0.65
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3070 230 0 0 {name=Mh2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2830 330 0 0 {name=Mh3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2830 430 0 0 {name=Mh4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3370 230 0 0 {name=Mh5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3570 230 0 0 {name=Mh6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3370 330 0 0 {name=Mh7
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3370 430 0 0 {name=Mh8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 670 990 0 0 {name=Mb1
W=1.68
L=0.8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 910 990 0 0 {name=Mb2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 670 1090 0 0 {name=Mb3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 670 1190 0 0 {name=Mb4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1210 990 0 0 {name=Mb5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1410 990 0 0 {name=Mb6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1610 990 0 0 {name=Mb7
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1210 1090 0 0 {name=Mb8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1210 1190 0 0 {name=Mb9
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1210 1290 0 0 {name=Mb10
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 880 0 0 {name=Ma1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 980 0 0 {name=Ma2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 1080 0 0 {name=Ma3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 1080 0 0 {name=Ma4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2930 980 0 0 {name=Mo1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2930 1080 0 0 {name=Mo2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3130 980 0 0 {name=Mo3
W=0.42
L=1.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3130 1080 0 0 {name=Mo4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3470 880 0 0 {name=Mo5
W=2.52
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3470 980 0 0 {name=Mo6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3470 1080 0 0 {name=Mo7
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3670 1080 0 0 {name=Mo8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1690 0 0 {name=Mt1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1790 0 0 {name=Mt2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1890 0 0 {name=Mt3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1990 0 0 {name=Mt4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2140 0 0 {name=Mk
W=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1890 0 0 {name=Ccap model=cap_mim_m3_1 W=5.05 L=5.05 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1860 0 0 {name=Mc1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 1860 0 1 {name=Mc2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1760 0 0 {name=Mc3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 1760 0 1 {name=Mc4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1170 2010 0 0 {name=Mc5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1170 2110 0 0 {name=Mc6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 1760 0 0 {name=Mc7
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 1760 0 0 {name=Mc8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 1860 0 0 {name=Mc9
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 1760 0 0 {name=Mc10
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 1860 0 0 {name=Mc11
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3110 1720 0 0 {name=Mor1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2770 1720 0 0 {name=Mr1
W=3.78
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2810 1820 0 1 {name=Mr2
W=3.78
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2810 1920 0 1 {name=Mr3
W=3.36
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2770 2020 0 0 {name=Mr4
W=3.36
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2530 1820 0 0 {name=Mr5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2530 1920 0 0 {name=Mr6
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
C {devices/lab_pin.sym} 170 70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 270 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 50 120 0 0 {name=l3 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 50 220 0 0 {name=l4 sig_type=std_logic lab=rearm}
C {devices/lab_pin.sym} 370 270 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 590 70 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 590 270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 50 170 0 0 {name=l8 sig_type=std_logic lab=spad}
C {devices/lab_pin.sym} 690 170 0 1 {name=l9 sig_type=std_logic lab=det_b}
C {devices/lab_pin.sym} 1150 70 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 370 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1350 370 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 170 0 1 {name=l14 sig_type=std_logic lab=d_1}
C {devices/lab_pin.sym} 1150 270 0 0 {name=l15 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1010 270 0 0 {name=l16 sig_type=std_logic lab=det_b}
C {devices/lab_pin.sym} 1010 120 0 0 {name=l17 sig_type=std_logic lab=rearm}
C {devices/lab_pin.sym} 1590 320 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1590 520 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1930 170 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2130 170 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2330 170 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2430 270 0 1 {name=l23 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1930 370 0 1 {name=l24 sig_type=std_logic lab=s_1}
C {devices/lab_pin.sym} 1930 470 0 1 {name=l25 sig_type=std_logic lab=s_2}
C {devices/lab_pin.sym} 2040 450 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1930 570 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 180 0 0 {name=l28 sig_type=std_logic lab=det_late_b}
C {devices/lab_pin.sym} 1010 600 0 0 {name=l29 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2850 180 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3090 180 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3390 180 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3590 180 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 360 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2850 480 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3500 360 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3390 480 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2850 380 0 1 {name=l38 sig_type=std_logic lab=h_1}
C {devices/lab_pin.sym} 3390 380 0 1 {name=l39 sig_type=std_logic lab=h_2}
C {devices/lab_pin.sym} 2730 280 0 0 {name=l40 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 3770 330 0 1 {name=l41 sig_type=std_logic lab=hit_b}
C {devices/lab_pin.sym} 3200 70 0 1 {name=l42 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 3530 150 0 1 {name=l43 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 170 830 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 1030 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 50 930 0 0 {name=l46 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 250 930 0 1 {name=l47 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 690 940 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 930 940 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 940 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1430 940 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1630 940 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1120 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 690 1240 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 1220 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1230 1340 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 690 1140 0 1 {name=l57 sig_type=std_logic lab=b_1}
C {devices/lab_pin.sym} 1230 1140 0 1 {name=l58 sig_type=std_logic lab=b_2}
C {devices/lab_pin.sym} 1230 1240 0 1 {name=l59 sig_type=std_logic lab=b_3}
C {devices/lab_pin.sym} 570 1040 0 0 {name=l60 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1810 1090 0 1 {name=l61 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} 1040 830 0 1 {name=l62 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 1370 910 0 1 {name=l63 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1570 870 0 1 {name=l64 sig_type=std_logic lab=trip_b}
C {devices/lab_pin.sym} 2260 830 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2370 950 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 1130 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 1130 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 930 0 1 {name=l69 sig_type=std_logic lab=a_1}
C {devices/lab_pin.sym} 2560 1030 0 1 {name=l70 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l71 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 2120 880 0 0 {name=l72 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2950 930 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2950 1130 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3150 930 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3150 1130 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2830 1030 0 0 {name=l77 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 2950 1020 0 1 {name=l78 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 3150 1020 0 1 {name=l79 sig_type=std_logic lab=arm_late}
C {devices/lab_pin.sym} 3490 830 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3600 950 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3490 1130 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3690 1130 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3490 930 0 1 {name=l84 sig_type=std_logic lab=r_1}
C {devices/lab_pin.sym} 3790 1030 0 1 {name=l85 sig_type=std_logic lab=rearm}
C {devices/lab_pin.sym} 220 1640 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 2040 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 330 1760 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 330 1920 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1740 0 1 {name=l90 sig_type=std_logic lab=t_1}
C {devices/lab_pin.sym} 220 1940 0 1 {name=l91 sig_type=std_logic lab=ramp_s}
C {devices/lab_pin.sym} 100 1790 0 0 {name=l92 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 100 1990 0 0 {name=l93 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 220 2090 0 1 {name=l94 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} 220 2190 0 1 {name=l95 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} 280 2140 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 2140 0 0 {name=l97 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 440 1940 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 1840 0 1 {name=l99 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1060 1710 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 1710 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=l102 sig_type=std_logic lab=cmp_d}
C {devices/lab_pin.sym} 1170 1890 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1210 1830 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1860 0 0 {name=l105 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1400 2240 0 1 {name=l106 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} 1190 1950 0 1 {name=l107 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1190 2060 0 1 {name=l108 sig_type=std_logic lab=tail_s}
C {devices/lab_pin.sym} 1300 2040 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1190 2160 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 2110 0 0 {name=l111 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 1500 1640 0 1 {name=l112 sig_type=std_logic lab=busy}
C {devices/lab_pin.sym} 1560 1710 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 1810 0 0 {name=l114 sig_type=std_logic lab=cmpo}
C {devices/lab_pin.sym} 1800 1710 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1910 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 1710 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 1910 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 1800 0 1 {name=l119 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 2100 1810 0 1 {name=l120 sig_type=std_logic lab=trip_b}
C {devices/lab_pin.sym} 2790 1670 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2790 2070 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3130 1770 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2790 1770 0 1 {name=l124 sig_type=std_logic lab=r_p}
C {devices/lab_pin.sym} 2790 1970 0 1 {name=l125 sig_type=std_logic lab=r_n}
C {devices/lab_pin.sym} 2680 1790 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 1960 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2550 1770 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2550 1970 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2550 1860 0 1 {name=l130 sig_type=std_logic lab=hit_read}
C {devices/lab_pin.sym} 2410 1870 0 0 {name=l131 sig_type=std_logic lab=hit_b}
C {devices/lab_pin.sym} 2410 1640 0 0 {name=l132 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 3230 1820 0 1 {name=l133 sig_type=std_logic lab=row_sel_b}
C {devices/lab_pin.sym} 3230 1870 0 1 {name=l134 sig_type=std_logic lab=data_b}
C {devices/lab_pin.sym} 3230 1920 0 1 {name=l135 sig_type=std_logic lab=row_sel}
C {devices/lab_pin.sym} 3230 1660 0 1 {name=l136 sig_type=std_logic lab=hitor}
