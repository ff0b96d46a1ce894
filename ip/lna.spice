* 2.4 GHz LNA

* gate resistances of the drawn M1 and M2, kept after extraction, because the kit's nfet has none and the extraction is C only
* M1: per finger 134 ohm of gate over 5 um and 141 ohm at each end (poly neck and two 152 ohm contacts), 70 in parallel, plus the buses
* M2: worked out the same way for 20 fingers of 2.5 um
.param rgate1=3.2 rgate2=7

* input network of the input cascode, outside the core
.subckt input_network rf_in g1 s1 vss vss_in
* Lg tunes out the gate capacitance together with Cdc
xlg rf_in gate_lg coil l=7.8n
* place Cdc behind Lg, so that its bottom plate does not load rf_in
* on rf_in it tied the port to vss, whose 0.1 nH return carries the output current, and K fell to 0.48 near 12 GHz
xcdc gate_dc gate_lg sky130_fd_pr__cap_mim_m3_1 w=55 l=55
* estimated wire load, the rf_in route
cwire_rf_in rf_in vss 20f
* estimated wire load, bottom plate of Cdc, 55 um square of met3 over substrate
cwire_bottom_cdc gate_lg vss 68f
* Ls with the 0.1 nH return of vss_in sets Re(Zin) near 33 ohm at tt, as 0.45 nH did on the shared return
* return Ls through a pin of its own, because the output current in the vss return fed back into the input
xls s1 vss_in coil l=0.35n
rgate1 gate_dc g1 {rgate1}
.ends input_network

* supply decoupling, 51 pF of MIM damped by 4 ohm of poly against the 1 nH supply path
* 4 ohm is near sqrt(L/C) of that path, and it returns less of the output current through vss, which keeps S12 under -32 dB
.subckt decoupling vdd vss
xdecouple1 vdd decouple sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xdecouple2 vdd decouple sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xdecouple3 vdd decouple sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xdecouple4 vdd decouple sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xdamping decouple vss sky130_fd_pr__res_generic_po w=24 l=2.0
.ends decoupling

.subckt lna rf_in rf_out vdd vss vss_in enable

* input network, core and matching
xinput rf_in g1 s1 vss vss_in input_network
xcore g1 s1 d1 g2 d2 vdd vss enable lna_core
xmatching d1 gate_g2 d2 rf_out vdd vss matching

rgate2 gate_g2 g2 {rgate2}
xdecoupling vdd vss decoupling
.ends lna
