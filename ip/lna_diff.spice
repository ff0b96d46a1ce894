* Differential 2.4 GHz LNA

.subckt lna_diff rf_inp rf_inn rf_outp rf_outn vdd vss enable

* input networks, both Ls meeting at the common-mode return
xinputp rf_inp g1p s1p vss common input_network
xinputn rf_inn g1n s1n vss common input_network

* common-mode return, 2 nH, which the differential current never crosses
* return the common mode through a coil, because a resistor needs about 60 ohm for common-mode K above 1 with
* the 0.5 nH vss return at ff_cold, and its 0.4 V would leave M1 in triode. The coil drops 18 mV in its 3.1 ohm of loss.
xlcm common vss coil l=2n

* core, and the interstage and output networks of each half
xcore g1p g1n s1p s1n d1p d1n g2p g2n d2p d2n vdd vss enable lna_diff_core
xmatchingp d1p gate_g2p d2p rf_outp vdd vss matching_diff
xmatchingn d1n gate_g2n d2n rf_outn vdd vss matching_diff
rgate2p gate_g2p g2p {rgate2}
rgate2n gate_g2n g2n {rgate2}

xdecoupling vdd vss decoupling
.ends lna_diff
