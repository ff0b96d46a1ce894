Model block: gain cascode
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice

.include $ROOT/benches/model/fixture.spice

* port 1 at M2's gate resistance behind a DC block, port 2 at d2 through a bias tee
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock1 port1 gate_g2 1u
rgate2 gate_g2 g2 {rgate2}
lfeed2 vdd d2 1m
cblock2 d2 port2 1u

xcore g1 s1 d1 g2 d2 vdd vss enable lna_core

* keep the input stage biased, its input on a quiet source and its drain on a quiet 50 ohm
xinput rf_in g1 s1 vss vss_in input_network
rsource rf_in 0 50 noisy=0
lfeed1 vdd d1 1m
cblock1b d1 term1 1u
rterm1 term1 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

sp lin 451 0.5g 5g 1
wrdata gain_block.txt S_1_1 S_2_1 S_1_2 S_2_2 Cy_1_1 Cy_2_1 Cy_1_2 Cy_2_2
.endc
.end
