v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {readout_tile} -180 -140 0 0 0.6 0.6 {}
T {drawn by xschem/draw/readout_tile.py} -180 -80 0 0 0.3 0.3 {}
T {2 x 2 array of readout_cell, instance 2 r + c} 0 0 0 0 0.4 0.4 {}
T {row 0} 0 650 0 0 0.3 0.3 {}
T {row 1} 0 230 0 0 0.3 0.3 {}
T {column 0} 480 60 0 0 0.3 0.3 {}
T {column 1} 1240 60 0 0 0.3 0.3 {}
N 400 620 360 620 {}
N 400 640 360 640 {}
N 400 660 360 660 {}
N 400 680 360 680 {}
N 640 660 680 660 {}
N 640 680 680 680 {}
N 400 700 360 700 {}
N 360 700 360 810 {}
N 400 720 380 720 {}
N 380 720 380 790 {}
N 640 640 740 640 {}
N 640 620 760 620 {}
N 1160 620 1120 620 {}
N 1160 640 1120 640 {}
N 1160 660 1120 660 {}
N 1160 680 1120 680 {}
N 1400 660 1440 660 {}
N 1400 680 1440 680 {}
N 1160 700 1120 700 {}
N 1120 700 1120 810 {}
N 1160 720 1140 720 {}
N 1140 720 1140 790 {}
N 1400 640 1500 640 {}
N 1400 620 1520 620 {}
N 400 200 360 200 {}
N 400 220 360 220 {}
N 400 240 360 240 {}
N 400 260 360 260 {}
N 640 240 680 240 {}
N 640 260 680 260 {}
N 400 280 360 280 {}
N 360 280 360 390 {}
N 400 300 380 300 {}
N 380 300 380 370 {}
N 640 220 740 220 {}
N 640 200 760 200 {}
N 1160 200 1120 200 {}
N 1160 220 1120 220 {}
N 1160 240 1120 240 {}
N 1160 260 1120 260 {}
N 1400 240 1440 240 {}
N 1400 260 1440 260 {}
N 1160 280 1120 280 {}
N 1120 280 1120 390 {}
N 1160 300 1140 300 {}
N 1140 300 1140 370 {}
N 1400 220 1500 220 {}
N 1400 200 1520 200 {}
N 200 790 1140 790 {}
N 200 810 1120 810 {}
N 200 370 1140 370 {}
N 200 390 1120 390 {}
N 740 120 740 640 {}
N 760 200 760 850 {}
N 1500 120 1500 640 {}
N 1520 200 1520 850 {}
C {devices/iopin.sym} -140 60 0 1 {name=p1 lab=spad_0}
C {devices/iopin.sym} -140 90 0 1 {name=p2 lab=spad_1}
C {devices/iopin.sym} -140 120 0 1 {name=p3 lab=spad_2}
C {devices/iopin.sym} -140 150 0 1 {name=p4 lab=spad_3}
C {devices/ipin.sym} -140 180 0 0 {name=p5 lab=vbias_dead}
C {devices/ipin.sym} -140 210 0 0 {name=p6 lab=vref_dead}
C {devices/ipin.sym} -140 240 0 0 {name=p7 lab=reset}
C {devices/ipin.sym} -140 270 0 0 {name=p8 lab=row_sel_0}
C {devices/ipin.sym} -140 300 0 0 {name=p9 lab=row_sel_b_0}
C {devices/ipin.sym} -140 330 0 0 {name=p10 lab=row_sel_1}
C {devices/ipin.sym} -140 360 0 0 {name=p11 lab=row_sel_b_1}
C {devices/iopin.sym} 1730 60 0 0 {name=p12 lab=hitor_0}
C {devices/iopin.sym} 1730 90 0 0 {name=p13 lab=data_b_0}
C {devices/iopin.sym} 1730 120 0 0 {name=p14 lab=hitor_1}
C {devices/iopin.sym} 1730 150 0 0 {name=p15 lab=data_b_1}
C {devices/iopin.sym} 1730 180 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} 1730 210 0 0 {name=p17 lab=vss}
C {readout_cell.sym} 520 670 0 0 {name=x0}
C {readout_cell.sym} 1280 670 0 0 {name=x1}
C {readout_cell.sym} 520 250 0 0 {name=x2}
C {readout_cell.sym} 1280 250 0 0 {name=x3}
C {devices/lab_pin.sym} 360 620 0 0 {name=l1 sig_type=std_logic lab=spad_0}
C {devices/lab_pin.sym} 360 640 0 0 {name=l2 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 360 660 0 0 {name=l3 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} 360 680 0 0 {name=l4 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 680 660 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 680 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l7 sig_type=std_logic lab=spad_1}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l8 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 1120 660 0 0 {name=l9 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} 1120 680 0 0 {name=l10 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1440 660 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 680 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 200 0 0 {name=l13 sig_type=std_logic lab=spad_2}
C {devices/lab_pin.sym} 360 220 0 0 {name=l14 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 360 240 0 0 {name=l15 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} 360 260 0 0 {name=l16 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 680 240 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 260 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l19 sig_type=std_logic lab=spad_3}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l20 sig_type=std_logic lab=vbias_dead}
C {devices/lab_pin.sym} 1120 240 0 0 {name=l21 sig_type=std_logic lab=vref_dead}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l22 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1440 240 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 260 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 790 0 0 {name=l25 sig_type=std_logic lab=row_sel_b_0}
C {devices/lab_pin.sym} 200 810 0 0 {name=l26 sig_type=std_logic lab=row_sel_0}
C {devices/lab_pin.sym} 200 370 0 0 {name=l27 sig_type=std_logic lab=row_sel_b_1}
C {devices/lab_pin.sym} 200 390 0 0 {name=l28 sig_type=std_logic lab=row_sel_1}
C {devices/lab_pin.sym} 740 120 0 0 {name=l29 sig_type=std_logic lab=data_b_0}
C {devices/lab_pin.sym} 760 850 0 1 {name=l30 sig_type=std_logic lab=hitor_0}
C {devices/lab_pin.sym} 1500 120 0 0 {name=l31 sig_type=std_logic lab=data_b_1}
C {devices/lab_pin.sym} 1520 850 0 1 {name=l32 sig_type=std_logic lab=hitor_1}
