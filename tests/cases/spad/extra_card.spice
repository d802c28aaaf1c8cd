** SPAD model with a leak across the junction
.subckt spad_model anode event vss
*.PININFO anode:B event:I vss:B
Cj anode vss 150f m=1
Bav vss anode I = min(max(v(st), 0), 1)*max(1.0 - v(anode), 0)/2000 m=1
Bst vss st I = ((1 - (1 - 0.5*(1 + tanh((v(event) - 0.5)/0.04))*0.5*(1 + tanh((0.9 - v(anode))/0.01)))*(1 - 0.5*(1 + tanh((v(st) -
+ 0.5)/0.04))*0.5*(1 + tanh(((1.0 - v(anode))/2000 - 20u)/2u)))) - v(st))*1e-4 m=1
Cst st vss 10f m=1
Rleak anode vss 1G
.ends
