Model block: package return
.include $SIGNOFF_HEADER
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice

* impedance from the IP's vss to the ports' ground
ireturn 0 vss dc 0 ac 1

.control
set wr_vecnames
set wr_singlescale

ac lin 451 0.5g 5g
let impedance = v(vss)
wrdata return.txt impedance
.endc
.end
