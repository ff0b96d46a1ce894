Unequal two-port
.temp 27

* ports, noiseless
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50

* input divider, transconductor, output divider, feedback resistor
rinput {port1} a 30
rshunt_a a 0 200
gforward 0 b a 0 20m
rshunt_b b 0 100
routput b {port2} 20
rfeedback a b 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin 1991 0.1g 20g
wrdata sparameters.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
