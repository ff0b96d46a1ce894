Model block of the variant: gain cascodes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice

.include $ROOT/benches/diff/model/fixture.spice

* ports at each M2's gate resistance behind a DC block, and at d2p and d2n through bias tees
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
vport3 port3 0 dc 0 ac 0 portnum 3 z0 50
vport4 port4 0 dc 0 ac 0 portnum 4 z0 50
cport1 port1 gate_g2p 1u
cport3 port3 gate_g2n 1u
rgate2p gate_g2p g2p {rgate2}
rgate2n gate_g2n g2n {rgate2}
lfeed2p vdd d2p 1m
cblock2p d2p port2 1u
lfeed2n vdd d2n 1m
cblock2n d2n port4 1u

xcore g1p g1n s1p s1n d1p d1n g2p g2n d2p d2n vdd vss enable lna_diff_core

* keep the input stages biased, their inputs on a quiet source and their drains on a quiet 50 ohm
xinputp rf_inp g1p s1p vss common input_network
xinputn rf_inn g1n s1n vss common input_network
xlcm common vss_in coil l=2n
rsourcep rf_inp 0 50 noisy=0
rsourcen rf_inn 0 50 noisy=0
lfeed1p vdd d1p 1m
cblock1p d1p term1p 1u
rterm1p term1p 0 50 noisy=0
lfeed1n vdd d1n 1m
cblock1n d1n term1n 1u
rterm1n term1n 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

sp lin 451 0.5g 5g 1
wrdata gain_block.txt S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4 Cy_1_1 Cy_2_1 Cy_3_1 Cy_4_1 Cy_1_2 Cy_2_2 Cy_3_2 Cy_4_2 Cy_1_3 Cy_2_3 Cy_3_3 Cy_4_3 Cy_1_4 Cy_2_4 Cy_3_4 Cy_4_4
.endc
.end
