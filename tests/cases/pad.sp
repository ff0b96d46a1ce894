Matched 6 dB pad
.temp {temperature}

* ports, noiseless
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50

* T pad, 6.02 dB into 50 ohm
rseries1 {port1} mid 16.667
rshunt mid 0 66.667
rseries2 mid {port2} 16.667

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin 1991 0.1g 20g
wrdata sparameters.txt S_1_1 S_2_1 S_1_2 S_2_2
noise v(p2) vport1 lin 1 2.44g 2.44g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
