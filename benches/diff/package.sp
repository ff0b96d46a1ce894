Package testbench of the differential LNA
.include $ROOT/ip/lna.spice
.include $ROOT/ip/lna_diff_core.spice
.include $ROOT/ip/lna_diff.spice

* coupled pairs with each winding at Q = 10, which damps the common mode least
.param pair_q=0

* supply through the chip's supply network
vsupply supply 0 {vdd}
rsupply supply supply_filtered 0.5
lsupply supply_filtered vdd 1n

* both returns at 1 nH, twice the variant's allowance
lreturn vss vreturn 1n
rreturn vreturn 0 0.05
lreturn_in vss_in vreturn_in 1n
rreturn_in vreturn_in 0 0.05

* 50 ohm ports, noiseless, positive pins first (rf.mixed_mode pairs port 1 with 3 and 2 with 4)
vport1 rf_inp 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_outp 0 dc 0 ac 0 portnum 2 z0 50
vport3 rf_inn 0 dc 0 ac 0 portnum 3 z0 50
vport4 rf_outn 0 dc 0 ac 0 portnum 4 z0 50

xlna rf_inp rf_inn rf_outp rf_outn vdd vss vss_in enable lna_diff

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* S-parameters on the rf testbench's grid
sp lin 1991 0.1g 20g
wrdata sparameters.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
