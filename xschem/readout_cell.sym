v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -70 100 70 {}
L 7 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=spad dir=inout}
T {spad} -95 -56 0 0 0.2 0.2 {}
L 7 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vbias_dead dir=in}
T {vbias_dead} -95 -36 0 0 0.2 0.2 {}
L 7 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vref_dead dir=in}
T {vref_dead} -95 -16 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=reset dir=in}
T {reset} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=row_sel dir=in}
T {row_sel} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=row_sel_b dir=in}
T {row_sel_b} -95 44 0 0 0.2 0.2 {}
L 7 100 -50 120 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=hitor dir=inout}
T {hitor} 95 -56 0 1 0.2 0.2 {}
L 7 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=data_b dir=inout}
T {data_b} 95 -36 0 1 0.2 0.2 {}
L 7 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=vdd dir=inout}
T {vdd} 95 -16 0 1 0.2 0.2 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=vss dir=inout}
T {vss} 95 4 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.25 0.25 {hcenter=true}
