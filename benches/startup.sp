Start-up testbench of the LNA
.include $ROOT/ip/lna_core.spice
.include $ROOT/ip/lna.spice

* supply ramp from 0 V through the chip's supply network, then a dip to 0.6 V for 2 us at 10 us
.param ramp=100n dip=10u low=0.6
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd} {dip} {vdd} {dip + 100n} {low} {dip + 2.1u} {low} {dip + 2.2u} {vdd})
.include $ROOT/benches/board.spice

* quiet 50 ohm ports
rsource rf_in 0 50 noisy=0
rload rf_out 0 50 noisy=0

xlna rf_in rf_out vdd vss vss_in enable lna

.control
set num_threads=1

* reference currents at the operating point
op
let i1_op = l.xlna.xinput.xls.lcoil#branch
let i2_op = l.xlna.xmatching.xl2.lcoil#branch
let idd_op = -i(vsupply)
set i1_ref = "$&i1_op"
set i2_ref = "$&i2_op"
echo "op: i1 $i1_ref A, i2 $i2_ref A"

* fast ramp and dip, read 5 us after the end of the ramp and 5 us after the supply is back
* linearize puts the 1 ns steps on a fixed grid, so that 5.1 us is point 5100
save i(vsupply) l.xlna.xinput.xls.lcoil#branch l.xlna.xmatching.xl2.lcoil#branch
tran 1n 17.2u uic
let last = length(time) - 1
let i1_end = l.xlna.xinput.xls.lcoil#branch[last]
let i2_end = l.xlna.xmatching.xl2.lcoil#branch[last]
set i1_dip = "$&i1_end"
set i2_dip = "$&i2_end"
linearize i(vsupply) l.xlna.xinput.xls.lcoil#branch l.xlna.xmatching.xl2.lcoil#branch
let idd_end = -1000 * i(vsupply)[5100]
let i1_end = l.xlna.xinput.xls.lcoil#branch[5100]
let i2_end = l.xlna.xmatching.xl2.lcoil#branch[5100]
set fast_ma = "$&idd_end"
set i1_fast = "$&i1_end"
set i2_fast = "$&i2_end"

* slow ramp with the dip moved past the end of the run, read 5 us after the ramp
alterparam ramp=100u
alterparam dip=1
reset
save i(vsupply) l.xlna.xinput.xls.lcoil#branch l.xlna.xmatching.xl2.lcoil#branch
tran 20n 105u uic
let last = length(time) - 1
let slow_ma = -1000 * i(vsupply)[last]
let i1_slow = l.xlna.xinput.xls.lcoil#branch[last]
let i2_slow = l.xlna.xmatching.xl2.lcoil#branch[last]
set slow_ma = "$&slow_ma"
set i1_slow = "$&i1_slow"
set i2_slow = "$&i2_slow"

* figures in mA and percent
let started = $slow_ma
if $fast_ma < $slow_ma
  let started = $fast_ma
end
let e1f = 100 * abs($i1_fast / $i1_ref - 1)
let e2f = 100 * abs($i2_fast / $i2_ref - 1)
let e1s = 100 * abs($i1_slow / $i1_ref - 1)
let e2s = 100 * abs($i2_slow / $i2_ref - 1)
let settle = e1f
if e2f > settle
  let settle = e2f
end
if e1s > settle
  let settle = e1s
end
if e2s > settle
  let settle = e2s
end
let e1d = 100 * abs($i1_dip / $i1_ref - 1)
let e2d = 100 * abs($i2_dip / $i2_ref - 1)
let dip = e1d
if e2d > dip
  let dip = e2d
end
if e1d > settle
  let settle = e1d
end
if e2d > settle
  let settle = e2d
end
let i1_ma = 1000 * $i1_slow
let i2_ma = 1000 * $i2_slow
echo "idd_ma = $slow_ma"
echo "started_ma = $&started"
echo "i1_ma = $&i1_ma"
echo "i2_ma = $&i2_ma"
echo "settle_pct = $&settle"
echo "dip_pct = $&dip"
.endc
.end
