char_row: read window and wordline of the three read ports, clk to rwl of word 15

* defaults, overridden by the model bench
.param tcyc=5n tckh=1n tlead=3n

.include cells/rf_sim.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtcyc ptcyc 0 {tcyc}
vtlead ptlead 0 {tlead}

* clock through a kit inverter, as the macro benches drive it
xdrv_clk src_clk 0 0 vbench vbench clk sky130_fd_sc_hd__inv_2
vsrc_clk src_clk 0 pwl(0 {vdd} {tlead} {vdd} {tlead+50p} 0 {tlead+tckh} 0 {tlead+tckh+50p} {vdd}
+ {tlead+tcyc} {vdd} {tlead+tcyc+50p} 0 {tlead+tcyc+tckh} 0 {tlead+tcyc+tckh+50p} {vdd})

* windows and decoders, word 15 addressed on every port
xpgen0 clk done0 win0 vdd 0 rf_pgen
xpgen1 clk done1 win1 vdd 0 rf_pgen
xpgen2 clk done2 win2 vdd 0 rf_pgen
xdec0 vdd vdd vdd vdd win0 win0 0 wl0_0 wl0_1 wl0_2 wl0_3 wl0_4 wl0_5 wl0_6 wl0_7 wl0_8 wl0_9
+ wl0_10 wl0_11 wl0_12 wl0_13 wl0_14 wl0_15 done0 vdd 0 rf_rowdec
xdec1 vdd vdd vdd vdd win1 win1 0 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9
+ wl1_10 wl1_11 wl1_12 wl1_13 wl1_14 wl1_15 done1 vdd 0 rf_rowdec
xdec2 vdd vdd vdd vdd win2 win2 0 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9
+ wl2_10 wl2_11 wl2_12 wl2_13 wl2_14 wl2_15 done2 vdd 0 rf_rowdec

* load each window with the precharge and keeper of its 16 columns
* Read bitlines sit at vdd, so only the gate loads remain.
xpre0_0  vdd win0 vdd vdd 0 rf_rbl
xpre0_1  vdd win0 vdd vdd 0 rf_rbl
xpre0_2  vdd win0 vdd vdd 0 rf_rbl
xpre0_3  vdd win0 vdd vdd 0 rf_rbl
xpre0_4  vdd win0 vdd vdd 0 rf_rbl
xpre0_5  vdd win0 vdd vdd 0 rf_rbl
xpre0_6  vdd win0 vdd vdd 0 rf_rbl
xpre0_7  vdd win0 vdd vdd 0 rf_rbl
xpre0_8  vdd win0 vdd vdd 0 rf_rbl
xpre0_9  vdd win0 vdd vdd 0 rf_rbl
xpre0_10 vdd win0 vdd vdd 0 rf_rbl
xpre0_11 vdd win0 vdd vdd 0 rf_rbl
xpre0_12 vdd win0 vdd vdd 0 rf_rbl
xpre0_13 vdd win0 vdd vdd 0 rf_rbl
xpre0_14 vdd win0 vdd vdd 0 rf_rbl
xpre0_15 vdd win0 vdd vdd 0 rf_rbl
xpre1_0  vdd win1 vdd vdd 0 rf_rbl
xpre1_1  vdd win1 vdd vdd 0 rf_rbl
xpre1_2  vdd win1 vdd vdd 0 rf_rbl
xpre1_3  vdd win1 vdd vdd 0 rf_rbl
xpre1_4  vdd win1 vdd vdd 0 rf_rbl
xpre1_5  vdd win1 vdd vdd 0 rf_rbl
xpre1_6  vdd win1 vdd vdd 0 rf_rbl
xpre1_7  vdd win1 vdd vdd 0 rf_rbl
xpre1_8  vdd win1 vdd vdd 0 rf_rbl
xpre1_9  vdd win1 vdd vdd 0 rf_rbl
xpre1_10 vdd win1 vdd vdd 0 rf_rbl
xpre1_11 vdd win1 vdd vdd 0 rf_rbl
xpre1_12 vdd win1 vdd vdd 0 rf_rbl
xpre1_13 vdd win1 vdd vdd 0 rf_rbl
xpre1_14 vdd win1 vdd vdd 0 rf_rbl
xpre1_15 vdd win1 vdd vdd 0 rf_rbl
xpre2_0  vdd win2 vdd vdd 0 rf_rbl
xpre2_1  vdd win2 vdd vdd 0 rf_rbl
xpre2_2  vdd win2 vdd vdd 0 rf_rbl
xpre2_3  vdd win2 vdd vdd 0 rf_rbl
xpre2_4  vdd win2 vdd vdd 0 rf_rbl
xpre2_5  vdd win2 vdd vdd 0 rf_rbl
xpre2_6  vdd win2 vdd vdd 0 rf_rbl
xpre2_7  vdd win2 vdd vdd 0 rf_rbl
xpre2_8  vdd win2 vdd vdd 0 rf_rbl
xpre2_9  vdd win2 vdd vdd 0 rf_rbl
xpre2_10 vdd win2 vdd vdd 0 rf_rbl
xpre2_11 vdd win2 vdd vdd 0 rf_rbl
xpre2_12 vdd win2 vdd vdd 0 rf_rbl
xpre2_13 vdd win2 vdd vdd 0 rf_rbl
xpre2_14 vdd win2 vdd vdd 0 rf_rbl
xpre2_15 vdd win2 vdd vdd 0 rf_rbl

* word 15, 16 cells storing 1 on precharged read bitlines, with its wire
xw15_0  0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_0 sob_xw15_0 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_1  0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_1 sob_xw15_1 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_2  0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_2 sob_xw15_2 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_3  0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_3 sob_xw15_3 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_4  0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_4 sob_xw15_4 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_5  0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_5 sob_xw15_5 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_6  0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_6 sob_xw15_6 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_7  0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_7 sob_xw15_7 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_8  0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_8 sob_xw15_8 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_9  0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_9 sob_xw15_9 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_10 0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_10 sob_xw15_10 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_11 0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_11 sob_xw15_11 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_12 0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_12 sob_xw15_12 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_13 0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_13 sob_xw15_13 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_14 0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_14 sob_xw15_14 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xw15_15 0 0 wl0_15 wl1_15 wl2_15 0 0 0 vdd so_xw15_15 sob_xw15_15 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xrow15 0 0 wl0_15 wl1_15 wl2_15 0 0 0 rf_sim_rowwire cells=16

* other words as wire and gate loads
xrow0 0 0 wl0_0 wl1_0 wl2_0 0 0 0 rf_sim_rowload cells=16
xrow1 0 0 wl0_1 wl1_1 wl2_1 0 0 0 rf_sim_rowload cells=16
xrow2 0 0 wl0_2 wl1_2 wl2_2 0 0 0 rf_sim_rowload cells=16
xrow3 0 0 wl0_3 wl1_3 wl2_3 0 0 0 rf_sim_rowload cells=16
xrow4 0 0 wl0_4 wl1_4 wl2_4 0 0 0 rf_sim_rowload cells=16
xrow5 0 0 wl0_5 wl1_5 wl2_5 0 0 0 rf_sim_rowload cells=16
xrow6 0 0 wl0_6 wl1_6 wl2_6 0 0 0 rf_sim_rowload cells=16
xrow7 0 0 wl0_7 wl1_7 wl2_7 0 0 0 rf_sim_rowload cells=16
xrow8 0 0 wl0_8 wl1_8 wl2_8 0 0 0 rf_sim_rowload cells=16
xrow9 0 0 wl0_9 wl1_9 wl2_9 0 0 0 rf_sim_rowload cells=16
xrow10 0 0 wl0_10 wl1_10 wl2_10 0 0 0 rf_sim_rowload cells=16
xrow11 0 0 wl0_11 wl1_11 wl2_11 0 0 0 rf_sim_rowload cells=16
xrow12 0 0 wl0_12 wl1_12 wl2_12 0 0 0 rf_sim_rowload cells=16
xrow13 0 0 wl0_13 wl1_13 wl2_13 0 0 0 rf_sim_rowload cells=16
xrow14 0 0 wl0_14 wl1_14 wl2_14 0 0 0 rf_sim_rowload cells=16

* idle window latches and stored ones
.ic v(xpgen0.winq)=0 v(xpgen0.holdb)={vdd} v(xpgen0.setb)={vdd} v(xpgen0.arm)={vdd}
.ic v(xpgen1.winq)=0 v(xpgen1.holdb)={vdd} v(xpgen1.setb)={vdd} v(xpgen1.arm)={vdd}
.ic v(xpgen2.winq)=0 v(xpgen2.holdb)={vdd} v(xpgen2.setb)={vdd} v(xpgen2.arm)={vdd}
.ic v(xw15_0.q)={vdd} v(xw15_1.q)={vdd} v(xw15_2.q)={vdd} v(xw15_3.q)={vdd}
.ic v(xw15_4.q)={vdd} v(xw15_5.q)={vdd} v(xw15_6.q)={vdd} v(xw15_7.q)={vdd}
.ic v(xw15_8.q)={vdd} v(xw15_9.q)={vdd} v(xw15_10.q)={vdd} v(xw15_11.q)={vdd}
.ic v(xw15_12.q)={vdd} v(xw15_13.q)={vdd} v(xw15_14.q)={vdd} v(xw15_15.q)={vdd}

.tran 10p {tlead+2*tcyc} 0 50p

.control
set num_threads=1
save clk vdd ptcyc ptlead win0 win1 win2 wl0_15 wl1_15 wl2_15
run

* second edge, after one full cycle
meas tran tc find v(ptcyc) at=1n
meas tran tl find v(ptlead) at=1n
meas tran vsup find v(vdd) at=1n
let vhalf = 0.5*vsup
let vlow = 0.1*vsup
let vhigh = 0.9*vsup
let te = tl + tc - 0.1n

* clk to window, wordline rise and fall, window close
meas tran t_win0 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(win0) val=$&vhalf rise=1 td=$&te
meas tran t_win1 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(win1) val=$&vhalf rise=1 td=$&te
meas tran t_win2 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(win2) val=$&vhalf rise=1 td=$&te
meas tran t_row0 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(wl0_15) val=$&vhalf rise=1 td=$&te
meas tran t_row1 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(wl1_15) val=$&vhalf rise=1 td=$&te
meas tran t_row2 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(wl2_15) val=$&vhalf rise=1 td=$&te
meas tran t_rowoff0 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(wl0_15) val=$&vhalf fall=1 td=$&te
meas tran t_rowoff1 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(wl1_15) val=$&vhalf fall=1 td=$&te
meas tran t_rowoff2 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(wl2_15) val=$&vhalf fall=1 td=$&te
meas tran t_close0 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(win0) val=$&vhalf fall=1 td=$&te
meas tran t_close1 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(win1) val=$&vhalf fall=1 td=$&te
meas tran t_close2 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(win2) val=$&vhalf fall=1 td=$&te
meas tran t_slew0 trig v(wl0_15) val=$&vlow rise=1 td=$&te targ v(wl0_15) val=$&vhigh rise=1 td=$&te
meas tran t_slew1 trig v(wl1_15) val=$&vlow rise=1 td=$&te targ v(wl1_15) val=$&vhigh rise=1 td=$&te
meas tran t_slew2 trig v(wl2_15) val=$&vlow rise=1 td=$&te targ v(wl2_15) val=$&vhigh rise=1 td=$&te

echo "row_ns t_win0=$&t_win0 t_win1=$&t_win1 t_win2=$&t_win2"
echo "row_ns t_row0=$&t_row0 t_row1=$&t_row1 t_row2=$&t_row2"
echo "row_ns t_rowoff0=$&t_rowoff0 t_rowoff1=$&t_rowoff1 t_rowoff2=$&t_rowoff2"
echo "row_ns t_close0=$&t_close0 t_close1=$&t_close1 t_close2=$&t_close2"
echo "row_ns t_slew0=$&t_slew0 t_slew1=$&t_slew1 t_slew2=$&t_slew2"
.endc
.end
