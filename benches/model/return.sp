Model block: package return
.include $SIGNOFF_HEADER
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice

* impedance from the IP's vss and from its vss_in pin to the ports' ground
ireturn 0 vss dc 0 ac 1
ireturn_in 0 vss_in dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

ac lin 451 0.5g 5g
let impedance = v(vss)
wrdata return.txt impedance

* the vss_in pin's return alone
alter @ireturn[acmag] = 0
alter @ireturn_in[acmag] = 1
ac lin 451 0.5g 5g
let impedance = v(vss_in)
wrdata return_in.txt impedance
.endc
.end
