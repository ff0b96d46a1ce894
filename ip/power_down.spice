* Enable buffer
.subckt power_down enable en enb vdd vss

* hold an open pin high, 0.55 uA at tt into a pin driven low
xmpull enable vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read the pin, tripping at 0.38 to 0.47 vdd over the corners
* a valid low of 0.35 vdd is above the NMOS threshold, so the NMOS is long: at W/L = 0.1 it draws 0.12 uA there at tt
* the PMOS at W/L = 1.1 centres the trip point between 0.35 and 0.5 vdd, lowest at ss_cold and highest at ff_hot
xmpin enb enable vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmnin enb enable vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=11 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78

* drive the switches in the bias
xmpout en enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmnout en enb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
.ends power_down
