Model block of the variant: interstage networks
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice

.include $ROOT/benches/diff/model/fixture.spice

* ports at d1p and d1n behind DC blocks, and at the networks' g2 sides
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 gate_g2p 0 dc 0 ac 0 portnum 2 z0 50
vport3 port3 0 dc 0 ac 0 portnum 3 z0 50
vport4 gate_g2n 0 dc 0 ac 0 portnum 4 z0 50
cblock1p port1 d1p 1u
cblock1n port3 d1n 1u

* output networks on a quiet 50 ohm
xmatching d1p d1n gate_g2p gate_g2n d2p d2n rf_outp rf_outn vdd vss matching_diff
rtermp rf_outp 0 50 noisy=0
rtermn rf_outn 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

sp lin 451 0.5g 5g 1
wrdata interstage_block.txt S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4 Cy_1_1 Cy_2_1 Cy_3_1 Cy_4_1 Cy_1_2 Cy_2_2 Cy_3_2 Cy_4_2 Cy_1_3 Cy_2_3 Cy_3_3 Cy_4_3 Cy_1_4 Cy_2_4 Cy_3_4 Cy_4_4
.endc
.end
