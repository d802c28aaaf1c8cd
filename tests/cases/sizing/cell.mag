magic
tech sky130A
magscale 1 2
<< nwell >>
rect 0 0 5000 600
rect 4832 0 5000 4000
<< metal1 >>
rect 100 3800 4900 4000
<< end >>
