Model comparison of the variant: the whole amplifier
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice
.include $ROOT/ip/lna_diff.spice

* coupled pairs with the differential inductance at Q = 10
.param pair_q=1

* supply and package returns of the testbenches
vsupply supply 0 {vdd}
.include $ROOT/benches/diff/board.spice

* 50 ohm ports, positive pins first
vport1 rf_inp 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_outp 0 dc 0 ac 0 portnum 2 z0 50
vport3 rf_inn 0 dc 0 ac 0 portnum 3 z0 50
vport4 rf_outn 0 dc 0 ac 0 portnum 4 z0 50
xlna rf_inp rf_inn rf_outp rf_outn vdd vss vss_in enable lna_diff

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

sp lin 451 0.5g 5g
wrdata amplifier.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
