Matched 6 dB pad under a tone
.temp 27

* -30 dBm available from a 50 ohm source
vtone tone 0 dc 0 sin(0 20m 2.44g 0 0)
rsource tone rf_in 50 noisy=0
rload rf_out 0 50 noisy=0

* T pad, 6.02 dB into 50 ohm
rseries1 rf_in mid 16.667
rshunt mid 0 66.667
rseries2 mid rf_out 16.667

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rf_out)
tran 5p 30n 0 5p
wrdata tone.txt v(rf_out)
.endc
.end
