* Constant-gm bias reference
.subckt bias_ref vdd vss vbp en enb

* mirror the two branches, 8 units of 25 uA a side, common-centroid with the copies in bias_dist
* each unit 4 fingers of 5 um at L = 1 um, long so that copies at 0.4 V of Vsd lose under 4%
xmp1a vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1b vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1c vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1d vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1e vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1f vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1g vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp1h vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2a vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2b vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2c vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2d vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2e vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2f vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2g vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2h vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* set the current with K = 8 units of 4 fingers of 5 um, each unit at 10 uA/um like M1
* L = 0.3 um, because at 0.15 um the DIBL of the K side made the current follow vdd by 10% each way
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn2a vbp vbn src vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn2b vbp vbn src vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn2c vbp vbn src vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn2d vbp vbn src vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn2e vbp vbn src vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn2f vbp vbn src vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn2g vbp vbn src vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn2h vbp vbn src vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* degenerate the K side, about 500 ohm for 200 uA a branch, wide to keep the heads small
xrset src vss vss sky130_fd_pr__res_high_po w=2.85 l=3.4

* hold the mirror's Vsg against supply steps
* 54 um square, 5.2 pF at the low cap corner, bottom plate on vdd
xcbyp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* hold kick high while vbn is low
* 0.42 um at L = 20 um, well under 1 uA once the sense device is on
* its gate is enb, so that it draws nothing while power-down holds kick low
xmsu_pull kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull kick low once vbn rises; 2 fingers of 5 um outdraw the pull-up well below the working vbn
xmsu_sense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* pull vbp down while kick is high, which starts the loop; the device then sits at Vgs = 0
* 0.42 um at L = 0.5 um brings the stages within 10% by 1.2 us after a 100 ns ramp
xmsu_start vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stop the reference in power-down
xmpd_vbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
* hold kick low, or the start-up device would pull vbp down against the switch above
xmpd_kick kick enb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
.ends bias_ref
