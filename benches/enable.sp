Enable buffer testbench

* supply of the buffer alone, its current sensed
vsupply vdd 0 {vdd}
vsense vdd vdd_buffer 0

* pin swept from vss to vdd by an ideal source, which also sinks the pull-up current
vpin enable 0 dc 0
xbuffer enable en enb vdd_buffer 0 power_down

* loads of the switches in the bias, estimated
cload_en en 0 5f
cload_enb enb 0 20f

.dc vpin 0 {vdd} 1m

.control
set num_threads=1
run

* threshold where en crosses half the supply, and the worst supply current on the way
let half = v(vdd)[0] / 2
meas dc threshold_v when v(en)=$&half cross=1
let peak = 1e6 * vecmax(abs(i(vsense)))
let pullup = 1e6 * abs(i(vpin)[0])
echo "threshold_v = $&threshold_v"
echo "crossover_ua = $&peak"
echo "pullup_ua = $&pullup"
.endc
.end
