Model block of the variant: quiescent point of the four stages
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice
.include $ROOT/ip/lna_diff.spice

* coupled pairs with the differential inductance at Q = 10
.param pair_q=1

* supply and package returns of the testbenches
vsupply supply 0 {vdd}
.include $ROOT/benches/diff/board.spice

rsourcep rf_inp 0 50 noisy=0
rsourcen rf_inn 0 50 noisy=0
rloadp rf_outp 0 50 noisy=0
rloadn rf_outn 0 50 noisy=0
xlna rf_inp rf_inn rf_outp rf_outn vdd vss vss_in enable lna_diff

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* M1 of each half through its Ls, M2 through its winding of the output pair, the n winding wound the other way
op
let stage1p = l.xlna.xinputp.xls.lcoil#branch
let stage1n = l.xlna.xinputn.xls.lcoil#branch
let stage2p = l.xlna.xmatching.xl2.lwinding1#branch
let stage2n = -l.xlna.xmatching.xl2.lwinding2#branch
wrdata quiescent.txt stage1p stage1n stage2p stage2n
.endc
.end
