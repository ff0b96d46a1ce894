Input stage testbench
.include $ROOT/ip/lna.spice

* supply network
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice

* decoupling stand-in, damped
xdecouple vdd decouple_mid sky130_fd_pr__cap_mim_m3_1 w=100 l=100
rdecouple decouple_mid vss 2

* port 1 source
vsource source 0 dc 0 ac 1
rsource source rf_in 50 noisy=0

* input network of the LNA
xnetwork rf_in g1 s1 vss vss_in input_network

* bias of both stages, enabled
xreference vdd vss vbp vdd vss bias_ref
xdistribution vdd vss vbp g1 g2 vc1 vc2 vss bias_dist

* device under test
xdut g1 s1 d1 vc1 vss input_cascode

* interstage shunt coil stand-in, with the stage current sensed
vsense vdd shunt 0
xshunt shunt d1 coil l=6n

* port 2 load
xcout d1 rf_out sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* estimated wire load, bottom plate of the output block
cwire_cout rf_out 0 40f
rload rf_out 0 50 noisy=0

.control
set num_threads=1

* take the stage current
op
let i1 = i(vsense) * 1000
echo "i1_ma = $&i1"

* take S11 across the band and S21 at 2.44 GHz
ac lin 9 2.40e9 2.48e9
let s11 = 2 * v(rf_in) / v(source) - 1
let s21 = 2 * v(rf_out) / v(source)
let s11_db = vecmax(db(s11))
let s21_db = db(s21[4])
echo "s11_db = $&s11_db"
echo "s21_db = $&s21_db"

* refer the noise to a 290 K source
noise v(rf_out) vsource lin 1 2.44e9 2.44e9 1
let factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_db = 10 * log10(factor)
echo "nf_db = $&nf_db"
.endc
.end
