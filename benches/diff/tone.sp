Tone testbench of the differential LNA
.include $ROOT/ip/lna.spice
.include $ROOT/ip/lna_diff_core.spice
.include $ROOT/ip/lna_diff.spice

* coupled pairs with the differential inductance at Q = 10
.param pair_q=1

* supply through the chip's supply network
vsupply supply 0 {vdd}
.include $ROOT/benches/diff/board.spice

* -30 dBm available from a 100 ohm differential source (28.28 mV peak EMF), split into plus and minus one half
vemf emf 0 dc 0 sin(0 28.284m 2.44g 0 0)
eplus drive_p 0 emf 0 0.5
eminus drive_n 0 emf 0 -0.5
rsource_p drive_p rf_inp 50 noisy=0
rsource_n drive_n rf_inn 50 noisy=0

* 100 ohm differential load
rload_p rf_outp 0 50 noisy=0
rload_n rf_outn 0 50 noisy=0

xlna rf_inp rf_inn rf_outp rf_outn vdd vss vss_in enable lna_diff

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* settle 20 ns from the operating point, then 24 whole cycles
save v(rf_outp) v(rf_outn)
tran 5p 30n 0 5p
wrdata tone.txt v(rf_outp) v(rf_outn)
.endc
.end
