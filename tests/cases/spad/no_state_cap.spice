** SPAD model without the state capacitor
.subckt spad_model anode event vss
*.PININFO anode:B event:I vss:B
Cj anode vss {cj} m=1
Bav vss anode I = min(max(v(st), 0), 1)*max({vov} - v(anode), 0)/{rav} m=1
Bst vss st I = ((1 - (1 - 0.5*(1 + tanh((v(event) - 0.5)/0.04))*0.5*(1 + tanh(({vov - 0.1} - v(anode))/0.01)))*(1 - 0.5*(1 + tanh((v(st) -
+ 0.5)/0.04))*0.5*(1 + tanh((({vov} - v(anode))/{rav} - 20u)/2u)))) - v(st))*1e-4 m=1
.param cj=150f vov=1.0 rav=2000
.ends
