v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -320 100 340 {}
L 7 -120 -300 -100 -300 {}
B 5 -122.5 -302.5 -117.5 -297.5 {name=row_addr_0 dir=in}
T {row_addr_0} -95 -306 0 0 0.2 0.2 {}
L 7 -120 -280 -100 -280 {}
B 5 -122.5 -282.5 -117.5 -277.5 {name=row_addr_1 dir=in}
T {row_addr_1} -95 -286 0 0 0.2 0.2 {}
L 7 -120 -260 -100 -260 {}
B 5 -122.5 -262.5 -117.5 -257.5 {name=row_addr_2 dir=in}
T {row_addr_2} -95 -266 0 0 0.2 0.2 {}
L 7 -120 -240 -100 -240 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=row_addr_3 dir=in}
T {row_addr_3} -95 -246 0 0 0.2 0.2 {}
L 7 120 -300 100 -300 {}
B 5 117.5 -302.5 122.5 -297.5 {name=row_sel_0 dir=out}
T {row_sel_0} 95 -306 0 1 0.2 0.2 {}
L 7 120 -280 100 -280 {}
B 5 117.5 -282.5 122.5 -277.5 {name=row_sel_1 dir=out}
T {row_sel_1} 95 -286 0 1 0.2 0.2 {}
L 7 120 -260 100 -260 {}
B 5 117.5 -262.5 122.5 -257.5 {name=row_sel_2 dir=out}
T {row_sel_2} 95 -266 0 1 0.2 0.2 {}
L 7 120 -240 100 -240 {}
B 5 117.5 -242.5 122.5 -237.5 {name=row_sel_3 dir=out}
T {row_sel_3} 95 -246 0 1 0.2 0.2 {}
L 7 120 -220 100 -220 {}
B 5 117.5 -222.5 122.5 -217.5 {name=row_sel_4 dir=out}
T {row_sel_4} 95 -226 0 1 0.2 0.2 {}
L 7 120 -200 100 -200 {}
B 5 117.5 -202.5 122.5 -197.5 {name=row_sel_5 dir=out}
T {row_sel_5} 95 -206 0 1 0.2 0.2 {}
L 7 120 -180 100 -180 {}
B 5 117.5 -182.5 122.5 -177.5 {name=row_sel_6 dir=out}
T {row_sel_6} 95 -186 0 1 0.2 0.2 {}
L 7 120 -160 100 -160 {}
B 5 117.5 -162.5 122.5 -157.5 {name=row_sel_7 dir=out}
T {row_sel_7} 95 -166 0 1 0.2 0.2 {}
L 7 120 -140 100 -140 {}
B 5 117.5 -142.5 122.5 -137.5 {name=row_sel_8 dir=out}
T {row_sel_8} 95 -146 0 1 0.2 0.2 {}
L 7 120 -120 100 -120 {}
B 5 117.5 -122.5 122.5 -117.5 {name=row_sel_9 dir=out}
T {row_sel_9} 95 -126 0 1 0.2 0.2 {}
L 7 120 -100 100 -100 {}
B 5 117.5 -102.5 122.5 -97.5 {name=row_sel_10 dir=out}
T {row_sel_10} 95 -106 0 1 0.2 0.2 {}
L 7 120 -80 100 -80 {}
B 5 117.5 -82.5 122.5 -77.5 {name=row_sel_11 dir=out}
T {row_sel_11} 95 -86 0 1 0.2 0.2 {}
L 7 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=row_sel_12 dir=out}
T {row_sel_12} 95 -66 0 1 0.2 0.2 {}
L 7 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=row_sel_13 dir=out}
T {row_sel_13} 95 -46 0 1 0.2 0.2 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=row_sel_14 dir=out}
T {row_sel_14} 95 -26 0 1 0.2 0.2 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=row_sel_15 dir=out}
T {row_sel_15} 95 -6 0 1 0.2 0.2 {}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=row_sel_b_0 dir=out}
T {row_sel_b_0} 95 14 0 1 0.2 0.2 {}
L 7 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=row_sel_b_1 dir=out}
T {row_sel_b_1} 95 34 0 1 0.2 0.2 {}
L 7 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=row_sel_b_2 dir=out}
T {row_sel_b_2} 95 54 0 1 0.2 0.2 {}
L 7 120 80 100 80 {}
B 5 117.5 77.5 122.5 82.5 {name=row_sel_b_3 dir=out}
T {row_sel_b_3} 95 74 0 1 0.2 0.2 {}
L 7 120 100 100 100 {}
B 5 117.5 97.5 122.5 102.5 {name=row_sel_b_4 dir=out}
T {row_sel_b_4} 95 94 0 1 0.2 0.2 {}
L 7 120 120 100 120 {}
B 5 117.5 117.5 122.5 122.5 {name=row_sel_b_5 dir=out}
T {row_sel_b_5} 95 114 0 1 0.2 0.2 {}
L 7 120 140 100 140 {}
B 5 117.5 137.5 122.5 142.5 {name=row_sel_b_6 dir=out}
T {row_sel_b_6} 95 134 0 1 0.2 0.2 {}
L 7 120 160 100 160 {}
B 5 117.5 157.5 122.5 162.5 {name=row_sel_b_7 dir=out}
T {row_sel_b_7} 95 154 0 1 0.2 0.2 {}
L 7 120 180 100 180 {}
B 5 117.5 177.5 122.5 182.5 {name=row_sel_b_8 dir=out}
T {row_sel_b_8} 95 174 0 1 0.2 0.2 {}
L 7 120 200 100 200 {}
B 5 117.5 197.5 122.5 202.5 {name=row_sel_b_9 dir=out}
T {row_sel_b_9} 95 194 0 1 0.2 0.2 {}
L 7 120 220 100 220 {}
B 5 117.5 217.5 122.5 222.5 {name=row_sel_b_10 dir=out}
T {row_sel_b_10} 95 214 0 1 0.2 0.2 {}
L 7 120 240 100 240 {}
B 5 117.5 237.5 122.5 242.5 {name=row_sel_b_11 dir=out}
T {row_sel_b_11} 95 234 0 1 0.2 0.2 {}
L 7 120 260 100 260 {}
B 5 117.5 257.5 122.5 262.5 {name=row_sel_b_12 dir=out}
T {row_sel_b_12} 95 254 0 1 0.2 0.2 {}
L 7 120 280 100 280 {}
B 5 117.5 277.5 122.5 282.5 {name=row_sel_b_13 dir=out}
T {row_sel_b_13} 95 274 0 1 0.2 0.2 {}
L 7 120 300 100 300 {}
B 5 117.5 297.5 122.5 302.5 {name=row_sel_b_14 dir=out}
T {row_sel_b_14} 95 294 0 1 0.2 0.2 {}
L 7 120 320 100 320 {}
B 5 117.5 317.5 122.5 322.5 {name=row_sel_b_15 dir=out}
T {row_sel_b_15} 95 314 0 1 0.2 0.2 {}
L 7 -120 -220 -100 -220 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=vdd dir=inout}
T {vdd} -95 -226 0 0 0.2 0.2 {}
L 7 -120 -200 -100 -200 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=vss dir=inout}
T {vss} -95 -206 0 0 0.2 0.2 {}
T {@symname} 0 -340 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 345 0 0 0.25 0.25 {hcenter=true}
T {drawn by xschem/draw/row_decoder.py} 0 370 0 0 0.2 0.2 {hide=true}
