Power-down testbench of the differential LNA
.include $ROOT/ip/lna.spice
.include $ROOT/ip/lna_diff_core.spice
.include $ROOT/ip/lna_diff.spice

* coupled pairs with the differential inductance at Q = 10
.param pair_q=1

* steady supply through the chip's supply network
vsupply supply 0 dc {vdd}
.include $ROOT/benches/diff/board.spice

* quiet 50 ohm ports
rsourcep rf_inp 0 50 noisy=0
rsourcen rf_inn 0 50 noisy=0
rloadp rf_outp 0 50 noisy=0
rloadn rf_outn 0 50 noisy=0

* enable from a driver of 1 kohm, at base times vdd until 5 us, then a 10 ns edge to level times vdd
.param base=0 level=1 rise=5u
venable drive 0 dc {vdd} pwl(0 {base * vdd} {rise} {base * vdd} {rise + 10n} {level * vdd})
rdrive drive enable 1k

xlna rf_inp rf_inn rf_outp rf_outn vdd vss vss_in enable lna_diff

.control
set num_threads=1

* stage currents, M1 of each half through its Ls and M2 through its winding of the output pair
* the n winding is wound the other way, so its branch current is negated
set branches = ( l.xlna.xinputp.xls.lcoil#branch l.xlna.xinputn.xls.lcoil#branch l.xlna.xmatching.xl2.lwinding1#branch l.xlna.xmatching.xl2.lwinding2#branch )

* operating point with enable high
op
let value = -i(vsupply)
set idd_ref = "$&value"
let value = l.xlna.xinputp.xls.lcoil#branch
set i1p_ref = "$&value"
let value = l.xlna.xinputn.xls.lcoil#branch
set i1n_ref = "$&value"
let value = l.xlna.xmatching.xl2.lwinding1#branch
set i2p_ref = "$&value"
let value = -l.xlna.xmatching.xl2.lwinding2#branch
set i2n_ref = "$&value"
echo "op: idd $idd_ref A, i1p $i1p_ref A, i1n $i1n_ref A, i2p $i2p_ref A, i2n $i2n_ref A"

* enable low, then high, with the off current read just before the edge and the stage currents 5 us after it
* linearize puts the 10 ns steps on a fixed grid, so that 4.9 us is point 490 and 10 us is point 1000
save i(vsupply) $branches
tran 10n 10u
linearize i(vsupply) $branches
let value = -1e6 * i(vsupply)[490]
set off_ua = "$&value"
let value = l.xlna.xinputp.xls.lcoil#branch[1000]
set i1p_wake = "$&value"
let value = l.xlna.xinputn.xls.lcoil#branch[1000]
set i1n_wake = "$&value"
let value = l.xlna.xmatching.xl2.lwinding1#branch[1000]
set i2p_wake = "$&value"
let value = -l.xlna.xmatching.xl2.lwinding2#branch[1000]
set i2n_wake = "$&value"

* enable from low to vdd/2, read 5 us after the edge
alterparam level=0.5
reset
save i(vsupply) $branches
tran 10n 10u
linearize i(vsupply) $branches
let value = -1000 * i(vsupply)[1000] - 1000 * $idd_ref
set half_ma = "$&value"
let value = l.xlna.xinputp.xls.lcoil#branch[1000]
set i1p_half = "$&value"
let value = l.xlna.xinputn.xls.lcoil#branch[1000]
set i1n_half = "$&value"
let value = l.xlna.xmatching.xl2.lwinding1#branch[1000]
set i2p_half = "$&value"
let value = -l.xlna.xmatching.xl2.lwinding2#branch[1000]
set i2n_half = "$&value"

* enable held at a valid low of 0.35 vdd, where the input NMOS is already above its threshold
alterparam base=0.35
reset
save i(vsupply)
tran 10n 5u
linearize i(vsupply)
let value = -1e6 * i(vsupply)[490]
set off_low_ua = "$&value"

* gather the four stage currents of each run, each in parentheses so that a sign is not read as a subtraction
compose reference values ($i1p_ref) ($i1n_ref) ($i2p_ref) ($i2n_ref)
compose wake values ($i1p_wake) ($i1n_wake) ($i2p_wake) ($i2n_wake)
compose half values ($i1p_half) ($i1n_half) ($i2p_half) ($i2n_half)

* worst deviations in percent over the four stage currents
let wake_pct = vecmax(100 * abs(wake / reference - 1))
let half_pct = vecmax(100 * abs(half / reference - 1))
echo "off_ua = $off_ua"
echo "wake_pct = $&wake_pct"
echo "half_ma = $half_ma"
echo "half_pct = $&half_pct"
echo "off_low_ua = $off_low_ua"
.endc
.end
