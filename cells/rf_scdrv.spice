* rf_scdrv scan clock drivers of one word
.subckt rf_scdrv sca_g scb_g sca scb vdd vss

* buffer scan clock A
* The word line carries two 0.84 um gates a cell, about 48 fF of gates and 27 fF of wire. The
* second stage sets both edges at a fan-out near 4.5.
xa1_p  scab sca_g vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1_n  scab sca_g vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2_p  sca  scab  vdd vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xa2_n  sca  scab  vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* buffer scan clock B
* Two 0.65 um gates a cell, about 37 fF of gates. The second stage is scaled to the lighter
* line, so both word lines switch together and keep the gap between the clocks.
xb1_p  scbb scb_g vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1_n  scbb scb_g vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2_p  scb  scbb  vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb2_n  scb  scbb  vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
