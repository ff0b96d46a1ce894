* Supply and reference of the model's block decks

* supply of the top level
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice
xdecoupling vdd vss decoupling

* every block is referred to the IP's vss; the package return enters the model as a lead common to both ports
vreference vss 0 dc 0
