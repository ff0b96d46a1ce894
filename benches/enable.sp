Enable buffer testbench

* supply of the buffer alone, its current sensed
vsupply vdd 0 {vdd}
vsense vdd vdd_buffer 0

* pin swept from vss to vdd and back by an ideal source, which also sinks the pull-up current
vpin enable 0 dc 0
xbuffer enable en enb vdd_buffer 0 power_down

* loads of the switches in the bias, estimated
cload_en en 0 5f
cload_enb enb 0 20f

.dc vpin 0 {vdd} 1m

.control
set num_threads=1

* sweep up, with the supply current at a valid low of 0.35 vdd and the worst on the way
run
let supply = v(vdd)[0]
let half = supply / 2
let low = 0.35 * supply
set supply = "$&supply"
set half = "$&half"
meas dc rise_v when v(en)=$half cross=1
meas dc low_current find i(vsense) at=$&low
let low_ua = 1e6 * abs(low_current)
let peak = 1e6 * vecmax(abs(i(vsense)))
let pullup = 1e6 * abs(i(vpin)[0])
echo "rise_v = $&rise_v"
echo "low_ua = $&low_ua"
echo "crossover_ua = $&peak"
echo "pullup_ua = $&pullup"

* sweep down
dc vpin $supply 0 -1m
meas dc fall_v when v(en)=$half cross=1
echo "fall_v = $&fall_v"
.endc
.end
