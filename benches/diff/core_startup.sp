Start-up testbench of the differential LNA core
.include $ROOT/ip/lna_diff_core.spice
.include $ROOT/ip/coil.spice
.include $ROOT/ip/coil_pair.spice

* coupled pairs with the differential inductance at Q = 10
.param pair_q=1

* supply ramp from 0 V through the chip's supply network
.param ramp=100n
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
.include $ROOT/benches/diff/board.spice

* drains fed through the off-core coupled pairs and their supply feeds, at the top level's values
xfeed1p vdd feed1p sky130_fd_pr__res_generic_po w=20 l=8.3
xfeed1n vdd feed1n sky130_fd_pr__res_generic_po w=20 l=8.3
xl1 d1p feed1p d1n feed1n coil_pair l=8n k=0.5
xfeed2p vdd feed2p sky130_fd_pr__res_generic_po w=20 l=8.3
xfeed2n vdd feed2n sky130_fd_pr__res_generic_po w=20 l=8.3
xl2 d2p feed2p d2n feed2n coil_pair l=5.6n k=0.5

* sources through Ls to the common node, and Lcm to its own return pin
xlsp s1p common coil l=0.35n
xlsn s1n common coil l=0.35n
xlcm common vss_in coil l=2n

* gates held only by the core's own bias feeds, as behind the DC blocks
xcore g1p g1n s1p s1n d1p d1n g2p g2n d2p d2n vdd vss enable lna_diff_core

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
