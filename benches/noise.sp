Noise contributions of the LNA
.include $ROOT/ip/lna_core.spice
.include $ROOT/ip/lna.spice

* supply through the chip's supply network
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice

* 50 ohm ports, noiseless
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

xlna rf_in rf_out vdd vss vss_in enable lna

.control
set num_threads=1

* output noise of each device at the band centre
noise v(rf_out) vport1 lin 1 2.44g 2.44g 1
print all > contributions.txt
.endc
.end
