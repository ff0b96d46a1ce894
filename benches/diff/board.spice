* Board around the differential LNA
* the deck drives node supply with its own source vsupply

* chip supply network
rsupply supply supply_filtered 0.5
lsupply supply_filtered vdd 1n

* package return between the IP's vss and the ports' ground, 0.5 nH, five times the single-ended allowance
lreturn vss vreturn 0.5n
rreturn vreturn 0 0.05
