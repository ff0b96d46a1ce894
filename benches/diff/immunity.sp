Immunity testbench of the differential LNA
.include $ROOT/ip/lna.spice
.include $ROOT/ip/lna_diff_core.spice
.include $ROOT/ip/lna_diff.spice

* coupled pairs with the differential inductance at Q = 10
* this model costs the signal's gain more than the other lets the disturbance through, by 0.2 dB over 20 seeds at tt
.param pair_q=1

* supply through the chip's supply network, its AC part the ripple source
vsupply supply 0 dc {vdd} ac 0
rsupply supply supply_filtered 0.5
lsupply supply_filtered vdd 1n

* package returns as on the rf testbench's board, with the bounce source under the vss return
lreturn vss vreturn 0.5n
rreturn vreturn bounce 0.05
vbounce bounce 0 dc 0 ac 0
lreturn_in vss_in vreturn_in 0.5n
rreturn_in vreturn_in 0 0.05

* split the differential EMF into plus and minus one half, each behind its own 50 ohm
vemf emf 0 dc 0 ac 1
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

* signal, the differential EMF alone
ac lin 81 2.40g 2.48g
let output = v(rf_outp) - v(rf_outn)
wrdata signal.txt output v(emf) v(bounce) v(supply)

* ground bounce alone
alter vemf acmag=0
alter vbounce acmag=1
ac lin 81 2.40g 2.48g
let output = v(rf_outp) - v(rf_outn)
wrdata bounce.txt output v(emf) v(bounce) v(supply)

* supply ripple alone
alter vbounce acmag=0
alter vsupply acmag=1
ac lin 81 2.40g 2.48g
let output = v(rf_outp) - v(rf_outn)
wrdata supply.txt output v(emf) v(bounce) v(supply)
.endc
.end
