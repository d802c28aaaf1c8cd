v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -50 100 50 {}
L 7 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=ibias_dead dir=inout}
T {ibias_dead} -95 -36 0 0 0.2 0.2 {}
L 7 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vbias_dead dir=out}
T {vbias_dead} 95 -36 0 1 0.2 0.2 {}
L 7 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=vref_dead dir=out}
T {vref_dead} 95 -16 0 1 0.2 0.2 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=vdd dir=inout}
T {vdd} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=vss dir=inout}
T {vss} 95 24 0 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 55 0 0 0.25 0.25 {hcenter=true}
