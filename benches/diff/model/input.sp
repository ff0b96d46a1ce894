Model block of the variant: input networks and input cascodes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice

.include $ROOT/benches/diff/model/fixture.spice

* ports at rf_inp and rf_inn, and at d1p and d1n through bias tees
vport1 rf_inp 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
vport3 rf_inn 0 dc 0 ac 0 portnum 3 z0 50
vport4 port4 0 dc 0 ac 0 portnum 4 z0 50
lfeed1p vdd d1p 1m
cblock1p d1p port2 1u
lfeed1n vdd d1n 1m
cblock1n d1n port4 1u

xinputp rf_inp g1p s1p vss common input_network
xinputn rf_inn g1n s1n vss common input_network
xlcm common vss_in coil l=2n
xcore g1p g1n s1p s1n d1p d1n g2p g2n d2p d2n vdd vss enable lna_diff_core

* keep the gain stages biased, their drains on a quiet 50 ohm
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

sp lin 451 0.5g 5g 1
wrdata input_block.txt S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4 Cy_1_1 Cy_2_1 Cy_3_1 Cy_4_1 Cy_1_2 Cy_2_2 Cy_3_2 Cy_4_2 Cy_1_3 Cy_2_3 Cy_3_3 Cy_4_3 Cy_1_4 Cy_2_4 Cy_3_4 Cy_4_4
.endc
.end
