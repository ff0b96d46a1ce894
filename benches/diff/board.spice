* Board around the differential LNA
* the deck drives node supply with its own source vsupply

* chip supply network
rsupply supply supply_filtered 0.5
lsupply supply_filtered vdd 1n

* package returns between the IP's grounds and the ports' ground, 0.5 nH each, five times the single-ended allowance
lreturn vss vreturn 0.5n
rreturn vreturn 0 0.05
lreturn_in vss_in vreturn_in 0.5n
rreturn_in vreturn_in 0 0.05
