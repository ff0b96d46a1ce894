Bias testbench

* feed vdd through the chip's supply network
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice

* sense the bias blocks' own supply current, with the bias enabled
vsense_bias vdd vdd_bias 0
xref vdd_bias vss vbp vdd_bias vss bias_ref
xdist vdd_bias vss vbp g1 g2 vc1 vc2 vss bias_dist

* both stages, sources at vss as through their coils
xinput g1 vss d1 vc1 vss input_cascode
xgain g2 d2 vc2 vss gain_cascode

* stand in for the shunt coils and sense the stage currents
vsense1 vdd load1 0
rload1 load1 d1 0.5
vsense2 vdd load2 0
rload2 load2 d2 0.5

.control
set num_threads=1

* print the operating point
op
let i1_ma = i(vsense1) * 1000
let i2_ma = i(vsense2) * 1000
let ibias_ma = i(vsense_bias) * 1000
let vds1 = v(xinput.x) - v(vss)
let vds2 = v(xgain.mid) - v(xgain.s2)
let vc1_v = v(vc1) - v(vss)
let vc2_v = v(vc2) - v(vss)
echo "i1_ma = $&i1_ma"
echo "i2_ma = $&i2_ma"
echo "ibias_ma = $&ibias_ma"
echo "vc1 = $&vc1_v"
echo "vc2 = $&vc2_v"
echo "vds1 = $&vds1"
echo "vds2 = $&vds2"
.endc
.end
