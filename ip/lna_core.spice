* LNA core
.subckt lna_core g1 s1 d1 g2 d2 vdd vss enable

* stages
xinput g1 s1 d1 vc1 vss input_cascode
xgain g2 d2 vc2 vss gain_cascode

* bias and its power-down
xpower enable en enb vdd vss power_down
xreference vdd vss vbp en enb bias_ref
xdistribution vdd vss vbp g1 g2 vc1 vc2 enb bias_dist
.ends lna_core
