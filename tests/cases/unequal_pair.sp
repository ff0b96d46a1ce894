Unequal two-port beside a matched pad between differential ports
.temp 27

* ports, noiseless
vport1 {rf_inp} 0 dc 0 ac 1 portnum 1 z0 50
vport2 {rf_outp} 0 dc 0 ac 0 portnum 2 z0 50
vport3 {rf_inn} 0 dc 0 ac 0 portnum 3 z0 50
vport4 {rf_outn} 0 dc 0 ac 0 portnum 4 z0 50

* upper half a1 to a2, the two-port of unequal.sp
rinput a1 in_a 30
rshunt_in in_a 0 200
gforward 0 out_a in_a 0 20m
rshunt_out out_a 0 100
routput out_a a2 20
rfeedback in_a out_a 1k

* lower half b1 to b2, T pad, 6.02 dB into 50 ohm
rseries_b1 b1 mid_b 16.667
rshunt_b mid_b 0 66.667
rseries_b2 mid_b b2 16.667

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin 1991 0.1g 20g
wrdata sparameters.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
