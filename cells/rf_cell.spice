* rf_cell 26T register-file bitcell with scan latch
.subckt rf_cell wwl0 wwl1 rwl0 rwl1 rwl2 sca scb si sib so sob wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss

* storage pair, the scan latch L1
* minimum pull-ups, so a 0.65 um access device overpowers them on a write
xpu_q   q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_qb  qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-downs match the access width, so the high side cannot be dragged down through its access
xpd_q   q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpd_qb  qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* write access, port 0
* 0.65 um keeps threshold sigma near 32 mV for the write margin
xw0_q   wbl0  wwl0 q  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xw0_qb  wblb0 wwl0 qb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* write access, port 1
xw1_q   wbl1  wwl1 q  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xw1_qb  wblb1 wwl1 qb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* read stacks, a stored 1 discharges rbl
* 0.65 um pairs pull a 40 fF bitline to the sense trip in about 0.3 ns at typical
xr0_a   rbl0 rwl0 r0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xr0_d   r0   q    vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xr1_a   rbl1 rwl1 r1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xr1_d   r1   q    vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* port 2 sized like the others, so every port sees the same bitline and stack
xr2_a   rbl2 rwl2 r2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xr2_d   r2   q    vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* scan write from the previous cell's L2 while sca is high
* Each stack pulls one side of L1 low against its pull-up, as a write port does. The sca
* device sits on the storage node, so an idle stack adds one junction there and nothing else.
* 0.84 um stacks hold the scan write margin near 370 mV at fs 1.62 V 100 C, where 0.65 um gave 218 mV.
xsa_qb  qb  sca sa_qb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsd_qb  sa_qb si vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa_q   q   sca sa_q  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsd_q   sa_q sib vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* scan latch L2, read only by the next cell's gates
* minimum devices, the pull-ups beside the storage pair's in its pull-up row
xpu_so  so  sob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_sob sob so  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_so  so  sob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_sob sob so  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* capture of L1 into L2 while scb is high
* L1 drives only the lower gates, so a capture never disturbs the stored bit or a read.
* 0.65 um stacks hold the capture margin over 250 mV at fs 1.62 V 100 C. 0.42 um stacks gave
* 184 mV there even against longer L2 pull-ups.
xcb_sob sob scb cb_sob vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xcd_sob cb_sob q vss   vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xcb_so  so  scb cb_so  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xcd_so  cb_so qb vss   vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends
