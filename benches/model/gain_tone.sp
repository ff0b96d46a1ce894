Model block: gain stage driven at its gate with stage 1's output
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice
.include $SIGNOFF_DIR/gain_tone.spice
.csparam cycles={cycles} levels={levels}

* supply of the top level, with its decoupling and return
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice
xdecoupling vdd vss decoupling

* gain stage on its output network, with the input stage biased and on its own networks
xinput rf_in g1 s1 vss vss_in input_network
rsource rf_in 0 50 noisy=0
xcore g1 s1 d1 g2 d2 vdd vss enable lna_core
xmatching d1 gate_g2 d2 rf_out vdd vss matching
rgate2 gate_g2 g2 {rgate2}
rload rf_out 0 50 noisy=0

* stage 1's output replayed through 1 nF, which swamps the interstage's 0.5 pF
cdrive tone gate_g2 1n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

let tstop = levels*cycles/2.44e9
save v(g2) v(rf_out)
tran 6.403689p $&tstop 0 6.403689p
wrdata gain_tone.txt v(g2) v(rf_out)
.endc
.end
