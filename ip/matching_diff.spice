* Interstage and output networks of a differential half
.subckt matching_diff d1 g2 d2 rf_out vdd vss

* feed coil for d1, near resonance with the 0.3 pF there
xl1 feed1 d1 coil l=12n

* supply of the feed coil
* each coil has a supply node of its own, 20 ohm of poly from vdd and bypassed to vss by 20 pF, so that its
* RF current returns to vss beside the coil instead of through vdd, where it reached the other coil
* 20 ohm passes about an eighth of the coil's RF current on to vdd and drops 68 mV at tt, which leaves M3 over
* 1 V of drain-source voltage at ss_hot; 20 um wide for the 5.2 mA at ff_hot
xfeed1 vdd feed1 sky130_fd_pr__res_generic_po w=20 l=8.3
xbypass1a feed1 vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xbypass1b feed1 vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* interstage load of 118 ohm, two units of 237 ohm, raised from the single-ended 101 ohm
* for the gain stage's 1.9 mA; its length centres Sdd21 over the corners
xr1a r1ac d1 vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xr1b r1ac d1 vss sky130_fd_pr__res_high_po w=5.73 l=2.9

* return the interstage load to vss through 10 pF, not to the coil's supply
* the supply ripple of the gain stage would otherwise reach d1 and close a loop through M2
xcr1a r1ac vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr1b r1ac vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* DC block to g2, 0.5 pF against about 0.05 pF of gate; bottom plate on the low-impedance d1
xc1 g2 d1 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* output shunt coil, tuned with the core's 100 fF at d2 and the series MIM to the middle of the band
xl2 feed2 d2 coil l=8.4n

* supply of the output coil, sized as for the feed coil; it drops 110 mV at ff_hot and leaves M4 over 0.9 V
xfeed2 vdd feed2 sky130_fd_pr__res_generic_po w=20 l=8.3
xbypass2a feed2 vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xbypass2b feed2 vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* load d2 with 600 ohm of res_high_po, returned to vss through 4 pF so that it draws no DC
* the lower impedance at d2 keeps S22 under -10 dB when the MIMs run 12% high or low, and the resistor
* takes most gain at ff, where res_high_po runs 14% low; it also damps the cascode's negative output
* conductance above the band
xload2 d2 damp2 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xblock2 damp2 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* output series MIM of 0.47 pF, which with the shunt coil and the 600 ohm presents 208 ohm at d2 at tt
xc2 d2 rf_out sky130_fd_pr__cap_mim_m3_1 w=15.25 l=15.25

* estimated wire loads, with each MIM's bottom plate (met3 to substrate) on its c1 net
cwire_d1 d1 vss 20f
cwire_bottom_c1 d1 vss 6f
cwire_g2 g2 vss 10f
cwire_d2 d2 vss 20f
cwire_rf_out rf_out vss 20f
cwire_bottom_c2 rf_out vss 5.3f
.ends matching_diff
