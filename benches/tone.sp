Tone testbench of the LNA
.include $ROOT/ip/lna_core.spice
.include $ROOT/ip/lna.spice

* supply through the chip's supply network
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice

* -30 dBm available from a 50 ohm source (20 mV peak open circuit)
vtone tone 0 dc 0 sin(0 20m 2.44g 0 0)
rsource tone rf_in 50 noisy=0
rload rf_out 0 50 noisy=0

xlna rf_in rf_out vdd vss vss_in enable lna

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* settle 20 ns from the operating point, then 24 whole cycles
save v(rf_out)
tran 5p 30n 0 5p
wrdata tone.txt v(rf_out)
.endc
.end
