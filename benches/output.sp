Output network testbench

* drive d2 from a 50 ohm port, rf_out into 50 ohm
vport1 d2 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

* terminate g2 as the bias feed does
rfeed g2 0 10k noisy=0

* hold vdd at AC ground, as the decoupling does
xmatch d1 g2 d2 rf_out 0 0 matching

.control
set num_threads=1

* take the admittance at d2 from S11, with rf_out terminated
sp lin 1 2.44g 2.44g
let ydrain = (1-S_1_1)/(50*(1+S_1_1))
let load = 1/real(ydrain)
let tune = -imag(ydrain)/(2*pi*2.44e9)*1e15
echo "load_ohm = $&load"
echo "tune_ff = $&tune"
.endc
.end
