Immunity testbench of the LNA
.include $ROOT/ip/lna_core.spice
.include $ROOT/ip/lna.spice

* supply through the chip's supply network, its AC part the ripple source
vsupply supply 0 dc {vdd} ac 0
rsupply supply supply_filtered 0.5
lsupply supply_filtered vdd 1n

* package returns as on the rf testbench's board, with the bounce source under the vss return
lreturn vss vreturn 0.1n
rreturn vreturn bounce 0.05
vbounce bounce 0 dc 0 ac 0
lreturn_in vss_in vreturn_in 0.1n
rreturn_in vreturn_in 0 0.05

* input EMF behind 50 ohm, and the 50 ohm load, both noiseless
vemf emf 0 dc 0 ac 1
rsource emf rf_in 50 noisy=0
rload rf_out 0 50 noisy=0

xlna rf_in rf_out vdd vss vss_in enable lna

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* signal, the input EMF alone
ac lin 81 2.40g 2.48g
let output = v(rf_out)
wrdata signal.txt output v(emf) v(bounce) v(supply)

* ground bounce alone
alter vemf acmag=0
alter vbounce acmag=1
ac lin 81 2.40g 2.48g
let output = v(rf_out)
wrdata bounce.txt output v(emf) v(bounce) v(supply)

* supply ripple alone
alter vbounce acmag=0
alter vsupply acmag=1
ac lin 81 2.40g 2.48g
let output = v(rf_out)
wrdata supply.txt output v(emf) v(bounce) v(supply)
.endc
.end
