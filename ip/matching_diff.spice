* Interstage and output networks of the differential halves
.subckt matching_diff d1p d1n g2p g2n d2p d2n rf_outp rf_outn vdd vss

* feed coils for d1p and d1n, one coupled pair
* k = 0.5 puts the 12 nH that resonates d1 in the differential mode, and leaves 4 nH to the common mode,
* which then sees about 61 ohm of reactance across the 118 ohm load; 0.5 is within what a drawn symmetric pair reaches
xl1 d1p feed1p d1n feed1n coil_pair l=8n k=0.5

* supplies of the feed coils
* each winding has a supply node of its own, 20 ohm of poly from vdd and bypassed to vss by 20 pF, so that its
* RF current returns to vss beside the pair instead of through vdd, where it reached the other pair
* 20 ohm drops 55 mV at tt and leaves M3 0.99 V of drain-source voltage at ss_hot; 20 um wide for the current at ff_hot
xfeed1p vdd feed1p sky130_fd_pr__res_generic_po w=20 l=8.3
xbypass1pa feed1p vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xbypass1pb feed1p vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xfeed1n vdd feed1n sky130_fd_pr__res_generic_po w=20 l=8.3
xbypass1na feed1n vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xbypass1nb feed1n vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* interstage loads of 118 ohm, two units of 237 ohm on each half, raised from the single-ended 101 ohm
* for the gain stage's 1.9 mA; their length centres Sdd21 over the corners
xr1pa r1pac d1p vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xr1pb r1pac d1p vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xr1na r1nac d1n vss sky130_fd_pr__res_high_po w=5.73 l=2.9
xr1nb r1nac d1n vss sky130_fd_pr__res_high_po w=5.73 l=2.9

* return each interstage load to vss through 10 pF, not to its coil's supply
* the supply ripple of the gain stage would otherwise reach d1 and close a loop through M2
xcr1pa r1pac vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr1pb r1pac vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr1na r1nac vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr1nb r1nac vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* DC blocks to g2, 0.5 pF against about 0.05 pF of gate; bottom plates on the low-impedance d1
xc1p g2p d1p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc1n g2n d1n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* output shunt coils, one coupled pair, tuned with the core's 100 fF at d2 and the series MIM to the middle of the band
* 8.4 nH in the differential mode, 2.8 nH in the common mode
xl2 d2p feed2p d2n feed2n coil_pair l=5.6n k=0.5

* supplies of the output coils, sized as for the feed coils; each drops 54 mV at ff_hot and leaves M4 over 0.95 V
xfeed2p vdd feed2p sky130_fd_pr__res_generic_po w=20 l=8.3
xbypass2pa feed2p vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xbypass2pb feed2p vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xfeed2n vdd feed2n sky130_fd_pr__res_generic_po w=20 l=8.3
xbypass2na feed2n vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xbypass2nb feed2n vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* load each d2 with 600 ohm of res_high_po, returned to vss through 4 pF so that it draws no DC
* the lower impedance at d2 keeps Sdd22 under -10 dB when the MIMs run 12% high or low, and the resistor
* takes most gain at ff, where res_high_po runs 14% low; it also damps the cascode's negative output
* conductance above the band
xload2p d2p damp2p vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xblock2p damp2p vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xload2n d2n damp2n vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xblock2n damp2n vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* output series MIMs of 0.47 pF, which with the shunt coils and the 600 ohm present 208 ohm at each d2 at tt
xc2p d2p rf_outp sky130_fd_pr__cap_mim_m3_1 w=15.25 l=15.25
xc2n d2n rf_outn sky130_fd_pr__cap_mim_m3_1 w=15.25 l=15.25

* estimated wire loads, with each MIM's bottom plate (met3 to substrate) on its c1 net
cwire_d1p d1p vss 20f
cwire_d1n d1n vss 20f
cwire_bottom_c1p d1p vss 6f
cwire_bottom_c1n d1n vss 6f
cwire_g2p g2p vss 10f
cwire_g2n g2n vss 10f
cwire_d2p d2p vss 20f
cwire_d2n d2n vss 20f
cwire_rf_outp rf_outp vss 20f
cwire_rf_outn rf_outn vss 20f
cwire_bottom_c2p rf_outp vss 5.3f
cwire_bottom_c2n rf_outn vss 5.3f
.ends matching_diff
