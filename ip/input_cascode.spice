* Input cascode
.subckt input_cascode g1 s1 d1 vc1 vss

* input device, 70 fingers of 5 um with drains on the 35 inner strips
* 350 um at 3.5 mA is 10 uA/um, and its Cgs keeps Lg, the largest noise source, near 8.8 nH
xm1 x g1 s1 vss sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=70
+ ad=50.75 as=52.2 pd=370.3 ps=380.88

* cascode, 40 fingers of 5 um with its source on the 20 inner strips
* its noise share is flat from 24 to 70 fingers, because M1's drain side dominates the node capacitance
xm3 d1 vc1 x vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=30.45 as=29 pd=222.18 ps=211.6
.ends input_cascode
