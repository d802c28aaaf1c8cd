v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -80 100 100 {}
L 7 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=data_b_0 dir=in}
T {data_b_0} -95 -66 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=data_b_1 dir=in}
T {data_b_1} -95 -46 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=data_b_2 dir=in}
T {data_b_2} -95 -26 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=data_b_3 dir=in}
T {data_b_3} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=col_sel_0 dir=in}
T {col_sel_0} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=col_sel_1 dir=in}
T {col_sel_1} -95 34 0 0 0.2 0.2 {}
L 7 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=data_hit dir=out}
T {data_hit} 95 -66 0 1 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vdd dir=inout}
T {vdd} -95 54 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vss dir=inout}
T {vss} -95 74 0 0 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 105 0 0 0.25 0.25 {hcenter=true}
T {drawn by xschem/draw/column_mux.py} 0 130 0 0 0.2 0.2 {hide=true}
