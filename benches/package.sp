Package testbench of the LNA
.include $ROOT/ip/lna_core.spice
.include $ROOT/ip/lna.spice

* supply through the chip's supply network
vsupply supply 0 {vdd}
rsupply supply supply_filtered 0.5
lsupply supply_filtered vdd 1n

* both returns at 0.15 nH, half as much again as the IP allows
lreturn vss vreturn 0.15n
rreturn vreturn 0 0.05
lreturn_in vss_in vreturn_in 0.15n
rreturn_in vreturn_in 0 0.05

* 50 ohm ports, noiseless
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

xlna rf_in rf_out vdd vss vss_in enable lna

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* S-parameters on the rf testbench's grid
sp lin 1991 0.1g 20g
wrdata sparameters.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
