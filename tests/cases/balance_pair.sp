Differential amplifier of set mixed-mode gains
.temp 16.85

* differential EMF, split into two halves of opposite sign
vemf emf 0 dc 0 ac 1
eplus drive_p 0 emf 0 0.5
eminus drive_n 0 emf 0 -0.5

* ports, noiseless, the input ports in series with the drive
vport1 rf_inp drive_p dc 0 ac 0 portnum 1 z0 50
vport2 rf_outp 0 dc 0 ac 0 portnum 2 z0 50
vport3 rf_inn drive_n dc 0 ac 0 portnum 3 z0 50
vport4 rf_outn 0 dc 0 ac 0 portnum 4 z0 50

* open inputs into the outputs, 100 g each single-ended S: Sdd21 = 1, Scd21 = 0.1, Sdc21 = 0.01, Scc21 = 0.2
gpp 0 rf_outp rf_inp 0 6.55m
gpn 0 rf_outp rf_inn 0 -4.45m
gnp 0 rf_outn rf_inp 0 -3.55m
gnn 0 rf_outn rf_inn 0 5.45m

* a little output noise for the noise run
rnoise rf_outp 0 1meg

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin 1991 0.1g 20g
wrdata sparameters.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
wrdata sparameters_winding.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
noise v(rf_outp, rf_outn) vemf lin 81 2.0g 2.8g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
