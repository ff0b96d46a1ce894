* Differential LNA core
.subckt lna_diff_core g1p g1n s1p s1n d1p d1n g2p g2n d2p d2n vdd vss enable

* stages of both halves
xinputp g1p s1p d1p vc1 vss input_cascode
xinputn g1n s1n d1n vc1 vss input_cascode
xgainp g2p d2p vc2 vss gain_cascode
xgainn g2n d2n vc2 vss gain_cascode

* shared bias and its power-down
xpower enable en enb vdd vss power_down
xreference vdd vss vbp en enb bias_ref
xdistribution vdd vss vbp g1p g1n g2p g2n vc1 vc2 enb bias_dist_diff

* estimated wire loads, each half as drawn in the single-ended core (its extracted net capacitance)
cwire_g1p g1p vss 70f
cwire_g1n g1n vss 70f
cwire_s1p s1p vss 54f
cwire_s1n s1n vss 54f
cwire_d1p d1p vss 31f
cwire_d1n d1n vss 31f
cwire_g2p g2p vss 19f
cwire_g2n g2n vss 19f
cwire_d2p d2p vss 24f
cwire_d2n d2n vss 24f
.ends lna_diff_core
