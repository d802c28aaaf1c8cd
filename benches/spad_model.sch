v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SPAD model, bench only: junction capacitance cj, excess bias vov, avalanche resistance rav,
trigger while the anode is below vov - 0.1 V, latching current 20 uA} -160 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -200 0 0 {name=p1 lab=anode}
C {devices/ipin.sym} -160 -170 0 0 {name=p2 lab=event}
C {devices/iopin.sym} -160 -140 0 0 {name=p3 lab=vss}
C {devices/capa.sym} 0 -100 0 0 {name=Cj value="\{cj\}" m=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l1 lab=anode}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l2 lab=vss}
C {devices/bsource.sym} 160 -100 0 0 {name=Bav VAR=I FUNC="min(max(v(st), 0), 1)*max(\{vov\} - v(anode), 0)/\{rav\}" m=1}
C {devices/lab_pin.sym} 160 -130 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l4 lab=anode}
C {devices/bsource.sym} 320 -100 0 0 {name=Bst VAR=I FUNC="((1 - (1 - 0.5*(1 + tanh((v(event) - 0.5)/0.04))*0.5*(1 + tanh((\{vov - 0.1\} - v(anode))/0.01)))*(1 - 0.5*(1 + tanh((v(st) - 0.5)/0.04))*0.5*(1 + tanh(((\{vov\} - v(anode))/\{rav\} - 20u)/2u)))) - v(st))*1e-4" m=1}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l6 lab=st}
C {devices/capa.sym} 480 -100 0 0 {name=Cst value=10f m=1}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l7 lab=st}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l8 lab=vss}
C {devices/code_shown.sym} -160 40 0 0 {name=defaults value="* Defaults. They stand here because xschem writes no parameters on the .subckt
* line of the model's own netlist. An instance overrides them (cj=200f).
.param cj=150f vov=1.0 rav=2000"}
