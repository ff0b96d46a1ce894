Power sweep of the LNA
.param cycles=40 levels=36 pstart=-40
.csparam cycles={cycles} levels={levels} pstart={pstart}
.include $ROOT/ip/lna_core.spice
.include $ROOT/ip/lna.spice

* supply through the chip's supply network
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice

* available power stepped by 1 dB every few cycles from a 50 ohm source
btone tone 0 v = 0.63246*pow(10, (pstart + min(floor(time*2.44g/cycles), levels-1))/20)*sin(2*pi*2.44g*time)
rsource tone rf_in 50 noisy=0
rload rf_out 0 50 noisy=0

xlna rf_in rf_out vdd vss vss_in enable lna

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* whole stepped tone, output and stage 1's output at g2
let tstop = levels*cycles/2.44e9
save v(rf_out) v(xlna.g2) v(tone)
tran 6.403689p $&tstop 0 6.403689p
wrdata sweep.txt v(rf_out) v(xlna.g2)
echo "sweep_levels = $&levels"
.endc
.end
