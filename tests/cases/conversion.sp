Common mode in, differential out
.temp 27

* ports, noiseless
vport1 rf_inp 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_outp 0 dc 0 ac 0 portnum 2 z0 50
vport3 rf_inn 0 dc 0 ac 0 portnum 3 z0 50
vport4 rf_outn 0 dc 0 ac 0 portnum 4 z0 50

* sum of the open inputs into rf_outp, and its negative into rf_outn
gplus_p 0 rf_outp rf_inp 0 5m
gplus_n 0 rf_outp rf_inn 0 5m
gminus_p rf_outn 0 rf_inp 0 5m
gminus_n rf_outn 0 rf_inn 0 5m

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin 1991 0.1g 20g
wrdata sparameters.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
