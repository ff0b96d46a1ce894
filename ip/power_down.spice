* Enable buffer
.subckt power_down enable en enb vdd vss

* hold an open pin high, 0.55 uA at tt into a pin driven low
xmpull enable vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read the pin, threshold well under vdd/2
* the long PMOS sets the current through the inverter while the pin sits at vdd/2
xmpin enb enable vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=8 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmnin enb enable vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78

* drive the switches in the bias
xmpout en enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmnout en enb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
.ends power_down
