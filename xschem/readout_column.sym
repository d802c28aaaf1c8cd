v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -60 100 60 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=spad[63:0] dir=inout}
T {spad[63:0]} -95 -46 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=row_addr[3:0] dir=in}
T {row_addr[3:0]} -95 -26 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=col_sel[1:0] dir=in}
T {col_sel[1:0]} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=reset dir=in}
T {reset} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ibias_dead dir=inout}
T {ibias_dead} -95 34 0 0 0.2 0.2 {}
L 7 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=hit_or dir=out}
T {hit_or} 95 -46 0 1 0.2 0.2 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=data_hit dir=out}
T {data_hit} 95 -26 0 1 0.2 0.2 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
T {vdd} 95 -6 0 1 0.2 0.2 {}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
T {vss} 95 14 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.25 0.25 {hcenter=true}
T {drawn by xschem/draw/readout_column.py} 0 90 0 0 0.2 0.2 {hide=true}
