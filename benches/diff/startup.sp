Start-up testbench of the differential LNA
.include $ROOT/ip/lna.spice
.include $ROOT/ip/lna_diff_core.spice
.include $ROOT/ip/lna_diff.spice

* coupled pairs with the differential inductance at Q = 10
.param pair_q=1

* supply ramp from 0 V through the chip's supply network, then a dip to 0.6 V for 2 us at 10 us
.param ramp=100n dip=10u low=0.6
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd} {dip} {vdd} {dip + 100n} {low} {dip + 2.1u} {low} {dip + 2.2u} {vdd})
.include $ROOT/benches/diff/board.spice

* quiet 50 ohm ports
rsourcep rf_inp 0 50 noisy=0
rsourcen rf_inn 0 50 noisy=0
rloadp rf_outp 0 50 noisy=0
rloadn rf_outn 0 50 noisy=0

xlna rf_inp rf_inn rf_outp rf_outn vdd vss vss_in enable lna_diff

.control
set num_threads=1

* stage currents, M1 of each half through its Ls and M2 through its winding of the output pair
* the n winding is wound the other way, so its branch current is negated
set branches = ( l.xlna.xinputp.xls.lcoil#branch l.xlna.xinputn.xls.lcoil#branch l.xlna.xmatching.xl2.lwinding1#branch l.xlna.xmatching.xl2.lwinding2#branch )

* reference currents at the operating point
op
let value = l.xlna.xinputp.xls.lcoil#branch
set i1p_ref = "$&value"
let value = l.xlna.xinputn.xls.lcoil#branch
set i1n_ref = "$&value"
let value = l.xlna.xmatching.xl2.lwinding1#branch
set i2p_ref = "$&value"
let value = -l.xlna.xmatching.xl2.lwinding2#branch
set i2n_ref = "$&value"
echo "op: i1p $i1p_ref A, i1n $i1n_ref A, i2p $i2p_ref A, i2n $i2n_ref A"

* fast ramp and dip, read 5 us after the end of the ramp and 5 us after the supply is back
* linearize puts the 1 ns steps on a fixed grid, so that 5.1 us is point 5100
save i(vsupply) $branches
tran 1n 17.2u uic
let last = length(time) - 1
let value = l.xlna.xinputp.xls.lcoil#branch[last]
set i1p_dip = "$&value"
let value = l.xlna.xinputn.xls.lcoil#branch[last]
set i1n_dip = "$&value"
let value = l.xlna.xmatching.xl2.lwinding1#branch[last]
set i2p_dip = "$&value"
let value = -l.xlna.xmatching.xl2.lwinding2#branch[last]
set i2n_dip = "$&value"
linearize i(vsupply) $branches
let value = -1000 * i(vsupply)[5100]
set fast_ma = "$&value"
let value = l.xlna.xinputp.xls.lcoil#branch[5100]
set i1p_fast = "$&value"
let value = l.xlna.xinputn.xls.lcoil#branch[5100]
set i1n_fast = "$&value"
let value = l.xlna.xmatching.xl2.lwinding1#branch[5100]
set i2p_fast = "$&value"
let value = -l.xlna.xmatching.xl2.lwinding2#branch[5100]
set i2n_fast = "$&value"

* slow ramp with the dip moved past the end of the run, read 5 us after the ramp
alterparam ramp=100u
alterparam dip=1
reset
save i(vsupply) $branches
tran 20n 105u uic
let last = length(time) - 1
let value = -1000 * i(vsupply)[last]
set slow_ma = "$&value"
let value = l.xlna.xinputp.xls.lcoil#branch[last]
set i1p_slow = "$&value"
let value = l.xlna.xinputn.xls.lcoil#branch[last]
set i1n_slow = "$&value"
let value = l.xlna.xmatching.xl2.lwinding1#branch[last]
set i2p_slow = "$&value"
let value = -l.xlna.xmatching.xl2.lwinding2#branch[last]
set i2n_slow = "$&value"

* gather the four stage currents of each run, each in parentheses so that a sign is not read as a subtraction
compose reference values ($i1p_ref) ($i1n_ref) ($i2p_ref) ($i2n_ref)
compose fast values ($i1p_fast) ($i1n_fast) ($i2p_fast) ($i2n_fast)
compose slow values ($i1p_slow) ($i1n_slow) ($i2p_slow) ($i2n_slow)
compose dip values ($i1p_dip) ($i1n_dip) ($i2p_dip) ($i2n_dip)

* worst deviations in percent over the four stage currents
let fast_pct = vecmax(100 * abs(fast / reference - 1))
let slow_pct = vecmax(100 * abs(slow / reference - 1))
let dip_pct = vecmax(100 * abs(dip / reference - 1))
let settle = max(max(fast_pct, slow_pct), dip_pct)

* figures in mA and percent
let started = $slow_ma
if $fast_ma < $slow_ma
  let started = $fast_ma
end
let stage_ma = 1000 * slow
echo "idd_ma = $slow_ma"
echo "started_ma = $&started"
let value = stage_ma[0]
echo "i1p_ma = $&value"
let value = stage_ma[1]
echo "i1n_ma = $&value"
let value = stage_ma[2]
echo "i2p_ma = $&value"
let value = stage_ma[3]
echo "i2n_ma = $&value"
echo "settle_pct = $&settle"
echo "dip_pct = $&dip_pct"
.endc
.end
