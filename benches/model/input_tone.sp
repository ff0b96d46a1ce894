Model block: input stage under a stepped tone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice
.include $SIGNOFF_DIR/input_tone.spice
.csparam cycles={cycles} levels={levels}

* supply of the top level, with its decoupling and return
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice
xdecoupling vdd vss decoupling

* available power stepped every few cycles from a 50 ohm source
btone tone 0 v = 0.63246*pow(10, (pstart + pstep*min(floor(time*2.44g/cycles), levels-1))/20)*sin(2*pi*2.44g*time)
rsource tone rf_in 50 noisy=0

* input stage on the interstage network, loaded by the gain stage's gate
xinput rf_in g1 s1 vss vss_in input_network
xcore g1 s1 d1 g2 d2 vdd vss enable lna_core
xmatching d1 gate_g2 d2_network rf_out vdd vss matching
rgate2 gate_g2 g2 {rgate2}
rload rf_out 0 50 noisy=0

* feed the gain stage's drain through a bias tee into 50 ohm, so that its own clipping stays out
lfeed2 vdd d2 1m
cblock2 d2 term2 1u
rterm2 term2 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

let tstop = levels*cycles/2.44e9
save v(g2)
tran 6.403689p $&tstop 0 6.403689p
wrdata input_tone.txt v(g2)
.endc
.end
