Power sweep of the input stage
.param cycles=40 levels=36 pstart=-40
.csparam cycles={cycles} levels={levels} pstart={pstart}
.include $ROOT/ip/lna_core.spice
.include $ROOT/ip/lna.spice

* supply through the chip's supply network
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice
xdecoupling vdd vss decoupling

* available power stepped by 1 dB every few cycles from a 50 ohm source
btone tone 0 v = 0.63246*pow(10, (pstart + min(floor(time*2.44g/cycles), levels-1))/20)*sin(2*pi*2.44g*time)
rsource tone rf_in 50 noisy=0

* input stage on its interstage network, loaded by the gain stage's gate
xinput rf_in g1 s1 vss vss_in input_network
xcore g1 s1 d1 g2 d2 vdd vss enable lna_core
xmatching d1 gate_g2 d2_network rf_out vdd vss matching
rgate2 gate_g2 g2 {rgate2}
rload rf_out 0 50 noisy=0

* feed the gain stage's drain through a bias tee into 50 ohm, so that it stays out of triode
lfeed2 vdd d2 1m
cblock2 d2 term2 1u
rterm2 term2 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* whole stepped tone, stage 1's output at g2
let tstop = levels*cycles/2.44e9
save v(g2)
tran 6.403689p $&tstop 0 6.403689p
wrdata stage1_sweep.txt v(g2)
echo "sweep_levels = $&levels"
.endc
.end
