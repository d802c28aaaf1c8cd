v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_divider} -180 -140 0 0 0.6 0.6 {}
T {drawn by xschem/draw/vref_divider.py from xschem/draw/vref_divider.devices} -180 -80 0 0 0.3 0.3 {}
T {divider} 0 0 0 0 0.4 0.4 {}
N 60 150 60 190 {}
N 60 250 60 290 {}
N 60 90 60 70 {}
N 60 350 60 370 {}
N 40 120 0 120 {}
N 40 220 0 220 {}
N 40 320 0 320 {}
N 0 120 0 350 {}
N 60 170 180 170 {}
C {devices/opin.sym} 400 60 0 0 {name=p1 lab=vref_tap}
C {devices/iopin.sym} -140 60 0 1 {name=p2 lab=vdd}
C {devices/iopin.sym} -140 100 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 60 120 0 0 {name=Rt
W=0.35
L=460
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 60 220 0 0 {name=Rm
W=0.35
L=460
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 60 320 0 0 {name=Rb
W=0.35
L=460
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 370 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 350 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 270 0 1 {name=l4 sig_type=std_logic lab=divider_m}
C {devices/lab_pin.sym} 180 170 0 1 {name=l5 sig_type=std_logic lab=vref_tap}
