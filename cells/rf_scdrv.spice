* rf_scdrv scan clock drivers of one word
.subckt rf_scdrv sca_g scb_g sca scb vdd vss

* buffer scan clock A
* The word line carries two 0.84 um gates a cell, about 48 fF of gates and 27 fF of wire,
* so the 2 um stage sets both edges in about 0.15 ns at ss.
xa1_p  scab sca_g vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1_n  scab sca_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2_p  sca  scab  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2_n  sca  scab  vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer scan clock B
* two 0.65 um gates a cell, about 37 fF of gates, driven like scan clock A so both lines match
xb1_p  scbb scb_g vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb1_n  scbb scb_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2_p  scb  scbb  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2_n  scb  scbb  vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
