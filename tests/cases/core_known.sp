* Core with known parameters
* a series gate resistance into a capacitor, a drain current with linear, square and cubic terms
* about a gate bias of 0.5 V, and a drain conductance with its capacitance
.subckt core_known g s d gm3=0.8
rgate g gi 4
cgate gi s 0.7p
bdrain d s i = 600u + 15m*(v(gi,s)-0.5) + 0.2*(v(gi,s)-0.5)*(v(gi,s)-0.5) + gm3*(v(gi,s)-0.5)*(v(gi,s)-0.5)*(v(gi,s)-0.5)
rout d s 8k
cout d s 0.12p
.ends core_known
