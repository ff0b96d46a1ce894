Power sweep of the differential LNA
.param cycles=40 levels=36 pstart=-37
.csparam cycles={cycles} levels={levels} pstart={pstart}
.include $ROOT/ip/lna.spice
.include $ROOT/ip/lna_diff_core.spice
.include $ROOT/ip/lna_diff.spice

* coupled pairs with the differential inductance at Q = 10
.param pair_q=1

* supply through the chip's supply network
vsupply supply 0 {vdd}
.include $ROOT/benches/diff/board.spice

* available power stepped by 1 dB every few cycles from a 100 ohm differential source
* the EMF is split into plus and minus one half, each behind 50 ohm
btone tone 0 v = 0.89443*pow(10, (pstart + min(floor(time*2.44g/cycles), levels-1))/20)*sin(2*pi*2.44g*time)
etonep tonep 0 tone 0 0.5
etonen tonen 0 tone 0 -0.5
rsourcep tonep rf_inp 50 noisy=0
rsourcen tonen rf_inn 50 noisy=0
rloadp rf_outp 0 50 noisy=0
rloadn rf_outn 0 50 noisy=0

xlna rf_inp rf_inn rf_outp rf_outn vdd vss vss_in enable lna_diff

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* whole stepped tone, the differential output and stage 1's output at both g2
let tstop = levels*cycles/2.44e9
save v(rf_outp) v(rf_outn) v(xlna.g2p) v(xlna.g2n) v(tone)
tran 6.403689p $&tstop 0 6.403689p
wrdata sweep.txt v(rf_outp) v(rf_outn) v(xlna.g2p) v(xlna.g2n)
echo "sweep_levels = $&levels"
.endc
.end
