v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -120 100 120 {}
L 7 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=spad_0 dir=inout}
T {spad_0} -95 -106 0 0 0.2 0.2 {}
L 7 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=spad_1 dir=inout}
T {spad_1} -95 -86 0 0 0.2 0.2 {}
L 7 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=spad_2 dir=inout}
T {spad_2} -95 -66 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=spad_3 dir=inout}
T {spad_3} -95 -46 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vbias_dead dir=in}
T {vbias_dead} -95 -26 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vref_dead dir=in}
T {vref_dead} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=reset dir=in}
T {reset} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=row_sel_0 dir=in}
T {row_sel_0} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=row_sel_b_0 dir=in}
T {row_sel_b_0} -95 54 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=row_sel_1 dir=in}
T {row_sel_1} -95 74 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=row_sel_b_1 dir=in}
T {row_sel_b_1} -95 94 0 0 0.2 0.2 {}
L 7 120 -100 100 -100 {}
B 5 117.5 -102.5 122.5 -97.5 {name=hitor_0 dir=inout}
T {hitor_0} 95 -106 0 1 0.2 0.2 {}
L 7 120 -80 100 -80 {}
B 5 117.5 -82.5 122.5 -77.5 {name=data_b_0 dir=inout}
T {data_b_0} 95 -86 0 1 0.2 0.2 {}
L 7 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=hitor_1 dir=inout}
T {hitor_1} 95 -66 0 1 0.2 0.2 {}
L 7 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=data_b_1 dir=inout}
T {data_b_1} 95 -46 0 1 0.2 0.2 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vdd dir=inout}
T {vdd} 95 -26 0 1 0.2 0.2 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=vss dir=inout}
T {vss} 95 -6 0 1 0.2 0.2 {}
T {@symname} 0 -140 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 125 0 0 0.25 0.25 {hcenter=true}
T {drawn by xschem/draw/readout_tile.py} 0 150 0 0 0.2 0.2 {hide=true}
