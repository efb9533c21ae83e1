* rf_scpin scan pin buffers
.subckt rf_scpin sca scb si so_last sca_g scb_g si0 sib0 so vdd vss

* buffer scan clock A onto the array's side
* The global line carries 16 word drivers of 3 um input and 120 um of wire, about 140 fF with
* the drains, so each stage has a fan-out near 4. The pin presents about 11 fF.
xa1_p  scab  sca  vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1_n  scab  sca  vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2_p  sca_g scab vdd vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa2_n  sca_g scab vss vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* buffer scan clock B the same way
* Both clocks see equal delays, so the gap between them survives the buffering.
xb1_p  scbb  scb  vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1_n  scbb  scb  vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2_p  scb_g scbb vdd vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb2_n  scb_g scbb vss vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* split scan data into the first cell's pair
* minimum stages, each output drives one 0.84 um gate
xi1_p  sib0 si   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1_n  sib0 si   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2_p  si0  sib0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2_n  si0  sib0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive so from the last cell's L2
* The L2 node rises through its weak pull-up and falls through a capture stack, so the first
* stage is skewed to switch low on the slow rising edge and loads L2 with 1.26 um of gate.
xo1_p  sobuf so_last vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo1_n  sobuf so_last vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 20 fF, the receiving gate and the route, at a fan-out near 4
xo2_p  so    sobuf   vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2_n  so    sobuf   vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
