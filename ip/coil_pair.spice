* Coupled coil pair, Q = 10 at 2.44 GHz
.subckt coil_pair end1 tap1 end2 tap2 l=1n k=0.5

* windings, dotted so that a differential current adds their flux
* currents from end1 to tap1 and from end2 to tap2, the common mode, see l (1 - k)
* currents from end1 to tap1 and from tap2 to end2, the differential mode of matching_diff, see l (1 + k)
lwinding1 mid1 end1 {l}
lwinding2 end2 mid2 {l}
kpair lwinding1 lwinding2 {k}

* series loss of each winding, noisy at the circuit temperature
* pair_q selects the loss model, 0 for each winding at Q = 10 and 1 for the differential inductance at Q = 10
* the first damps the common mode least, and the second costs the differential mode most
rloss1 tap1 mid1 {6.2832*2.44e9*l*(1 + pair_q*k)/10}
rloss2 mid2 tap2 {6.2832*2.44e9*l*(1 + pair_q*k)/10}
.ends coil_pair
