* rf_rbl read bitline precharge and keeper
.subckt rf_rbl rbl win kfb vdd vss

* precharge, on while the window is closed
* 2 um restores a discharged 40 fF bitline above 90% within 0.5 ns at the slow corners
xpre    rbl win vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* keeper
* long channel keeps it weak against one read stack when cold and slow, yet far above stack leakage at ff
xkeep   rbl kfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
