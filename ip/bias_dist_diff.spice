* Bias distribution to both halves
.subckt bias_dist_diff vdd vss vbp g1p g1n g2p g2n vc1 vc2 enb

* copy the reference into the M1 replicas, 12 units of 25 uA for 300 uA
* 2.6 mA in each M1 at tt, for a supply of 9.9 mA whose mean plus 3 sigma over mismatch stays under 11 mA
xmp1a copy1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1b copy1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1c copy1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1d copy1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1e copy1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1f copy1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1g copy1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1h copy1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1i copy1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1j copy1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1k copy1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1l copy1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* lift the replicas' gate feed by the drop of both halves' M1 current in the common-mode coil's 3.07 ohm
* the replica sources are tied to the guard ring inside each drawn input cascode, so the lift sits in the feed
* two 145 ohm units for 72 ohm, 22 mV at tt, which also trims M1 between the 25 uA steps of the copies
xrlifta copy1 rep1 vss sky130_fd_pr__res_high_po w=5.73 l=1.31
xrliftb copy1 rep1 vss sky130_fd_pr__res_high_po w=5.73 l=1.31

* M1 replicas, one drawn in each half's input cascode, so that they sit common-centroid about the axis
* each 4 fingers of 5 um under 2 fingers of 5 um of M3, the pair 1 to 17.5 of both M1 and 1 to 20 of both M3
xmcas1p rep1 vc1 tail1p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmrep1p tail1p rep1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmcas1n rep1 vc1 tail1n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmrep1n tail1n rep1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* copy the reference into the M2 replicas, 8 units of 25 uA for 200 uA
* 1.9 mA in each M2 by ratio at tt, the low-power point of the halves
xmp2a rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2b rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2c rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2d rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2e rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2f rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2g rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2h rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* M2 replicas, one drawn in each half's gain cascode, each 1 to 20 of its own M2 with 20 times its degeneration
xmcas2p rep2 vc2 tail2p vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmrep2p tail2p rep2 srep2p vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrsrep2p srep2p vss vss sky130_fd_pr__res_high_po w=5.73 l=10.6
xmcas2n rep2 vc2 tail2n vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmrep2n tail2n rep2 srep2n vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrsrep2n srep2n vss vss sky130_fd_pr__res_high_po w=5.73 l=10.6

* filter the M1 gate bias, 20 kohm into 5 pF
xrfilt1 copy1 filt1 vss sky130_fd_pr__res_high_po w=0.35 l=19.6
* 54 um square, 5.2 pF at the low cap corner
xcfilt1 filt1 vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54
* feed each g1 through 49 kohm of its own, 42 kohm at the low res corner
xrfeed1p filt1 g1p vss sky130_fd_pr__res_high_po w=0.35 l=48.3
xrfeed1n filt1 g1n vss sky130_fd_pr__res_high_po w=0.35 l=48.3

* filter the M2 gate bias the same way
xrfilt2 rep2 filt2 vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xcfilt2 filt2 vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54
* feed each g2 through 12.4 kohm of its own, 10.6 kohm at the low res corner
xrfeed2p filt2 g2p vss sky130_fd_pr__res_high_po w=0.35 l=12
xrfeed2n filt2 g2n vss sky130_fd_pr__res_high_po w=0.35 l=12

* bias M3 from a branch of its own, one unit of 25 uA into a replica of M3 on a level resistor
* vc1 is then M3's Vgs plus the level, which scales with the reference current as M1's current does
* the level is not taken from the M1 replica's own copies, which would then lose their Vsd and current at ss_hot
xmplev lev1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 1 finger of 1.5 um, near M3's 15 uA/um, its source near M3's source voltage for the same body effect
xmlev1 lev1 lev1 base1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* level of 20 kohm, 0.46 V at tt, which holds M1's Vds at 0.36 V at ss_cold and 0.62 V at ff_hot
* its copy runs short of Vsd at ss_hot and gives 21 uA there, which trims the level where M1 has Vds to spare
xrlev1 base1 vss vss sky130_fd_pr__res_high_po w=0.35 l=19
xrcas1 lev1 vc1 vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xccas1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* bias M4 at 9/10 of vdd, 1.62 V at tt, which lifts M2's Vds at ss_hot out of triode
* ten 33 kohm units, 5 uA at 1.8 V, fed through a switch that opens in power-down
* the switch is 4.4 um wide, because M2 sits near triode at ss_hot, where each mV it drops costs about 0.01 dB of S21
xmpd_div top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96
xrcas2a top vc2 vss sky130_fd_pr__res_high_po w=0.35 l=32.9
xrcas2b vc2 div1 vss sky130_fd_pr__res_high_po w=0.35 l=32.9
xrcas2c div1 div2 vss sky130_fd_pr__res_high_po w=0.35 l=32.9
xrcas2d div2 div3 vss sky130_fd_pr__res_high_po w=0.35 l=32.9
xrcas2e div3 div4 vss sky130_fd_pr__res_high_po w=0.35 l=32.9
xrcas2f div4 div5 vss sky130_fd_pr__res_high_po w=0.35 l=32.9
xrcas2g div5 div6 vss sky130_fd_pr__res_high_po w=0.35 l=32.9
xrcas2h div6 div7 vss sky130_fd_pr__res_high_po w=0.35 l=32.9
xrcas2i div7 div8 vss sky130_fd_pr__res_high_po w=0.35 l=32.9
xrcas2j div8 vss vss sky130_fd_pr__res_high_po w=0.35 l=32.9
xccas2 vc2 vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* pull both replicas and the level branch to vss in power-down, which takes g1, g2 and vc1 down through their feeds
* M1 and M2 would leak at the threshold where the replicas float
xmpd_rep1 copy1 enb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmpd_lev1 lev1 enb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmpd_rep2 rep2 enb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
.ends bias_dist_diff
