Pair of matched 6 dB pads under a differential tone
.temp 27

* -30 dBm available from a 100 ohm differential source, split into plus and minus one half
vemf emf 0 dc 0 sin(0 28.284m 2.44g 0 0)
eplus drive_p 0 emf 0 0.5
eminus drive_n 0 emf 0 -0.5
rsource_p drive_p rf_inp 50 noisy=0
rsource_n drive_n rf_inn 50 noisy=0
rload_p rf_outp 0 50 noisy=0
rload_n rf_outn 0 50 noisy=0

* T pads, 6.02 dB into 50 ohm each
rseries1_p rf_inp mid_p 16.667
rshunt_p mid_p 0 66.667
rseries2_p mid_p rf_outp 16.667
rseries1_n rf_inn mid_n 16.667
rshunt_n mid_n 0 66.667
rseries2_n mid_n rf_outn 16.667

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rf_outp) v(rf_outn)
tran 5p 30n 0 5p
wrdata tone.txt v(rf_outp) v(rf_outn)
.endc
.end
