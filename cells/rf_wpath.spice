* rf_wpath write-path block

* per-cell wire of the bit cell on the write lines, as in rf_sim
.param cell_wbl0=1.2719f cell_wblb0=1.3022f cell_wbl1=1.4477f cell_wblb1=1.4501f
+ cell_wbl0_wbl1=0.7667f cell_wblb0_wblb1=0.7667f cell_wbl1_wblb1=0.0193f
+ cell_wwl0=1.7229f cell_wwl1=1.7965f

* wire capacitance factor, 1 in every sign-off run
.param wire_scale=1

* write bitline wire of a column, one cell's share times the cells not drawn
* the read bitlines sit at vdd, so their wire and their coupling to the next column are left out
.subckt rf_wpath_colwire wbl0 wblb0 wblb1 wbl1 vss cells=16
cg_wbl0  wbl0  vss {cells*cell_wbl0*wire_scale}
cg_wblb0 wblb0 vss {cells*cell_wblb0*wire_scale}
cg_wblb1 wblb1 vss {cells*cell_wblb1*wire_scale}
cg_wbl1  wbl1  vss {cells*cell_wbl1*wire_scale}
cc_wbl0_wbl1   wbl0  wbl1  {cells*cell_wbl0_wbl1*wire_scale}
cc_wblb0_wblb1 wblb0 wblb1 {cells*cell_wblb0_wblb1*wire_scale}
cc_wbl1_wblb1  wbl1  wblb1 {cells*cell_wbl1_wblb1*wire_scale}
.ends

* column slice, words 0 and 15 real
* read wordlines at vss and read bitlines at vdd, as between reads in the macro
.subckt rf_wpath_column wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0 wd1 vdd vss
xw0  wwl0_0 wwl1_0 vss vss vss vss vss vss vdd so_xw0 sob_xw0 wbl0 wblb0 wbl1 wblb1 vdd vdd vdd vdd vss rf_cell
xw15 wwl0_15 wwl1_15 vss vss vss vss vss vss vdd so_xw15 sob_xw15 wbl0 wblb0 wbl1 wblb1 vdd vdd vdd vdd vss rf_cell

* words 1 to 14 as one off access device a write bitline, as in rf_sim
xload_wbl0   wbl0   vss vss vss sky130_fd_pr__nfet_01v8 w=9.1 l=0.15 ad=2.639 as=0.1885 pd=26.32 ps=1.88
xload_wblb0  wblb0  vss vss vss sky130_fd_pr__nfet_01v8 w=9.1 l=0.15 ad=2.639 as=0.1885 pd=26.32 ps=1.88
xload_wbl1   wbl1   vss vss vss sky130_fd_pr__nfet_01v8 w=9.1 l=0.15 ad=2.639 as=0.1885 pd=26.32 ps=1.88
xload_wblb1  wblb1  vss vss vss sky130_fd_pr__nfet_01v8 w=9.1 l=0.15 ad=2.639 as=0.1885 pd=26.32 ps=1.88

* write drivers
xdrv0  wd0 wwin0 wbl0 wblb0 vdd vss rf_wrdrv
xdrv1  wd1 wwin1 wbl1 wblb1 vdd vss rf_wrdrv

* wire
xwire wbl0 wblb0 wblb1 wbl1 vss rf_wpath_colwire cells=16
.ends

* column 15, every word real, words 12 to 15 drawn
* The core's read wordlines and read window sit at vss and its read bitlines at vdd, so its
* sense stage idles as between reads in the macro.
.subckt rf_wpath_column15 vdd vss wwl0_0 wwl0_1 wwl0_2 wwl0_3 wwl0_4 wwl0_5 wwl0_6 wwl0_7 wwl0_8 wwl0_9 wwl0_10 wwl0_11 wwl0_12 wwl0_13 wwl0_14 wwl0_15
+ wwl1_0 wwl1_1 wwl1_2 wwl1_3 wwl1_4 wwl1_5 wwl1_6 wwl1_7 wwl1_8 wwl1_9 wwl1_10 wwl1_11 wwl1_12 wwl1_13 wwl1_14 wwl1_15
+ wwin0 wwin1 wd0 wd1
xw0 wwl0_0 wwl1_0 vss vss vss vss vss vss vdd so_xw0 sob_xw0 wbl0 wblb0 wbl1 wblb1 vdd vdd vdd vdd vss rf_cell
xw1 wwl0_1 wwl1_1 vss vss vss vss vss vss vdd so_xw1 sob_xw1 wbl0 wblb0 wbl1 wblb1 vdd vdd vdd vdd vss rf_cell
xw2 wwl0_2 wwl1_2 vss vss vss vss vss vss vdd so_xw2 sob_xw2 wbl0 wblb0 wbl1 wblb1 vdd vdd vdd vdd vss rf_cell
xw3 wwl0_3 wwl1_3 vss vss vss vss vss vss vdd so_xw3 sob_xw3 wbl0 wblb0 wbl1 wblb1 vdd vdd vdd vdd vss rf_cell
xw4 wwl0_4 wwl1_4 vss vss vss vss vss vss vdd so_xw4 sob_xw4 wbl0 wblb0 wbl1 wblb1 vdd vdd vdd vdd vss rf_cell
xw5 wwl0_5 wwl1_5 vss vss vss vss vss vss vdd so_xw5 sob_xw5 wbl0 wblb0 wbl1 wblb1 vdd vdd vdd vdd vss rf_cell
xw6 wwl0_6 wwl1_6 vss vss vss vss vss vss vdd so_xw6 sob_xw6 wbl0 wblb0 wbl1 wblb1 vdd vdd vdd vdd vss rf_cell
xw7 wwl0_7 wwl1_7 vss vss vss vss vss vss vdd so_xw7 sob_xw7 wbl0 wblb0 wbl1 wblb1 vdd vdd vdd vdd vss rf_cell
xw8 wwl0_8 wwl1_8 vss vss vss vss vss vss vdd so_xw8 sob_xw8 wbl0 wblb0 wbl1 wblb1 vdd vdd vdd vdd vss rf_cell
xw9 wwl0_9 wwl1_9 vss vss vss vss vss vss vdd so_xw9 sob_xw9 wbl0 wblb0 wbl1 wblb1 vdd vdd vdd vdd vss rf_cell
xw10 wwl0_10 wwl1_10 vss vss vss vss vss vss vdd so_xw10 sob_xw10 wbl0 wblb0 wbl1 wblb1 vdd vdd vdd vdd vss rf_cell
xw11 wwl0_11 wwl1_11 vss vss vss vss vss vss vdd so_xw11 sob_xw11 wbl0 wblb0 wbl1 wblb1 vdd vdd vdd vdd vss rf_cell
xcore wwl0_12 wwl1_12 vss vss vss wwl0_13 wwl1_13 vss vss vss
+ wwl0_14 wwl1_14 vss vss vss wwl0_15 wwl1_15 vss vss vss
+ vss vss vss vss vss vss vss vss vss vdd vss vdd vss vdd vss vdd
+ so12_xcore sob12_xcore so13_xcore sob13_xcore so14_xcore sob14_xcore so15_xcore sob15_xcore
+ vdd vdd vdd wbl0 wblb0 wbl1 wblb1 vss dout0 vdd vss rf_col4
* the core's data-out route, without the bench's 20 fF
cdout0 dout0 vss {10e-15*wire_scale}

* write drivers
xdrv0  wd0 wwin0 wbl0 wblb0 vdd vss rf_wrdrv
xdrv1  wd1 wwin1 wbl1 wblb1 vdd vss rf_wrdrv

* wire of the twelve cells outside the core
xwire wbl0 wblb0 wblb1 wbl1 vss rf_wpath_colwire cells=12
.ends

* write wordline wire of one word
.subckt rf_wpath_rowwire wwl0 wwl1 vss cells=16
c_wwl0 wwl0 vss {cells*cell_wwl0*wire_scale}
c_wwl1 wwl1 vss {cells*cell_wwl1*wire_scale}
.ends

* write wordline load of 15 cells that are not simulated
* an access gate of 0.65/0.15 um is about 1.15 fF with overlap, two a cell on a write wordline
.subckt rf_wpath_rowload wwl0 wwl1 vss cells=16
xwire wwl0 wwl1 vss rf_wpath_rowwire cells={cells}
cgate_wwl0 wwl0 vss 34.5f
cgate_wwl1 wwl1 vss 34.5f
.ends

* block, without the read windows, read decoders and read strips
.subckt rf_wpath we0 we1 wa00 wa01 wa02 wa03 wa10 wa11 wa12 wa13
+ wd0_0 wd0_1 wd0_2 wd0_3 wd0_4 wd0_5 wd0_6 wd0_7 wd0_8 wd0_9 wd0_10 wd0_11 wd0_12 wd0_13 wd0_14 wd0_15
+ wd1_0 wd1_1 wd1_2 wd1_3 wd1_4 wd1_5 wd1_6 wd1_7 wd1_8 wd1_9 wd1_10 wd1_11 wd1_12 wd1_13 wd1_14 wd1_15
+ vdd vss

* write control and decoders
xwctl we0 we1 wa00 wa01 wa02 wa03 wa10 wa11 wa12 wa13 wdone0 wdone1 wwin0 wwin1 go1 kill1 vdd vss rf_wrctl
xwdec0 wa00 wa01 wa02 wa03 wwin0 wwin0 vss wwl0_0 wwl0_1 wwl0_2 wwl0_3 wwl0_4 wwl0_5 wwl0_6 wwl0_7 wwl0_8 wwl0_9 wwl0_10 wwl0_11 wwl0_12 wwl0_13 wwl0_14 wwl0_15 wdone0 vdd vss rf_rowdec
xwdec1 wa10 wa11 wa12 wa13 wwin1 go1 kill1 wwl1_0 wwl1_1 wwl1_2 wwl1_3 wwl1_4 wwl1_5 wwl1_6 wwl1_7 wwl1_8 wwl1_9 wwl1_10 wwl1_11 wwl1_12 wwl1_13 wwl1_14 wwl1_15 wdone1 vdd vss rf_rowdec

* wordline wire and loads, the core carrying its own in words 12 to 15
xrow0  wwl0_0  wwl1_0  vss rf_wpath_rowwire cells=16
xrow1  wwl0_1  wwl1_1  vss rf_wpath_rowload cells=16
xrow2  wwl0_2  wwl1_2  vss rf_wpath_rowload cells=16
xrow3  wwl0_3  wwl1_3  vss rf_wpath_rowload cells=16
xrow4  wwl0_4  wwl1_4  vss rf_wpath_rowload cells=16
xrow5  wwl0_5  wwl1_5  vss rf_wpath_rowload cells=16
xrow6  wwl0_6  wwl1_6  vss rf_wpath_rowload cells=16
xrow7  wwl0_7  wwl1_7  vss rf_wpath_rowload cells=16
xrow8  wwl0_8  wwl1_8  vss rf_wpath_rowload cells=16
xrow9  wwl0_9  wwl1_9  vss rf_wpath_rowload cells=16
xrow10 wwl0_10 wwl1_10 vss rf_wpath_rowload cells=16
xrow11 wwl0_11 wwl1_11 vss rf_wpath_rowload cells=16
xrow12 wwl0_12 wwl1_12 vss rf_wpath_rowload cells=15
xrow13 wwl0_13 wwl1_13 vss rf_wpath_rowload cells=15
xrow14 wwl0_14 wwl1_14 vss rf_wpath_rowload cells=15
xrow15 wwl0_15 wwl1_15 vss rf_wpath_rowwire cells=15

* columns
xcol0 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_0 wd1_0 vdd vss rf_wpath_column
xcol1 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_1 wd1_1 vdd vss rf_wpath_column
xcol2 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_2 wd1_2 vdd vss rf_wpath_column
xcol3 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_3 wd1_3 vdd vss rf_wpath_column
xcol4 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_4 wd1_4 vdd vss rf_wpath_column
xcol5 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_5 wd1_5 vdd vss rf_wpath_column
xcol6 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_6 wd1_6 vdd vss rf_wpath_column
xcol7 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_7 wd1_7 vdd vss rf_wpath_column
xcol8 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_8 wd1_8 vdd vss rf_wpath_column
xcol9 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_9 wd1_9 vdd vss rf_wpath_column
xcol10 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_10 wd1_10 vdd vss rf_wpath_column
xcol11 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_11 wd1_11 vdd vss rf_wpath_column
xcol12 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_12 wd1_12 vdd vss rf_wpath_column
xcol13 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_13 wd1_13 vdd vss rf_wpath_column
xcol14 wwl0_0 wwl1_0 wwl0_15 wwl1_15 wwin0 wwin1 wd0_14 wd1_14 vdd vss rf_wpath_column
xcol15 vdd vss wwl0_0 wwl0_1 wwl0_2 wwl0_3 wwl0_4 wwl0_5 wwl0_6 wwl0_7 wwl0_8 wwl0_9 wwl0_10 wwl0_11 wwl0_12 wwl0_13 wwl0_14 wwl0_15
+ wwl1_0 wwl1_1 wwl1_2 wwl1_3 wwl1_4 wwl1_5 wwl1_6 wwl1_7 wwl1_8 wwl1_9 wwl1_10 wwl1_11 wwl1_12 wwl1_13 wwl1_14 wwl1_15
+ wwin0 wwin1 wd0_15 wd1_15 rf_wpath_column15
.ends
