* Board around the differential LNA
* the deck drives node supply with its own source vsupply

* chip supply network
rsupply supply supply_filtered 0.5
lsupply supply_filtered vdd 1n

* package returns between the IP's grounds and the ports' ground, 0.5 nH each, five times the single-ended allowance
* the power sweep also runs with 1 nH in each, through --at return_l=1n
.param return_l=0.5n
lreturn vss vreturn {return_l}
rreturn vreturn 0 0.05
lreturn_in vss_in vreturn_in {return_l}
rreturn_in vreturn_in 0 0.05
