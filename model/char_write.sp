char_write: write windows and wordlines of both ports through rf_wrctl, we to wwl and window close

* defaults, overridden by the model bench
.param tlead=2n twe=1n tper0=5n tper1=5n

.include cells/rf_sim.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtlead ptlead 0 {tlead}
vtper0 ptper0 0 {tper0}
vtper1 ptper1 0 {tper1}

* two enables a port through kit inverters, the second one period after the first
xdrv_we0 src_we0 0 0 vbench vbench we0 sky130_fd_sc_hd__inv_2
vsrc_we0 src_we0 0 pwl(0 {vdd} {tlead} {vdd} {tlead+50p} 0 {tlead+twe} 0 {tlead+twe+50p} {vdd}
+ {tlead+tper0} {vdd} {tlead+tper0+50p} 0 {tlead+tper0+twe} 0 {tlead+tper0+twe+50p} {vdd})
xdrv_we1 src_we1 0 0 vbench vbench we1 sky130_fd_sc_hd__inv_2
vsrc_we1 src_we1 0 pwl(0 {vdd} {tlead} {vdd} {tlead+50p} 0 {tlead+twe} 0 {tlead+twe+50p} {vdd}
+ {tlead+tper1} {vdd} {tlead+tper1+50p} 0 {tlead+tper1+twe} 0 {tlead+tper1+twe+50p} {vdd})

* port 0 writes word 15 and port 1 word 0, so the comparator sees no match
xdrv_wa00 0 0 0 vbench vbench wa00 sky130_fd_sc_hd__inv_1
xdrv_wa01 0 0 0 vbench vbench wa01 sky130_fd_sc_hd__inv_1
xdrv_wa02 0 0 0 vbench vbench wa02 sky130_fd_sc_hd__inv_1
xdrv_wa03 0 0 0 vbench vbench wa03 sky130_fd_sc_hd__inv_1
xdrv_wa10 vbench 0 0 vbench vbench wa10 sky130_fd_sc_hd__inv_1
xdrv_wa11 vbench 0 0 vbench vbench wa11 sky130_fd_sc_hd__inv_1
xdrv_wa12 vbench 0 0 vbench vbench wa12 sky130_fd_sc_hd__inv_1
xdrv_wa13 vbench 0 0 vbench vbench wa13 sky130_fd_sc_hd__inv_1

* write control and decoders as in the macro
xwctl we0 we1 wa00 wa01 wa02 wa03 wa10 wa11 wa12 wa13 done0 done1 wwin0 wwin1 go1 kill1 vdd 0 rf_wrctl
xdec0 wa00 wa01 wa02 wa03 wwin0 wwin0 0 wl0_0 wl0_1 wl0_2 wl0_3 wl0_4 wl0_5 wl0_6 wl0_7 wl0_8 wl0_9
+ wl0_10 wl0_11 wl0_12 wl0_13 wl0_14 wl0_15 done0 vdd 0 rf_rowdec
xdec1 wa10 wa11 wa12 wa13 wwin1 go1 kill1 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9
+ wl1_10 wl1_11 wl1_12 wl1_13 wl1_14 wl1_15 done1 vdd 0 rf_rowdec

* load each window with the data latches of its 16 columns, whose bitlines carry the column wire
* Data stays low, so only the window moves.
xwd0_0  0 wwin0 wbl0_0 wblb0_0 vdd 0 rf_wrdrv
xwd0_1  0 wwin0 wbl0_1 wblb0_1 vdd 0 rf_wrdrv
xwd0_2  0 wwin0 wbl0_2 wblb0_2 vdd 0 rf_wrdrv
xwd0_3  0 wwin0 wbl0_3 wblb0_3 vdd 0 rf_wrdrv
xwd0_4  0 wwin0 wbl0_4 wblb0_4 vdd 0 rf_wrdrv
xwd0_5  0 wwin0 wbl0_5 wblb0_5 vdd 0 rf_wrdrv
xwd0_6  0 wwin0 wbl0_6 wblb0_6 vdd 0 rf_wrdrv
xwd0_7  0 wwin0 wbl0_7 wblb0_7 vdd 0 rf_wrdrv
xwd0_8  0 wwin0 wbl0_8 wblb0_8 vdd 0 rf_wrdrv
xwd0_9  0 wwin0 wbl0_9 wblb0_9 vdd 0 rf_wrdrv
xwd0_10 0 wwin0 wbl0_10 wblb0_10 vdd 0 rf_wrdrv
xwd0_11 0 wwin0 wbl0_11 wblb0_11 vdd 0 rf_wrdrv
xwd0_12 0 wwin0 wbl0_12 wblb0_12 vdd 0 rf_wrdrv
xwd0_13 0 wwin0 wbl0_13 wblb0_13 vdd 0 rf_wrdrv
xwd0_14 0 wwin0 wbl0_14 wblb0_14 vdd 0 rf_wrdrv
xwd0_15 0 wwin0 wbl0_15 wblb0_15 vdd 0 rf_wrdrv
xwd1_0  0 wwin1 wbl1_0 wblb1_0 vdd 0 rf_wrdrv
xwd1_1  0 wwin1 wbl1_1 wblb1_1 vdd 0 rf_wrdrv
xwd1_2  0 wwin1 wbl1_2 wblb1_2 vdd 0 rf_wrdrv
xwd1_3  0 wwin1 wbl1_3 wblb1_3 vdd 0 rf_wrdrv
xwd1_4  0 wwin1 wbl1_4 wblb1_4 vdd 0 rf_wrdrv
xwd1_5  0 wwin1 wbl1_5 wblb1_5 vdd 0 rf_wrdrv
xwd1_6  0 wwin1 wbl1_6 wblb1_6 vdd 0 rf_wrdrv
xwd1_7  0 wwin1 wbl1_7 wblb1_7 vdd 0 rf_wrdrv
xwd1_8  0 wwin1 wbl1_8 wblb1_8 vdd 0 rf_wrdrv
xwd1_9  0 wwin1 wbl1_9 wblb1_9 vdd 0 rf_wrdrv
xwd1_10 0 wwin1 wbl1_10 wblb1_10 vdd 0 rf_wrdrv
xwd1_11 0 wwin1 wbl1_11 wblb1_11 vdd 0 rf_wrdrv
xwd1_12 0 wwin1 wbl1_12 wblb1_12 vdd 0 rf_wrdrv
xwd1_13 0 wwin1 wbl1_13 wblb1_13 vdd 0 rf_wrdrv
xwd1_14 0 wwin1 wbl1_14 wblb1_14 vdd 0 rf_wrdrv
xwd1_15 0 wwin1 wbl1_15 wblb1_15 vdd 0 rf_wrdrv
xwire0  0 wbl0_0 wblb0_0 0 wblb1_0 wbl1_0 0 0 rf_sim_colwire cells=16
xwire1  0 wbl0_1 wblb0_1 0 wblb1_1 wbl1_1 0 0 rf_sim_colwire cells=16
xwire2  0 wbl0_2 wblb0_2 0 wblb1_2 wbl1_2 0 0 rf_sim_colwire cells=16
xwire3  0 wbl0_3 wblb0_3 0 wblb1_3 wbl1_3 0 0 rf_sim_colwire cells=16
xwire4  0 wbl0_4 wblb0_4 0 wblb1_4 wbl1_4 0 0 rf_sim_colwire cells=16
xwire5  0 wbl0_5 wblb0_5 0 wblb1_5 wbl1_5 0 0 rf_sim_colwire cells=16
xwire6  0 wbl0_6 wblb0_6 0 wblb1_6 wbl1_6 0 0 rf_sim_colwire cells=16
xwire7  0 wbl0_7 wblb0_7 0 wblb1_7 wbl1_7 0 0 rf_sim_colwire cells=16
xwire8  0 wbl0_8 wblb0_8 0 wblb1_8 wbl1_8 0 0 rf_sim_colwire cells=16
xwire9  0 wbl0_9 wblb0_9 0 wblb1_9 wbl1_9 0 0 rf_sim_colwire cells=16
xwire10 0 wbl0_10 wblb0_10 0 wblb1_10 wbl1_10 0 0 rf_sim_colwire cells=16
xwire11 0 wbl0_11 wblb0_11 0 wblb1_11 wbl1_11 0 0 rf_sim_colwire cells=16
xwire12 0 wbl0_12 wblb0_12 0 wblb1_12 wbl1_12 0 0 rf_sim_colwire cells=16
xwire13 0 wbl0_13 wblb0_13 0 wblb1_13 wbl1_13 0 0 rf_sim_colwire cells=16
xwire14 0 wbl0_14 wblb0_14 0 wblb1_14 wbl1_14 0 0 rf_sim_colwire cells=16
xwire15 0 wbl0_15 wblb0_15 0 wblb1_15 wbl1_15 0 0 rf_sim_colwire cells=16

* words 0 and 15, 16 cells each storing 1 on bitlines at vdd, with their wire
xw0_0  wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_0 sob_xw0_0 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_1  wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_1 sob_xw0_1 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_2  wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_2 sob_xw0_2 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_3  wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_3 sob_xw0_3 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_4  wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_4 sob_xw0_4 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_5  wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_5 sob_xw0_5 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_6  wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_6 sob_xw0_6 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_7  wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_7 sob_xw0_7 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_8  wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_8 sob_xw0_8 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_9  wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_9 sob_xw0_9 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_10 wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_10 sob_xw0_10 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_11 wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_11 sob_xw0_11 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_12 wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_12 sob_xw0_12 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_13 wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_13 sob_xw0_13 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_14 wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_14 sob_xw0_14 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw0_15 wl0_0 wl1_0 0 0 0 0 0 0 vdd so_xw0_15 sob_xw0_15 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xrow0 wl0_0 wl1_0 0 0 0 0 0 0 rf_sim_rowwire cells=16
xw15_0  wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_0 sob_xw15_0 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_1  wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_1 sob_xw15_1 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_2  wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_2 sob_xw15_2 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_3  wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_3 sob_xw15_3 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_4  wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_4 sob_xw15_4 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_5  wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_5 sob_xw15_5 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_6  wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_6 sob_xw15_6 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_7  wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_7 sob_xw15_7 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_8  wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_8 sob_xw15_8 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_9  wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_9 sob_xw15_9 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_10 wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_10 sob_xw15_10 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_11 wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_11 sob_xw15_11 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_12 wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_12 sob_xw15_12 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_13 wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_13 sob_xw15_13 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_14 wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_14 sob_xw15_14 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_15 wl0_15 wl1_15 0 0 0 0 0 0 vdd so_xw15_15 sob_xw15_15 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xrow15 wl0_15 wl1_15 0 0 0 0 0 0 rf_sim_rowwire cells=16

* other words as wire and gate loads
xrow1 wl0_1 wl1_1 0 0 0 0 0 0 rf_sim_rowload cells=16
xrow2 wl0_2 wl1_2 0 0 0 0 0 0 rf_sim_rowload cells=16
xrow3 wl0_3 wl1_3 0 0 0 0 0 0 rf_sim_rowload cells=16
xrow4 wl0_4 wl1_4 0 0 0 0 0 0 rf_sim_rowload cells=16
xrow5 wl0_5 wl1_5 0 0 0 0 0 0 rf_sim_rowload cells=16
xrow6 wl0_6 wl1_6 0 0 0 0 0 0 rf_sim_rowload cells=16
xrow7 wl0_7 wl1_7 0 0 0 0 0 0 rf_sim_rowload cells=16
xrow8 wl0_8 wl1_8 0 0 0 0 0 0 rf_sim_rowload cells=16
xrow9 wl0_9 wl1_9 0 0 0 0 0 0 rf_sim_rowload cells=16
xrow10 wl0_10 wl1_10 0 0 0 0 0 0 rf_sim_rowload cells=16
xrow11 wl0_11 wl1_11 0 0 0 0 0 0 rf_sim_rowload cells=16
xrow12 wl0_12 wl1_12 0 0 0 0 0 0 rf_sim_rowload cells=16
xrow13 wl0_13 wl1_13 0 0 0 0 0 0 rf_sim_rowload cells=16
xrow14 wl0_14 wl1_14 0 0 0 0 0 0 rf_sim_rowload cells=16

* idle window latches and stored ones
.ic v(xwctl.xpg0.winq)=0 v(xwctl.xpg0.holdb)={vdd} v(xwctl.xpg0.setb)={vdd} v(xwctl.xpg0.arm)={vdd}
.ic v(xwctl.xpg1.winq)=0 v(xwctl.xpg1.holdb)={vdd} v(xwctl.xpg1.setb)={vdd} v(xwctl.xpg1.arm)={vdd}
.ic v(xw0_0.q)={vdd} v(xw0_1.q)={vdd} v(xw0_2.q)={vdd} v(xw0_3.q)={vdd}
.ic v(xw0_4.q)={vdd} v(xw0_5.q)={vdd} v(xw0_6.q)={vdd} v(xw0_7.q)={vdd}
.ic v(xw0_8.q)={vdd} v(xw0_9.q)={vdd} v(xw0_10.q)={vdd} v(xw0_11.q)={vdd}
.ic v(xw0_12.q)={vdd} v(xw0_13.q)={vdd} v(xw0_14.q)={vdd} v(xw0_15.q)={vdd}
.ic v(xw15_0.q)={vdd} v(xw15_1.q)={vdd} v(xw15_2.q)={vdd} v(xw15_3.q)={vdd}
.ic v(xw15_4.q)={vdd} v(xw15_5.q)={vdd} v(xw15_6.q)={vdd} v(xw15_7.q)={vdd}
.ic v(xw15_8.q)={vdd} v(xw15_9.q)={vdd} v(xw15_10.q)={vdd} v(xw15_11.q)={vdd}
.ic v(xw15_12.q)={vdd} v(xw15_13.q)={vdd} v(xw15_14.q)={vdd} v(xw15_15.q)={vdd}

.tran 10p {tlead+2*max(tper0,tper1)+0.5n} 0 50p

.control
set num_threads=1
save vdd ptlead ptper0 ptper1 we0 we1 wwin0 wwin1 go1 wl0_15 wl1_0 xwctl.xpg0.arm xwctl.xpg1.arm
run

meas tran vsup find v(vdd) at=1n
meas tran tl find v(ptlead) at=1n
meas tran tp0 find v(ptper0) at=1n
meas tran tp1 find v(ptper1) at=1n
let vhalf = 0.5*vsup
let te1 = tl - 0.1n
let te2_0 = tl + tp0 - 0.1n
let te2_1 = tl + tp1 - 0.1n

* port 0: first write
meas tran a1_0 when v(we0)=$&vhalf rise=1 td=$&te1
meas tran w1_0 when v(wwin0)=$&vhalf rise=1 td=$&te1
meas tran c1_0 when v(wwin0)=$&vhalf fall=1 td=$&w1_0
meas tran h1_0 max v(wl0_15) from=$&w1_0 to=$&c1_0
meas tran l1_0 when v(wl0_15)=$&vhalf rise=1 td=$&te1
meas tran f1_0 when v(wl0_15)=$&vhalf fall=1 td=$&l1_0
meas tran r1_0 when v(xwctl.xpg0.arm)=$&vhalf rise=1 td=$&w1_0
* port 0: second write, one period later
meas tran a2_0 when v(we0)=$&vhalf rise=1 td=$&te2_0
meas tran w2_0 when v(wwin0)=$&vhalf rise=1 td=$&a2_0
meas tran c2_0 when v(wwin0)=$&vhalf fall=1 td=$&w2_0
meas tran h2_0 max v(wl0_15) from=$&w2_0 to=$&c2_0
let peak1_0 = h1_0/vsup
let peak2_0 = h2_0/vsup

* port 1: first write
meas tran a1_1 when v(we1)=$&vhalf rise=1 td=$&te1
meas tran w1_1 when v(wwin1)=$&vhalf rise=1 td=$&te1
meas tran c1_1 when v(wwin1)=$&vhalf fall=1 td=$&w1_1
meas tran h1_1 max v(wl1_0) from=$&w1_1 to=$&c1_1
meas tran l1_1 when v(wl1_0)=$&vhalf rise=1 td=$&te1
meas tran f1_1 when v(wl1_0)=$&vhalf fall=1 td=$&l1_1
meas tran r1_1 when v(xwctl.xpg1.arm)=$&vhalf rise=1 td=$&w1_1
* port 1: second write, one period later
meas tran a2_1 when v(we1)=$&vhalf rise=1 td=$&te2_1
meas tran w2_1 when v(wwin1)=$&vhalf rise=1 td=$&a2_1
meas tran c2_1 when v(wwin1)=$&vhalf fall=1 td=$&w2_1
meas tran h2_1 max v(wl1_0) from=$&w2_1 to=$&c2_1
let peak1_1 = h1_1/vsup
let peak2_1 = h2_1/vsup

* port 1's delayed go1 of both writes
meas tran g1_1 when v(go1)=$&vhalf rise=1 td=$&te1
meas tran g2_1 when v(go1)=$&vhalf rise=1 td=$&a2_1

* the wordline crossings are for the reader, as a slow wordline may stay below half the supply
echo "write_s a1_0=$&a1_0 w1_0=$&w1_0 c1_0=$&c1_0 r1_0=$&r1_0 a2_0=$&a2_0 w2_0=$&w2_0 c2_0=$&c2_0"
echo "write_s l1_0=$&l1_0 f1_0=$&f1_0"
echo "write_v peak1_0=$&peak1_0 peak2_0=$&peak2_0"
echo "write_s a1_1=$&a1_1 w1_1=$&w1_1 c1_1=$&c1_1 r1_1=$&r1_1 a2_1=$&a2_1 w2_1=$&w2_1 c2_1=$&c2_1"
echo "write_s l1_1=$&l1_1 f1_1=$&f1_1"
echo "write_v peak1_1=$&peak1_1 peak2_1=$&peak2_1"
echo "write_s g1_1=$&g1_1 g2_1=$&g2_1"
.endc
.end
