* rf_scedge scan step from bit 15 of one word to bit 0 of the next
.subckt rf_scedge so sob si sib vdd vss

* buffer each L2 node with a minimum stage
* L2 pulls up through weak devices, so each of its nodes sees only 0.84 um of gate here.
* Equal 0.42 um devices switch below half supply, early on the slow rising edge.
xs1_p   son  so  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_n   son  so  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb1_p  sobn sob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb1_n  sobn sob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the crossing
* Each output runs back across the array, about 100 um and 30 fF, to one 0.84 um gate, and
* settles well before the next scan clock A.
xsi_p   si   son  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi_n   si   son  vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsib_p  sib  sobn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsib_n  sib  sobn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
