Model block of the variant: gain stage pair driven at its gates with the input stages' outputs
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice
.include $SIGNOFF_DIR/gain_tone.spice
.csparam cycles={cycles} levels={levels}

* coupled pairs with the differential inductance at Q = 10
.param pair_q=1

* supply and package returns of the testbenches, with the decoupling
vsupply supply 0 {vdd}
.include $ROOT/benches/diff/board.spice
xdecoupling vdd vss decoupling

* gain stages on their output networks, the input stages biased and on their own networks
xinputp rf_inp g1p s1p vss common input_network
xinputn rf_inn g1n s1n vss common input_network
xlcm common vss_in coil l=2n
rsourcep rf_inp 0 50 noisy=0
rsourcen rf_inn 0 50 noisy=0
xcore g1p g1n s1p s1n d1p d1n g2p g2n d2p d2n vdd vss enable lna_diff_core
xmatching d1p d1n gate_g2p gate_g2n d2p d2n rf_outp rf_outn vdd vss matching_diff
rgate2p gate_g2p g2p {rgate2}
rgate2n gate_g2n g2n {rgate2}
rloadp rf_outp 0 50 noisy=0
rloadn rf_outn 0 50 noisy=0

* each half's stage 1 output replayed through 1 nF, which swamps the interstage's 0.5 pF
cdrivep tonep gate_g2p 1n
cdriven tonen gate_g2n 1n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

let tstop = levels*cycles/2.44e9
save v(g2p) v(g2n) v(rf_outp) v(rf_outn)
tran 6.403689p $&tstop 0 6.403689p
wrdata gain_tone.txt v(g2p) v(g2n) v(rf_outp) v(rf_outn)
.endc
.end
