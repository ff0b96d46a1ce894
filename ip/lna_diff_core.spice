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

.ends lna_diff_core
