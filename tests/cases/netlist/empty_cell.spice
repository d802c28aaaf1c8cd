.subckt top a b
* nothing inside
.ends
