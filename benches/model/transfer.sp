Model block: DC transfer of both stages on their load lines
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna.spice
.include $SIGNOFF_DIR/load_lines.spice

* supply and package return of the top level
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice

xinput rf_in g1 s1 vss vss_in input_network
rsource rf_in 0 50 noisy=0
xcore g1 s1 d1 g2 d2 vdd vss enable lna_core

* move each gate with a current into its bias feed, so that zero current is the quiescent point
ig1 0 g1 dc 0
ig2 0 g2 dc 0

* drains on resistors equal to their loads at 2.44 GHz, fed to keep the quiescent drain voltage
vline1 line1 0 dc {line1}
rline1 line1 d1 {load1}
vline2 line2 0 dc {line2}
rline2 line2 d2 {load2}

.control
set wr_vecnames
set wr_singlescale

dc ig1 -10u 10u 0.1u
let gate = v(g1) - v(s1)
let drain = -i(vline1)
wrdata stage1_transfer.txt gate drain

dc ig2 -30u 30u 0.25u
let gate = v(g2)
let drain = -i(vline2)
wrdata stage2_transfer.txt gate drain
.endc
.end
