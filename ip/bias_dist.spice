* Bias distribution to both stages
.subckt bias_dist vdd vss vbp g1 g2 vc1 vc2 enb

* copy the reference into the M1 replica, 8 units of 25 uA for 200 uA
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
xmcas1 rep1 vc1 tail1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 4 fingers of 5 um, 1 to 17.5 of M1
xmrep1 tail1 rep1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* copy the reference into the M2 replica, 9 units of 25 uA for 225 uA
* 4.5 mA in M2 by ratio at tt, 2.9 mA at ss_cold
xmp2a rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2b rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2c rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2d rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2e rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2f rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2g rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2h rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2i rep2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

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
* feed g1 through 49 kohm, 42 kohm at the low res corner
xrfeed1 filt1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=48.3

* filter the M2 gate bias the same way
xrfilt2 rep2 filt2 vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xcfilt2 filt2 vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54
* feed g2 through 12.4 kohm, 10.6 kohm at the low res corner
xrfeed2 filt2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=12

* bias M3 from the M2 replica's gate, which tracks an NMOS Vgs over the corners
* this leaves M1 at least 0.28 V of Vds and costs no current
xrcas1 rep2 vc1 vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xccas1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* bias M4 at 0.973 of vdd, 1.74 V at tt, which keeps M2 out of triode at ss, 85 C and 1.62 V with low res,
* where both stage currents rise, and M4 still keeps at least 0.78 V of Vds at every corner and crossing
* nine 33 kohm units under a quarter unit, 5.7 uA at 1.8 V, fed through a switch that opens in power-down
* the switch is 4.4 um wide, because M2 sits near triode at low supply, where each mV it drops costs about 0.01 dB of S21
xmpd_div top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96
xrcas2a top vc2 vss sky130_fd_pr__res_high_po w=0.35 l=8.2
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

* pull both replicas to vss in power-down, which takes g1, g2 and vc1 down through their feeds
* M1 and M2 would leak at the threshold where the replicas float
xmpd_rep1 rep1 enb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmpd_rep2 rep2 enb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
.ends bias_dist
