* Lumped coil, Q = 10 at 2.44 GHz
.subckt coil a b l=1n
* ideal inductor of the lumped coil model
lcoil a mid {l}
* series loss for Q = 10 at 2.44 GHz, noisy at the circuit temperature
rloss mid b {6.2832*2.44e9*l/10}
.ends coil
