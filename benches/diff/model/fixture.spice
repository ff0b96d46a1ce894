* Supply and reference of the variant's model block decks

* coupled pairs with the differential inductance at Q = 10
.param pair_q=1

* supply of the top level
vsupply supply 0 {vdd}
.include $ROOT/benches/diff/board.spice
xdecoupling vdd vss decoupling

* refer every block to the IP's grounds, because the returns carry no differential current
vreference vss 0 dc 0
vreference_in vss_in 0 dc 0
