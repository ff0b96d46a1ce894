* Interstage and output L-networks
.subckt matching d1 g2 d2 rf_out vdd vss

* feed coil for d1, near resonance with the 0.3 pF there
xl1 vdd d1 coil l=12n

* interstage load of 69 ohm, two units of 137 ohm; its length trims stage 1's gain and so S21
xr1a r1ac d1 vss sky130_fd_pr__res_high_po w=5.73 l=1.15
xr1b r1ac d1 vss sky130_fd_pr__res_high_po w=5.73 l=1.15

* return the interstage load to vss through 10 pF, not to vdd
* the supply ripple of the gain stage would otherwise reach d1 and close a loop through M2
xcr1a r1ac vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr1b r1ac vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* DC block to g2, 0.5 pF against about 0.05 pF of gate; bottom plate on the low-impedance d1
xc1 g2 d1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* output shunt coil
* tune the output network above the band, so that the high MIM corner, which comes with slow process,
* pulls it back to 2.44 GHz and makes up for the lower gm, while the fast corners lose gain
xl2 vdd d2 coil l=7.5n

* damp d2 above the band, where M4's drain-source capacitance gives the cascode a negative output conductance
xcsnub snub d2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrsnub snub vdd vss sky130_fd_pr__res_high_po w=5.73 l=0.52

* output series MIM of 0.40 pF, which lifts 50 ohm to 380 ohm at d2 with the damping branch, 324 ohm with the MIM high
xc2 d2 rf_out sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0

* estimated wire loads, with each MIM's bottom plate (met3 to substrate) on its c1 net
cwire_d1 d1 vss 20f
cwire_bottom_c1 d1 vss 6f
cwire_g2 g2 vss 10f
cwire_d2 d2 vss 20f
cwire_rf_out rf_out vss 20f
cwire_bottom_c2 rf_out vss 4.5f
.ends matching
