* Gain cascode
.subckt gain_cascode g2 d2 vc2 vss

* 4.3 mA at 85 uA/um, 92% of peak fT with a Vgs that leaves room for the degeneration at ss_hot
* 20 fingers of 2.5 um, drains inside
xm2 mid g2 s2 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20 ad=7.25 as=7.975 pd=55.8 ps=61.38

* 3x M2 for a low Vgs, so M2 keeps its Vds at the swing peaks on a 1.62 V supply
* 60 fingers of 2.5 um, drains inside
xm4 d2 vc2 mid vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=60 ad=21.75 as=22.475 pd=167.4 ps=172.98

* source degeneration, three 102 ohm units for 34 ohm, which sets the stage gain by a resistor ratio
* l = 0.52 um, because Magic takes 0.08 um off each end of the body and refuses one under 0.35 um
xrs2a s2 vss vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrs2b s2 vss vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrs2c s2 vss vss sky130_fd_pr__res_high_po w=5.73 l=0.52
.ends gain_cascode
