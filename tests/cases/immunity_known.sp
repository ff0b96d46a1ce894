Known immunity of a passive network
.temp 27

* the immunity testbench's three sources, on its node names
vemf emf 0 dc 0 ac 1
vbounce bounce 0 dc 0 ac 0
vsupply supply 0 dc 1.8 ac 0

* 100 ohm from the EMF, 400 ohm from the bounce node and 0.1 pF from the supply into a 50 ohm load
rsignal emf output 100
rbounce bounce output 400
csupply supply output 0.1p
rload output 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

ac {sweep}
let output = v(output)
wrdata signal.txt output v(emf) v(bounce) v(supply)

alter vemf acmag=0
alter vbounce acmag=1
ac {sweep}
let output = v(output)
wrdata bounce.txt output v(emf) v(bounce) v(supply)

alter vbounce acmag=0
alter vsupply acmag=1
ac {sweep}
let output = v(output)
wrdata supply.txt output v(emf) v(bounce) v(supply)
.endc
.end
