Model block: input network and input cascode
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice

.include $ROOT/benches/model/fixture.spice

* port 1 at rf_in, port 2 at d1 through the fixture's bias tee
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
lfeed1 vdd d1 1m
cblock1 d1 port2 1u

* port 3 at the vss_in pin through a bias tee, because the model adds both package returns itself
vport3 port3 0 dc 0 ac 0 portnum 3 z0 50
lfeed3 pin_in 0 1m
cblock3 pin_in port3 1u

xinput rf_in g1 s1 vss pin_in input_network
xcore g1 s1 d1 g2 d2 vdd vss enable lna_core

* keep the gain stage biased and its drain on a quiet 50 ohm
lfeed2 vdd d2 1m
cblock2 d2 term2 1u
rterm2 term2 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* S-parameters and noise correlation from 0.5 to 5 GHz
sp lin 451 0.5g 5g 1
wrdata input_block.txt S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3 Cy_1_1 Cy_2_1 Cy_3_1 Cy_1_2 Cy_2_2 Cy_3_2 Cy_1_3 Cy_2_3 Cy_3_3
.endc
.end
