* rf_wrdrv write data latch and bitline drivers
.subckt rf_wrdrv wd win wbl wblb vdd vss

* invert the window
xwb_p   winb win  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwb_n   winb win  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay the data
* The window closes the latch 0.27 ns after the enable at ss, later than the 0.2 ns hold of wd.
* The 0.25 um pair adds about 75 ps at ss over a minimum-length pair, which held a 0.15 ns hold
* at sf by only 30 ps while setup had 200 ps to spare.
xdl1_p  wdn  wd   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdl1_n  wdn  wd   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl2_p  wdd  wdn  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdl2_n  wdd  wdn  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass the data while win is low
* the PMOS pair is 1.26 um so db rises about as fast as it falls under the driver gates
xi_p1   i_pm wdd  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xi_p2   db   win  i_pm vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xi_n2   db   winb i_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi_n1   i_nm wdd  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold db while win is high
* The loop closes through the local dbr rather than wbl, which lags db by the bitline swing and
* pulled db back on a write with short setup. Minimum devices do, as the input stage is off
* while they drive.
xk_p    dbr  db   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk_n    dbr  db   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh_p1   h_pm dbr  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh_p2   db   winb h_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh_n2   db   win  h_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh_n1   h_nm dbr  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the bitline pair
* each line carries 16 access junctions and 24 fF of wire, and the NMOS holds the low side
* under 0.1 V while an access device fights it.
xd_p    wbl  db   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_n    wbl  db   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdb_p   wblb wbl  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb_n   wblb wbl  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
