Enable threshold testbench of the differential LNA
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

* enable from a driver of 1 kohm, ramped from 0.25 to 0.65 vdd and back, held 20 us at each end
* each ramp takes 8 ms (0.09 mV/us at tt), because near the threshold the stages lag the pin by far more than
* their wake-up time. The lag still reads the rising crossing high and the falling one low, by about 3 mV at ss_cold.
.param low=0.25 high=0.65 hold=20u ramp=8m
venable drive 0 dc {vdd} pwl(0 {low * vdd} {hold} {low * vdd} {hold + ramp} {high * vdd}
+ {2 * hold + ramp} {high * vdd} {2 * hold + 2 * ramp} {low * vdd} {3 * hold + 2 * ramp} {low * vdd})
rdrive drive enable 1k

xlna rf_inp rf_inn rf_outp rf_outn vdd vss vss_in enable lna_diff

.control
set num_threads=1

* operating point with enable high
* the p half stands for both, because the halves share every bias line
op
let i1_op = l.xlna.xinputp.xls.lcoil#branch
let i2_op = l.xlna.xmatching.xl2.lwinding1#branch
let i1_op = i1_op / 2
let i2_op = i2_op / 2
set i1_half = "$&i1_op"
set i2_half = "$&i2_op"
echo "op: half currents i1 $i1_half A, i2 $i2_half A"

* ramp enable up and down, and split the run in the middle of the top hold, at 8.03 ms
save v(supply) v(enable) l.xlna.xinputp.xls.lcoil#branch l.xlna.xmatching.xl2.lwinding1#branch
tran 1.6u 16.06m

* pin voltage at the last crossing of half the operating current by each stage, each way
* preset each to -1, because a failed measure leaves its vector as it was
let rise1 = -1
let rise2 = -1
let fall1 = -1
let fall2 = -1
meas tran rise1 find v(enable) when l.xlna.xinputp.xls.lcoil#branch=$i1_half cross=last to=8.03m
meas tran rise2 find v(enable) when l.xlna.xmatching.xl2.lwinding1#branch=$i2_half cross=last to=8.03m
meas tran fall1 find v(enable) when l.xlna.xinputp.xls.lcoil#branch=$i1_half cross=last from=8.03m
meas tran fall2 find v(enable) when l.xlna.xmatching.xl2.lwinding1#branch=$i2_half cross=last from=8.03m

* the later stage each way, and the lowest and highest of all four crossings
let rise = rise1
if rise2 > rise
  let rise = rise2
end
let fall = fall1
if fall2 < fall
  let fall = fall2
end
let lowest = fall
if rise1 < lowest
  let lowest = rise1
end
if rise2 < lowest
  let lowest = rise2
end
let highest = rise
if fall1 > highest
  let highest = fall1
end
if fall2 > highest
  let highest = fall2
end

* margins to 0.35 vdd and 0.5 vdd, printed only when every crossing was found
let supply = v(supply)[0]
let low_margin = 1000 * (lowest - 0.35 * supply)
let high_margin = 1000 * (0.5 * supply - highest)
if lowest > 0
  echo "rise_v = $&rise"
  echo "fall_v = $&fall"
  echo "low_margin_mv = $&low_margin"
  echo "high_margin_mv = $&high_margin"
else
  echo "threshold: a stage current did not cross half its operating point on one of the ramps"
end
.endc
.end
