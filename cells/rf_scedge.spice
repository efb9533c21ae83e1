* rf_scedge scan step from bit 15 of one word to bit 0 of the next
.subckt rf_scedge so sob si sib vdd vss

* drive the crossing from the last cell's L2
* The L2 latch sees one gate on each node. Each output runs back across the array, about
* 100 um and 30 fF, to two 0.84 um gates, and settles well inside the 0.5 ns clock gap.
xsi_p  si  sob vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xsi_n  si  sob vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsib_p sib so  vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xsib_n sib so  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends
