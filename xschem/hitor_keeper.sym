v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -40 100 40 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=hitor dir=inout}
T {hitor} 95 -26 0 1 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=reset dir=in}
T {reset} -95 -26 0 0 0.2 0.2 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=sense dir=out}
T {sense} 95 -6 0 1 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
T {vdd} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
T {vss} -95 14 0 0 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 45 0 0 0.25 0.25 {hcenter=true}
T {drawn by xschem/draw/hitor_keeper.py} 0 70 0 0 0.2 0.2 {hide=true}
