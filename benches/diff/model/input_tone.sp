Model block of the variant: input stage pair under a stepped tone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice
.include $SIGNOFF_DIR/input_tone.spice
.csparam cycles={cycles} levels={levels}

* coupled pairs with the differential inductance at Q = 10
.param pair_q=1

* supply and package returns of the testbenches, with the decoupling
vsupply supply 0 {vdd}
.include $ROOT/benches/diff/board.spice
xdecoupling vdd vss decoupling

* available power stepped every few cycles from a 100 ohm differential source, half the EMF on each side
btone tone 0 v = 0.89443*pow(10, (pstart + pstep*min(floor(time*2.44g/cycles), levels-1))/20)*sin(2*pi*2.44g*time)
etonep tonep 0 tone 0 0.5
etonen tonen 0 tone 0 -0.5
rsourcep tonep rf_inp 50 noisy=0
rsourcen tonen rf_inn 50 noisy=0

* input stages with Lcm in place, on the interstage networks, loaded by the gain stages' gates
xinputp rf_inp g1p s1p vss common input_network
xinputn rf_inn g1n s1n vss common input_network
xlcm common vss_in coil l=2n
xcore g1p g1n s1p s1n d1p d1n g2p g2n d2p d2n vdd vss enable lna_diff_core
xmatching d1p d1n gate_g2p gate_g2n network2p network2n rf_outp rf_outn vdd vss matching_diff
rgate2p gate_g2p g2p {rgate2}
rgate2n gate_g2n g2n {rgate2}
rloadp rf_outp 0 50 noisy=0
rloadn rf_outn 0 50 noisy=0

* feed the gain stages' drains through bias tees into 50 ohm, so that their own clipping stays out
lfeed2p vdd d2p 1m
cblock2p d2p term2p 1u
rterm2p term2p 0 50 noisy=0
lfeed2n vdd d2n 1m
cblock2n d2n term2n 1u
rterm2n term2n 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

let tstop = levels*cycles/2.44e9
save v(g2p) v(g2n)
tran 6.403689p $&tstop 0 6.403689p
wrdata input_tone.txt v(g2p) v(g2n)
.endc
.end
