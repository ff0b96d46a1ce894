Start-up testbench of the LNA core
.include $ROOT/ip/lna_core.spice
.include $ROOT/ip/coil.spice

* supply ramp from 0 V through the chip's supply network
.param ramp=100n
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
.include $ROOT/benches/board.spice

* drains fed through the off-core coils and their supply feeds, source through Ls, at the top level's values
xfeed1 vdd feed1 sky130_fd_pr__res_generic_po w=20 l=8.3
xl1 feed1 d1 coil l=12n
xfeed2 vdd feed2 sky130_fd_pr__res_generic_po w=20 l=8.3
xl2 feed2 d2 coil l=8.4n
xls s1 vss_in coil l=0.35n

* gates held only by the core's own bias feeds, as behind the DC blocks
xcore g1 s1 d1 g2 d2 vdd vss enable lna_core

.control
set num_threads=1

* fast ramp, read 5 us after its end
save i(vsupply)
tran 1n 5.1u uic
let last = length(time) - 1
let fast = -1000 * i(vsupply)[last]
set fast_ma = "$&fast"

* slow ramp, read 5 us after its end
alterparam ramp=100u
reset
save i(vsupply)
tran 20n 105u uic
let last = length(time) - 1
let slow = -1000 * i(vsupply)[last]

* lower of the two, in mA
let started = slow
if $fast_ma < slow
  let started = $fast_ma
end
echo "fast_ma = $fast_ma"
echo "slow_ma = $&slow"
echo "started_ma = $&started"
.endc
.end
