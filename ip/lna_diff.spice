* Differential 2.4 GHz LNA

.subckt lna_diff rf_inp rf_inn rf_outp rf_outn vdd vss vss_in enable

* input networks, both Ls meeting at the common-mode return
xinputp rf_inp g1p s1p vss common input_network
xinputn rf_inn g1n s1n vss common input_network

* common-mode return, 2 nH, which the differential current never crosses
* return the common mode through a coil, because a resistor needs about 60 ohm for common-mode K above 1 with
* the 0.5 nH vss return at ff_cold, and its 0.4 V would leave M1 in triode. The coil drops 18 mV in its 3.1 ohm of loss.
* return it through a pin of its own, because on the shared vss return the input loop and the supply decoupling
* met in one inductance, and the common mode oscillated near 0.35 GHz with 1.5 nH there at ff_cold
xlcm common vss_in coil l=2n

* core, and the interstage and output networks of both halves
xcore g1p g1n s1p s1n d1p d1n g2p g2n d2p d2n vdd vss enable lna_diff_core
xmatching d1p d1n gate_g2p gate_g2n d2p d2n rf_outp rf_outn vdd vss matching_diff
rgate2p gate_g2p g2p {rgate2}
rgate2n gate_g2n g2n {rgate2}

xdecoupling vdd vss decoupling
.ends lna_diff
