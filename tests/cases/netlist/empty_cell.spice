.subckt top a b
x1 a b inv
.ends
