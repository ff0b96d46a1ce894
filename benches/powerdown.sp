Power-down testbench of the LNA
.include $ROOT/ip/lna_core.spice
.include $ROOT/ip/lna.spice

* steady supply through the chip's supply network
vsupply supply 0 dc {vdd}
.include $ROOT/benches/board.spice

* quiet 50 ohm ports
rsource rf_in 0 50 noisy=0
rload rf_out 0 50 noisy=0

* enable from a driver of 1 kohm, at base times vdd until 5 us, then a 10 ns edge to level times vdd
.param base=0 level=1 rise=5u
venable drive 0 dc {vdd} pwl(0 {base * vdd} {rise} {base * vdd} {rise + 10n} {level * vdd})
rdrive drive enable 1k

xlna rf_in rf_out vdd vss vss_in enable lna

.control
set num_threads=1

* operating point with enable high
op
let i1_op = l.xlna.xinput.xls.lcoil#branch
let i2_op = l.xlna.xmatching.xl2.lcoil#branch
let idd_op = -i(vsupply)
set i1_ref = "$&i1_op"
set i2_ref = "$&i2_op"
set idd_ref = "$&idd_op"
echo "op: idd $idd_ref A, i1 $i1_ref A, i2 $i2_ref A"

* enable low, then high, with the off current read just before the edge and the stage currents 5 us after it
* linearize puts the 10 ns steps on a fixed grid, so that 4.9 us is point 490 and 10 us is point 1000
save i(vsupply) l.xlna.xinput.xls.lcoil#branch l.xlna.xmatching.xl2.lcoil#branch
tran 10n 10u
linearize i(vsupply) l.xlna.xinput.xls.lcoil#branch l.xlna.xmatching.xl2.lcoil#branch
let off = -1e6 * i(vsupply)[490]
let i1_wake = l.xlna.xinput.xls.lcoil#branch[1000]
let i2_wake = l.xlna.xmatching.xl2.lcoil#branch[1000]
set off_ua = "$&off"
set i1_wake = "$&i1_wake"
set i2_wake = "$&i2_wake"

* enable from low to vdd/2, read 5 us after the edge
alterparam level=0.5
reset
save i(vsupply) l.xlna.xinput.xls.lcoil#branch l.xlna.xmatching.xl2.lcoil#branch
tran 10n 10u
linearize i(vsupply) l.xlna.xinput.xls.lcoil#branch l.xlna.xmatching.xl2.lcoil#branch
let half = -1000 * i(vsupply)[1000] - 1000 * $idd_ref
let i1_half = l.xlna.xinput.xls.lcoil#branch[1000]
let i2_half = l.xlna.xmatching.xl2.lcoil#branch[1000]

* worst deviations in percent
let e1 = 100 * abs($i1_wake / $i1_ref - 1)
let e2 = 100 * abs($i2_wake / $i2_ref - 1)
let wake = e1
if e2 > wake
  let wake = e2
end
let e1 = 100 * abs(i1_half / $i1_ref - 1)
let e2 = 100 * abs(i2_half / $i2_ref - 1)
let half_dev = e1
if e2 > half_dev
  let half_dev = e2
end
echo "off_ua = $off_ua"
echo "wake_pct = $&wake"
echo "half_ma = $&half"
echo "half_pct = $&half_dev"

* enable held at a valid low of 0.35 vdd, where the input NMOS is already above its threshold
alterparam base=0.35
reset
save i(vsupply)
tran 10n 5u
linearize i(vsupply)
let off_low = -1e6 * i(vsupply)[490]
echo "off_low_ua = $&off_low"
.endc
.end
