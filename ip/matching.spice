* Interstage and output L-networks
.subckt matching d1 g2 d2 rf_out vdd vss

* feed coil for d1, near resonance with the 0.3 pF there
xl1 vdd d1 coil l=12n

* interstage load of 62 ohm, two units of 124 ohm; its length trims stage 1's gain and so S21
xr1a r1ac d1 vss sky130_fd_pr__res_high_po w=5.73 l=0.9
xr1b r1ac d1 vss sky130_fd_pr__res_high_po w=5.73 l=0.9

* return the interstage load to vss through 10 pF, not to vdd
* the supply ripple of the gain stage would otherwise reach d1 and close a loop through M2
xcr1a r1ac vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr1b r1ac vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* DC block to g2, 0.5 pF against about 0.05 pF of gate; bottom plate on the low-impedance d1
xc1 g2 d1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* output shunt coil, resonates the 82 fF of M4's drain with the series MIM
xl2 vdd d2 coil l=6.9n

* output series MIM of 0.63 pF, which lifts 50 ohm to 215 ohm at d2, 185 ohm with the MIM 12% high
xc2 d2 rf_out sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6

* estimated wire loads, with each MIM's bottom plate (met3 to substrate) on its c1 net
cwire_d1 d1 vss 20f
cwire_bottom_c1 d1 vss 6f
cwire_g2 g2 vss 10f
cwire_d2 d2 vss 20f
cwire_rf_out rf_out vss 20f
cwire_bottom_c2 rf_out vss 7f
.ends matching
