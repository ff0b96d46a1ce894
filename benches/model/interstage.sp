Model block: interstage network
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice

.include $ROOT/benches/model/fixture.spice

* port 1 at d1 behind a DC block, port 2 at the network's g2 side
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 gate_g2 0 dc 0 ac 0 portnum 2 z0 50
cblock1 port1 d1 1u

* output network on a quiet 50 ohm
xmatching d1 gate_g2 d2 rf_out vdd vss matching
rterm rf_out 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

sp lin 451 0.5g 5g 1
wrdata interstage_block.txt S_1_1 S_2_1 S_1_2 S_2_2 Cy_1_1 Cy_2_1 Cy_1_2 Cy_2_2
.endc
.end
