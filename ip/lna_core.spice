* LNA core
.subckt lna_core g1 s1 d1 g2 d2 vdd vss

* stages
xinput g1 s1 d1 vc1 vss input_cascode
xgain g2 d2 vc2 vss gain_cascode

* bias
xreference vdd vss vbp bias_ref
xdistribution vdd vss vbp g1 g2 vc1 vc2 bias_dist
.ends lna_core
