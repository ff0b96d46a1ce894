Model block: quiescent point of both stages
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice

* supply and package return of the top level
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice

* the drains fed through the matching network's coils, as in the amplifier
xinput rf_in g1 s1 vss vss_in input_network
rsource rf_in 0 50 noisy=0
xcore g1 s1 d1 g2 d2 vdd vss enable lna_core
xmatching d1 gate_g2 d2 rf_out vdd vss matching
rgate2 gate_g2 g2 {rgate2}
rload rf_out 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

op
let stage1 = l.xmatching.xl1.lcoil#branch
let stage2 = l.xmatching.xl2.lcoil#branch
let gate1 = v(g1)
let source1 = v(s1)
let drain1 = v(d1)
let gate2 = v(g2)
let drain2 = v(d2)
wrdata quiescent.txt gate1 source1 drain1 stage1 gate2 drain2 stage2
.endc
.end
