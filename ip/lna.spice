* 2.4 GHz LNA

* input network of the input cascode, outside the core
.subckt input_network rf_in g1 s1 vss
* Cdc of 6.1 pF is 11 ohm at 2.44 GHz, bottom plate on rf_in
xcdc gate_dc rf_in sky130_fd_pr__cap_mim_m3_1 w=55 l=55
* estimated wire load, bottom plate of Cdc and the rf_in route
cwire_rf_in rf_in vss 50f
* Lg tunes out the gate capacitance together with Cdc
xlg gate_dc gate_lg coil l=8.8n
* Ls plus the 0.1 nH package return bring Re(Zin) to 50 ohm
xls s1 vss coil l=0.4n
* gate resistance estimate, 70 fingers of 5 um contacted at both ends at 48 ohm/sq
* kept after extraction, because the kit's nfet has none
rgate1 gate_lg g1 2
.ends input_network

.subckt lna rf_in rf_out vdd vss

* input network, core and matching
xinput rf_in g1 s1 vss input_network
xcore g1 s1 d1 g2 d2 vdd vss lna_core
xmatching d1 gate_g2 d2 rf_out vdd vss matching

* gate resistance estimate, 20 fingers of 2.5 um contacted at both ends at 48 ohm/sq
rgate2 gate_g2 g2 3.3

* supply decoupling, 51 pF of MIM damped by 1 ohm of poly against the 1 nH supply path
xdecouple1 vdd decouple sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xdecouple2 vdd decouple sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xdecouple3 vdd decouple sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xdecouple4 vdd decouple sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xdamping decouple vss sky130_fd_pr__res_generic_po w=24 l=0.5
.ends lna
