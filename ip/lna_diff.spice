* Differential 2.4 GHz LNA

.subckt lna_diff rf_inp rf_inn rf_outp rf_outn vdd vss enable

* input networks, both Ls meeting at the common-mode return
xinputp rf_inp g1p s1p vss common input_network
xinputn rf_inn g1n s1n vss common input_network

* common-mode return, 10 ohm, which the differential current never crosses
* it degenerates the common-mode half, whose return would otherwise carry twice the vss inductance
xrcm common vss sky130_fd_pr__res_generic_po w=20 l=4.15

* core, and the interstage and output networks of each half
xcore g1p g1n s1p s1n d1p d1n g2p g2n d2p d2n vdd vss enable lna_diff_core
xmatchingp d1p gate_g2p d2p rf_outp vdd vss matching
xmatchingn d1n gate_g2n d2n rf_outn vdd vss matching
rgate2p gate_g2p g2p {rgate2}
rgate2n gate_g2n g2n {rgate2}

xdecoupling vdd vss decoupling
.ends lna_diff
