.subckt coil a b l=1n
* Q = 10 at 2.44 GHz, series loss held constant over frequency
l1 a mid {l}
r1 mid b {2*3.14159265*2.44e9*l/10}
.ends coil
