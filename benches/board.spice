* Board around the LNA
* the deck drives node supply with its own source vsupply

* chip supply network
rsupply supply supply_filtered 0.5
lsupply supply_filtered vdd 1n

* package returns between the IP's grounds and the ports' ground, at the 0.1 nH that the IP allows in each
lreturn vss vreturn 0.1n
rreturn vreturn 0 0.05
lreturn_in vss_in vreturn_in 0.1n
rreturn_in vreturn_in 0 0.05
