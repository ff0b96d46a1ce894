RF testbench of the LNA
.include $ROOT/ip/lna_core.spice
.include $ROOT/ip/lna.spice

* supply through the chip's supply network
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice

* 50 ohm ports, noiseless
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

xlna rf_in rf_out vdd vss vss_in enable lna

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* S-parameters on a 10 MHz grid, past 10 GHz for the stability margin
sp lin 1991 0.1g 20g
wrdata sparameters.txt S_1_1 S_2_1 S_1_2 S_2_2

* input-referred noise across the band and either side, 2.44 GHz on the grid
noise v(rf_out) vport1 lin 81 2.0g 2.8g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
