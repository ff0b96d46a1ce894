Model comparison: the whole amplifier
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice

* supply and package return of the top level
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice

vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
xlna rf_in rf_out vdd vss vss_in enable lna

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

sp lin 451 0.5g 5g
wrdata amplifier.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
