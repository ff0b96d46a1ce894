RF testbench of the differential LNA
.include $ROOT/ip/lna.spice
.include $ROOT/ip/lna_diff_core.spice
.include $ROOT/ip/lna_diff.spice

* coupled pairs with the differential inductance at Q = 10 first, then each winding at Q = 10
.param pair_q=1

* supply through the chip's supply network
vsupply supply 0 {vdd}
.include $ROOT/benches/diff/board.spice

* split the differential EMF into plus and minus one half
* the halves sit in series with the input ports, so each port sees AC ground through its E source in the sp run
vemf emf 0 dc 0 ac 1
eplus drive_p 0 emf 0 0.5
eminus drive_n 0 emf 0 -0.5

* 50 ohm ports, noiseless, positive pins first (rf.mixed_mode pairs port 1 with 3 and 2 with 4)
vport1 rf_inp drive_p dc 0 ac 0 portnum 1 z0 50
vport2 rf_outp 0 dc 0 ac 0 portnum 2 z0 50
vport3 rf_inn drive_n dc 0 ac 0 portnum 3 z0 50
vport4 rf_outn 0 dc 0 ac 0 portnum 4 z0 50

xlna rf_inp rf_inn rf_outp rf_outn vdd vss vss_in enable lna_diff

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* S-parameters of the four ports on a 10 MHz grid to 20 GHz
sp lin 1991 0.1g 20g
wrdata sparameters.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* differential noise referred to the EMF, 2.44 GHz on the grid
noise v(rf_outp, rf_outn) vemf lin 81 2.0g 2.8g
setplot noise1
wrdata noise.txt inoise_spectrum

* the same sweep with each winding at Q = 10, which damps the common mode least
alterparam pair_q=0
reset
sp lin 1991 0.1g 20g
wrdata sparameters_winding.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
