* column 15 of the three read ports, word 15 storing 1

* the 15 cells of word 15 outside column 15 stand as their gate and wire loads
xrow15 0 0 rwl0 rwl1 rwl2 0 0 0 rf_sim_rowload cells=15

* words 0 to 11, idle
xw0  0 0 0 0 0 0 0 0 vdd so_xw0 sob_xw0 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd 0 rf_cell
xw1  0 0 0 0 0 0 0 0 vdd so_xw1 sob_xw1 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd 0 rf_cell
xw2  0 0 0 0 0 0 0 0 vdd so_xw2 sob_xw2 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd 0 rf_cell
xw3  0 0 0 0 0 0 0 0 vdd so_xw3 sob_xw3 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd 0 rf_cell
xw4  0 0 0 0 0 0 0 0 vdd so_xw4 sob_xw4 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd 0 rf_cell
xw5  0 0 0 0 0 0 0 0 vdd so_xw5 sob_xw5 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd 0 rf_cell
xw6  0 0 0 0 0 0 0 0 vdd so_xw6 sob_xw6 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd 0 rf_cell
xw7  0 0 0 0 0 0 0 0 vdd so_xw7 sob_xw7 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd 0 rf_cell
xw8  0 0 0 0 0 0 0 0 vdd so_xw8 sob_xw8 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd 0 rf_cell
xw9  0 0 0 0 0 0 0 0 vdd so_xw9 sob_xw9 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd 0 rf_cell
xw10 0 0 0 0 0 0 0 0 vdd so_xw10 sob_xw10 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd 0 rf_cell
xw11 0 0 0 0 0 0 0 0 vdd so_xw11 sob_xw11 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd 0 rf_cell

* drawn core, words 12 to 15 with read port 0
xcore 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 rwl0 rwl1 rwl2
+ 0 0 0 0 0 0 0 0 0 vdd 0 vdd 0 vdd 0 vdd
+ so12_xcore sob12_xcore so13_xcore sob13_xcore so14_xcore sob14_xcore so15_xcore sob15_xcore
+ rbl0 rbl1 rbl2 wbl0 wblb0 wbl1 wblb1 win0 dout0 vdd 0 rf_col4

* read port strips 1 and 2
xread1 rbl1 win1 dout1 vdd 0 rf_read
xread2 rbl2 win2 dout2 vdd 0 rf_read

* idle write drivers
xwd0 0 0 wbl0 wblb0 vdd 0 rf_wrdrv
xwd1 0 0 wbl1 wblb1 vdd 0 rf_wrdrv

* wire of the twelve cells outside the core, and the next columns' read bitlines
* rbl2 runs between two supply tracks, so it has no neighbour in the next column.
xwire rbl0 wbl0 wblb0 rbl2 wblb1 wbl1 rbl1 0 rf_sim_colwire cells=12
cc_next rbl0 0 {16*cell_next}
cc_edge rbl1 0 {16*cell_next}

* data-out route inside the macro and the 20 fF load
croute0 dout0 0 10f
croute1 dout1 0 10f
croute2 dout2 0 10f
cload0 dout0 0 20f
cload1 dout1 0 20f
cload2 dout2 0 20f

* word 15 stores 1, the rest 0, chopper latches idle
.ic v(xcore.xw15_q)={vdd} v(xcore.xw15_qb)=0
.ic v(xcore.xw12_q)=0 v(xcore.xw13_q)=0 v(xcore.xw14_q)=0
.ic v(xw0.q)=0 v(xw1.q)=0 v(xw2.q)=0 v(xw3.q)=0 v(xw4.q)=0 v(xw5.q)=0
.ic v(xw6.q)=0 v(xw7.q)=0 v(xw8.q)=0 v(xw9.q)=0 v(xw10.q)=0 v(xw11.q)=0
.ic v(xcore.xsense0_p)=0 v(xcore.xsense0_c)={vdd}
.ic v(xread1.xsense_p)=0 v(xread1.xsense_c)={vdd}
.ic v(xread2.xsense_p)=0 v(xread2.xsense_c)={vdd}
