** the netlisted model with other line breaks, spacing and comments
.subckt spad_model anode event vss
* junction
Cj   anode vss {cj} m=1
Bav vss anode I = min(max(v(st), 0), 1)*max({vov} - v(anode), 0)/{rav}
+ m=1

Bst vss st I = ((1 - (1 - 0.5*(1 + tanh((v(event) - 0.5)/0.04))*0.5*(1 + tanh(({vov - 0.1} - v(anode))/0.01)))*(1 - 0.5*(1 + tanh((v(st) - 0.5)/0.04))*0.5*(1 + tanh((({vov} - v(anode))/{rav} - 20u)/2u)))) - v(st))*1e-4 m=1
Cst st vss 10f m=1
* defaults
.param   cj=150f vov=1.0
+ rav=2000
.ends
