* Bias distribution to both halves
.subckt bias_dist_diff vdd vss vbp g1p g1n g2p g2n vc1 vc2 enb

* copy the reference into the M1 replica, 8 units of 25 uA for 200 uA
* 2.75 mA in each M1 at tt, for a supply of 10.0 mA that keeps the mismatch spread under 11 mA
* the cut is taken from stage 1, because the gain stage sets the input P1dB at ss_cold
xmp1a rep1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1b rep1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1c rep1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1d rep1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1e rep1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1f rep1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1g rep1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1h rep1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* stack the M1 replica under a replica of M3 and take its gate from the top
* at L = 0.15 um M1 draws 70% more at 1.8 V of Vds than at 0.76 V, so the replica must see the Vds that M3 leaves M1
* 2 fingers of 5 um, 1 to 20 of M3 (200 um)
* 3 fingers would match the M1 replica's 1 to 14, and take another 0.05 mA from each M1
xmcas1 rep1 vc1 tail1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 5 fingers of 5 um, 1 to 14 of each M1
* one unit and one finger more take about 8% off M1, where one unit less would take 14%
xmrep1 tail1 rep1 srep1 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

* replica of the common-mode coil's 3.07 ohm of loss, 28 times over, 86 ohm
* both halves' M1 current crosses the coil, and the replica lifts g1 by the same 17 mV
xrsrep1 srep1 vss sky130_fd_pr__res_generic_po w=2 l=3.46

* copy the reference into the M2 replica, 4 units of 25 uA for 100 uA
* 1.9 mA in each M2 by ratio at tt, the low-power point of the halves
xmp2a rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2b rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2c rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2d rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* stack the M2 replica under a replica of M4 the same way
* 3 fingers of 2.5 um, 1 to 20 of M4 (150 um)
xmcas2 rep2 vc2 tail2 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
* 1 finger of 2.5 um, 1 to 20 of M2
xmrep2 tail2 rep2 srep2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* replica of the M2 degeneration, 20 times 34 ohm
xrsrep2 srep2 vss vss sky130_fd_pr__res_high_po w=5.73 l=10.6

* filter the M1 gate bias, 20 kohm into 5 pF
xrfilt1 rep1 filt1 vss sky130_fd_pr__res_high_po w=0.35 l=19.6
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
xmpd_rep1 rep1 enb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmpd_lev1 lev1 enb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmpd_rep2 rep2 enb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
.ends bias_dist_diff
