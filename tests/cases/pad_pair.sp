Pair of matched T pads between differential ports
.temp {temperature}

* differential EMF, split into two halves of opposite sign
vemf emf 0 dc 0 ac 1
eplus drive_p 0 emf 0 {half}
eminus drive_n 0 emf 0 -{half}

* ports, noiseless, the input ports in series with the drive
vport1 {rf_inp} {return_p} dc 0 ac 0 portnum 1 z0 50
vport2 {rf_outp} 0 dc 0 ac 0 portnum 2 z0 50
vport3 {rf_inn} {return_n} dc 0 ac 0 portnum 3 z0 50
vport4 {rf_outn} 0 dc 0 ac 0 portnum 4 z0 50

* upper pad, a1 to a2
rseries_a1 a1 mid_a {series_a}
rshunt_a mid_a 0 {shunt_a}
rseries_a2 mid_a a2 {series_a}

* lower pad, b1 to b2
rseries_b1 b1 mid_b {series_b}
rshunt_b mid_b 0 {shunt_b}
rseries_b2 mid_b b2 {series_b}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin 1991 0.1g 20g
wrdata sparameters.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
noise v({rf_outp}, {rf_outn}) vemf lin 81 2.0g 2.8g
setplot noise1
wrdata noise.txt inoise_spectrum

* second sweep for the reduction's common-mode figures, with pads of its own
alter rseries_a1 {winding_series_a}
alter rshunt_a {winding_shunt_a}
alter rseries_a2 {winding_series_a}
alter rseries_b1 {winding_series_b}
alter rshunt_b {winding_shunt_b}
alter rseries_b2 {winding_series_b}
sp lin 1991 0.1g 20g
wrdata sparameters_winding.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
