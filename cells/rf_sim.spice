* rf_sim simulated macro

* Words 0 and 15 and column 15 are real cells, and words 12 to 15 of column 15 with
* read port 0's precharge and sense stage are the drawn core rf_col4. Every other read
* port is the drawn strip rf_read. Every other cell stands as a load on its lines. Wire
* resistance is under 100 ohm a line and is left out. The scan chain runs through every real
* cell, and the real cells of column 15 in words 1 to 14, whose predecessors are not
* simulated, take their scan input from the ports sxi and sxib.

* per-cell wire of the bit cell, one cell's share of each line
* From the extraction of the drawn rf_cell alone (signoff extract signoff/rf_col4.toml, cell
* pitch 6.16 x 9.05 um). Couplings between write bitlines are kept, everything else goes to
* ground. tests/test_loads.py compares these with the current extraction.
* The tracks run rbl0 vss wbl0 wbl1 vss rbl2 vss wblb1 wblb0 vss rbl1, so rbl0 and rbl1 see a
* supply track on their inner side and the next column's rbl1 or rbl0 on their outer side, and
* rbl2 has supply tracks on both sides. Each read bitline couples to the write
* bitlines by under 0.011 fF a cell and to the other read bitlines of its column not at all.
.param cell_rbl0=1.5552f cell_rbl1=1.5886f cell_rbl2=1.6473f
+ cell_wbl0=1.2719f cell_wblb0=1.3022f cell_wbl1=1.4477f cell_wblb1=1.4501f
+ cell_wbl0_wbl1=0.7667f cell_wblb0_wblb1=0.7667f cell_wbl1_wblb1=0.0193f
+ cell_wwl0=1.7229f cell_wwl1=1.7965f cell_rwl0=2.0320f cell_rwl1=1.7094f cell_rwl2=1.6675f
+ cell_sca=1.5703f cell_scb=1.9440f

* wire capacitance factor, 1 in every sign-off run
* The kit's cap corners move only its capacitor devices, so the crossed-corner sweep sets this
* to 0.8 and 1.2 to put wire against transistors. It leaves the extracted core and strips alone.
.param wire_scale=1

* coupling of a read bitline to the next column's
* From a Magic extraction of two abutted rf_cell with coupling: rbl1 of one cell and rbl0 of
* the next lie 0.46 um apart and couple by 0.66 fF over the 9.05 um cell height.
.param cell_next=0.66f

* bitline wire of a column, one cell's share times the cells not drawn
.subckt rf_sim_colwire rbl0 wbl0 wblb0 rbl2 wblb1 wbl1 rbl1 vss cells=16
cg_rbl0  rbl0  vss {cells*cell_rbl0*wire_scale}
cg_rbl2  rbl2  vss {cells*cell_rbl2*wire_scale}
cg_wbl0  wbl0  vss {cells*cell_wbl0*wire_scale}
cg_wblb0 wblb0 vss {cells*cell_wblb0*wire_scale}
cg_wblb1 wblb1 vss {cells*cell_wblb1*wire_scale}
cg_wbl1  wbl1  vss {cells*cell_wbl1*wire_scale}
cg_rbl1  rbl1  vss {cells*cell_rbl1*wire_scale}
cc_wbl0_wbl1   wbl0  wbl1  {cells*cell_wbl0_wbl1*wire_scale}
cc_wblb0_wblb1 wblb0 wblb1 {cells*cell_wblb0_wblb1*wire_scale}
cc_wbl1_wblb1  wbl1  wblb1 {cells*cell_wbl1_wblb1*wire_scale}
.ends

* one read port's strip with its data-out route
.subckt rf_sim_read rbl win dout vdd vss
xstrip rbl win dout vdd vss rf_read
cdout  dout vss {10e-15*wire_scale}
.ends

* column slice, words 0 and 15 real
.subckt rf_sim_column wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 si_0 sib_0 so_0 sob_0 si_15 sib_15 so_15 sob_15
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0 wd1 dout0 dout1 dout2 rbl1_left rbl1 vdd vss
xw0  wwl0_0  wwl1_0  rwl0_0  rwl1_0  rwl2_0  sca_0  scb_0  si_0  sib_0  so_0  sob_0  wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw15 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15 sca_15 scb_15 si_15 sib_15 so_15 sob_15 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell

* words 1 to 14 as one off access device a line
* every load leaks as a stored 1 would, the worst case for the keeper
xload_rbl0   rbl0   vss vss vss sky130_fd_pr__nfet_01v8 w=9.1 l=0.15 ad=2.639 as=0.1885 pd=26.32 ps=1.88
xload_rbl1   rbl1   vss vss vss sky130_fd_pr__nfet_01v8 w=9.1 l=0.15 ad=2.639 as=0.1885 pd=26.32 ps=1.88
xload_rbl2   rbl2   vss vss vss sky130_fd_pr__nfet_01v8 w=9.1 l=0.15 ad=2.639 as=0.1885 pd=26.32 ps=1.88
xload_wbl0   wbl0   vss vss vss sky130_fd_pr__nfet_01v8 w=9.1 l=0.15 ad=2.639 as=0.1885 pd=26.32 ps=1.88
xload_wblb0  wblb0  vss vss vss sky130_fd_pr__nfet_01v8 w=9.1 l=0.15 ad=2.639 as=0.1885 pd=26.32 ps=1.88
xload_wbl1   wbl1   vss vss vss sky130_fd_pr__nfet_01v8 w=9.1 l=0.15 ad=2.639 as=0.1885 pd=26.32 ps=1.88
xload_wblb1  wblb1  vss vss vss sky130_fd_pr__nfet_01v8 w=9.1 l=0.15 ad=2.639 as=0.1885 pd=26.32 ps=1.88

* periphery
xread0 rbl0 rwin0 dout0 vdd vss rf_sim_read
xread1 rbl1 rwin1 dout1 vdd vss rf_sim_read
xread2 rbl2 rwin2 dout2 vdd vss rf_sim_read
xdrv0  wd0 wwin0 wbl0 wblb0 vdd vss rf_wrdrv
xdrv1  wd1 wwin1 wbl1 wblb1 vdd vss rf_wrdrv

* wire
xwire rbl0 wbl0 wblb0 rbl2 wblb1 wbl1 rbl1 vss rf_sim_colwire cells=16
cc_next rbl1_left rbl0 {16*cell_next*wire_scale}
.ends

* column 15, every word real, words 12 to 15 and read port 0 drawn
* The supplies come first, because ngspice reads every node from the 100th of an instance
* line as an expression and would take vdd for the parameter.
.subckt rf_sim_column15 vdd vss wwl0_0 wwl0_1 wwl0_2 wwl0_3 wwl0_4 wwl0_5 wwl0_6 wwl0_7 wwl0_8 wwl0_9 wwl0_10 wwl0_11 wwl0_12 wwl0_13 wwl0_14 wwl0_15
+ wwl1_0 wwl1_1 wwl1_2 wwl1_3 wwl1_4 wwl1_5 wwl1_6 wwl1_7 wwl1_8 wwl1_9 wwl1_10 wwl1_11 wwl1_12 wwl1_13 wwl1_14 wwl1_15
+ rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15
+ rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15
+ rwl2_0 rwl2_1 rwl2_2 rwl2_3 rwl2_4 rwl2_5 rwl2_6 rwl2_7 rwl2_8 rwl2_9 rwl2_10 rwl2_11 rwl2_12 rwl2_13 rwl2_14 rwl2_15
+ sca_0 sca_1 sca_2 sca_3 sca_4 sca_5 sca_6 sca_7 sca_8 sca_9 sca_10 sca_11 sca_12 sca_13 sca_14 sca_15
+ scb_0 scb_1 scb_2 scb_3 scb_4 scb_5 scb_6 scb_7 scb_8 scb_9 scb_10 scb_11 scb_12 scb_13 scb_14 scb_15
+ si_0 sib_0 si_1 sib_1 si_2 sib_2 si_3 sib_3 si_4 sib_4 si_5 sib_5 si_6 sib_6 si_7 sib_7 si_8 sib_8 si_9 sib_9 si_10 sib_10 si_11 sib_11 si_12 sib_12 si_13 sib_13 si_14 sib_14 si_15 sib_15
+ so_0 sob_0 so_1 sob_1 so_2 sob_2 so_3 sob_3 so_4 sob_4 so_5 sob_5 so_6 sob_6 so_7 sob_7 so_8 sob_8 so_9 sob_9 so_10 sob_10 so_11 sob_11 so_12 sob_12 so_13 sob_13 so_14 sob_14 so_15 sob_15
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0 wd1 dout0 dout1 dout2 rbl1_left
xw0 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 sca_0 scb_0 si_0 sib_0 so_0 sob_0 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw1 wwl0_1 wwl1_1 rwl0_1 rwl1_1 rwl2_1 sca_1 scb_1 si_1 sib_1 so_1 sob_1 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw2 wwl0_2 wwl1_2 rwl0_2 rwl1_2 rwl2_2 sca_2 scb_2 si_2 sib_2 so_2 sob_2 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw3 wwl0_3 wwl1_3 rwl0_3 rwl1_3 rwl2_3 sca_3 scb_3 si_3 sib_3 so_3 sob_3 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw4 wwl0_4 wwl1_4 rwl0_4 rwl1_4 rwl2_4 sca_4 scb_4 si_4 sib_4 so_4 sob_4 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw5 wwl0_5 wwl1_5 rwl0_5 rwl1_5 rwl2_5 sca_5 scb_5 si_5 sib_5 so_5 sob_5 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw6 wwl0_6 wwl1_6 rwl0_6 rwl1_6 rwl2_6 sca_6 scb_6 si_6 sib_6 so_6 sob_6 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw7 wwl0_7 wwl1_7 rwl0_7 rwl1_7 rwl2_7 sca_7 scb_7 si_7 sib_7 so_7 sob_7 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw8 wwl0_8 wwl1_8 rwl0_8 rwl1_8 rwl2_8 sca_8 scb_8 si_8 sib_8 so_8 sob_8 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw9 wwl0_9 wwl1_9 rwl0_9 rwl1_9 rwl2_9 sca_9 scb_9 si_9 sib_9 so_9 sob_9 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw10 wwl0_10 wwl1_10 rwl0_10 rwl1_10 rwl2_10 sca_10 scb_10 si_10 sib_10 so_10 sob_10 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw11 wwl0_11 wwl1_11 rwl0_11 rwl1_11 rwl2_11 sca_11 scb_11 si_11 sib_11 so_11 sob_11 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xcore wwl0_12 wwl1_12 rwl0_12 rwl1_12 rwl2_12 wwl0_13 wwl1_13 rwl0_13 rwl1_13 rwl2_13
+ wwl0_14 wwl1_14 rwl0_14 rwl1_14 rwl2_14 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_12 scb_12 sca_13 scb_13 sca_14 scb_14 sca_15 scb_15
+ si_12 sib_12 si_13 sib_13 si_14 sib_14 si_15 sib_15
+ so_12 sob_12 so_13 sob_13 so_14 sob_14 so_15 sob_15
+ rbl0 rbl1 rbl2 wbl0 wblb0 wbl1 wblb1 rwin0 dout0 vdd vss rf_col4
cdout0 dout0 vss {10e-15*wire_scale}

* periphery
xread1 rbl1 rwin1 dout1 vdd vss rf_sim_read
xread2 rbl2 rwin2 dout2 vdd vss rf_sim_read
xdrv0  wd0 wwin0 wbl0 wblb0 vdd vss rf_wrdrv
xdrv1  wd1 wwin1 wbl1 wblb1 vdd vss rf_wrdrv

* wire of the twelve cells outside the core
xwire rbl0 wbl0 wblb0 rbl2 wblb1 wbl1 rbl1 vss rf_sim_colwire cells=12
cc_next rbl1_left rbl0 {16*cell_next*wire_scale}

* outer neighbour of the last read bitline is a grounded guard track
crbl1_edge rbl1 vss {16*cell_next*wire_scale}
.ends

* wordline wire of one word
* only the selected word moves and its five lines move together, so the wire goes to ground
.subckt rf_sim_rowwire wwl0 wwl1 rwl0 rwl1 rwl2 sca scb vss cells=16
c_wwl0 wwl0 vss {cells*cell_wwl0*wire_scale}
c_wwl1 wwl1 vss {cells*cell_wwl1*wire_scale}
c_rwl0 rwl0 vss {cells*cell_rwl0*wire_scale}
c_rwl1 rwl1 vss {cells*cell_rwl1*wire_scale}
c_rwl2 rwl2 vss {cells*cell_rwl2*wire_scale}
c_sca  sca  vss {cells*cell_sca*wire_scale}
c_scb  scb  vss {cells*cell_scb*wire_scale}
.ends

* wordline load of 15 cells that are not simulated
* an access gate of 0.65/0.15 um is about 1.15 fF with overlap, two a cell on a write wordline
* and on scan clock B, and a 0.84 um scan write gate about 1.49 fF, two a cell on scan clock A
.subckt rf_sim_rowload wwl0 wwl1 rwl0 rwl1 rwl2 sca scb vss cells=16
xwire wwl0 wwl1 rwl0 rwl1 rwl2 sca scb vss rf_sim_rowwire cells={cells}
cgate_wwl0 wwl0 vss 34.5f
cgate_wwl1 wwl1 vss 34.5f
cgate_rwl0 rwl0 vss 17.3f
cgate_rwl1 rwl1 vss 17.3f
cgate_rwl2 rwl2 vss 17.3f
cgate_sca  sca  vss 44.7f
cgate_scb  scb  vss 34.5f
.ends

* macro
.subckt rf_sim clk we0 we1 ra00 ra01 ra02 ra03 ra10 ra11 ra12 ra13 ra20 ra21 ra22 ra23
+ wa00 wa01 wa02 wa03 wa10 wa11 wa12 wa13
+ wd0_0 wd0_1 wd0_2 wd0_3 wd0_4 wd0_5 wd0_6 wd0_7 wd0_8 wd0_9 wd0_10 wd0_11 wd0_12 wd0_13 wd0_14 wd0_15
+ wd1_0 wd1_1 wd1_2 wd1_3 wd1_4 wd1_5 wd1_6 wd1_7 wd1_8 wd1_9 wd1_10 wd1_11 wd1_12 wd1_13 wd1_14 wd1_15
+ dout0_0 dout0_1 dout0_2 dout0_3 dout0_4 dout0_5 dout0_6 dout0_7 dout0_8 dout0_9 dout0_10 dout0_11 dout0_12 dout0_13 dout0_14 dout0_15
+ dout1_0 dout1_1 dout1_2 dout1_3 dout1_4 dout1_5 dout1_6 dout1_7 dout1_8 dout1_9 dout1_10 dout1_11 dout1_12 dout1_13 dout1_14 dout1_15
+ dout2_0 dout2_1 dout2_2 dout2_3 dout2_4 dout2_5 dout2_6 dout2_7 dout2_8 dout2_9 dout2_10 dout2_11 dout2_12 dout2_13 dout2_14 dout2_15
+ sca scb si so sxi sxib vdd vss

* read windows and decoders
xrpgen0 clk rdone0 rwin0 vdd vss rf_pgen
xrpgen1 clk rdone1 rwin1 vdd vss rf_pgen
xrpgen2 clk rdone2 rwin2 vdd vss rf_pgen
xrdec0 ra00 ra01 ra02 ra03 rwin0 rwin0 vss rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15 rdone0 vdd vss rf_rowdec
xrdec1 ra10 ra11 ra12 ra13 rwin1 rwin1 vss rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15 rdone1 vdd vss rf_rowdec
xrdec2 ra20 ra21 ra22 ra23 rwin2 rwin2 vss rwl2_0 rwl2_1 rwl2_2 rwl2_3 rwl2_4 rwl2_5 rwl2_6 rwl2_7 rwl2_8 rwl2_9 rwl2_10 rwl2_11 rwl2_12 rwl2_13 rwl2_14 rwl2_15 rdone2 vdd vss rf_rowdec

* write control and decoders
xwctl we0 we1 wa00 wa01 wa02 wa03 wa10 wa11 wa12 wa13 wdone0 wdone1 wwin0 wwin1 go1 kill1 vdd vss rf_wrctl
xwdec0 wa00 wa01 wa02 wa03 wwin0 wwin0 vss wwl0_0 wwl0_1 wwl0_2 wwl0_3 wwl0_4 wwl0_5 wwl0_6 wwl0_7 wwl0_8 wwl0_9 wwl0_10 wwl0_11 wwl0_12 wwl0_13 wwl0_14 wwl0_15 wdone0 vdd vss rf_rowdec
xwdec1 wa10 wa11 wa12 wa13 wwin1 go1 kill1 wwl1_0 wwl1_1 wwl1_2 wwl1_3 wwl1_4 wwl1_5 wwl1_6 wwl1_7 wwl1_8 wwl1_9 wwl1_10 wwl1_11 wwl1_12 wwl1_13 wwl1_14 wwl1_15 wdone1 vdd vss rf_rowdec

* wordline wire and loads, the core carrying its own in words 12 to 15
xrow0  wwl0_0  wwl1_0  rwl0_0  rwl1_0  rwl2_0  sca_0 scb_0 vss rf_sim_rowwire cells=16
xrow1  wwl0_1  wwl1_1  rwl0_1  rwl1_1  rwl2_1  sca_1 scb_1 vss rf_sim_rowload cells=16
xrow2  wwl0_2  wwl1_2  rwl0_2  rwl1_2  rwl2_2  sca_2 scb_2 vss rf_sim_rowload cells=16
xrow3  wwl0_3  wwl1_3  rwl0_3  rwl1_3  rwl2_3  sca_3 scb_3 vss rf_sim_rowload cells=16
xrow4  wwl0_4  wwl1_4  rwl0_4  rwl1_4  rwl2_4  sca_4 scb_4 vss rf_sim_rowload cells=16
xrow5  wwl0_5  wwl1_5  rwl0_5  rwl1_5  rwl2_5  sca_5 scb_5 vss rf_sim_rowload cells=16
xrow6  wwl0_6  wwl1_6  rwl0_6  rwl1_6  rwl2_6  sca_6 scb_6 vss rf_sim_rowload cells=16
xrow7  wwl0_7  wwl1_7  rwl0_7  rwl1_7  rwl2_7  sca_7 scb_7 vss rf_sim_rowload cells=16
xrow8  wwl0_8  wwl1_8  rwl0_8  rwl1_8  rwl2_8  sca_8 scb_8 vss rf_sim_rowload cells=16
xrow9  wwl0_9  wwl1_9  rwl0_9  rwl1_9  rwl2_9  sca_9 scb_9 vss rf_sim_rowload cells=16
xrow10 wwl0_10 wwl1_10 rwl0_10 rwl1_10 rwl2_10 sca_10 scb_10 vss rf_sim_rowload cells=16
xrow11 wwl0_11 wwl1_11 rwl0_11 rwl1_11 rwl2_11 sca_11 scb_11 vss rf_sim_rowload cells=16
xrow12 wwl0_12 wwl1_12 rwl0_12 rwl1_12 rwl2_12 sca_12 scb_12 vss rf_sim_rowload cells=15
xrow13 wwl0_13 wwl1_13 rwl0_13 rwl1_13 rwl2_13 sca_13 scb_13 vss rf_sim_rowload cells=15
xrow14 wwl0_14 wwl1_14 rwl0_14 rwl1_14 rwl2_14 sca_14 scb_14 vss rf_sim_rowload cells=15
xrow15 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15 sca_15 scb_15 vss rf_sim_rowwire cells=15

* scan pins, word drivers and word-to-word steps
* The global clock lines run beside the decoders, 16 cells of 9.05 um at 0.3 fF/um.
xscpin sca scb si so15_15 sca_g scb_g si0 sib0 so vdd vss rf_scpin
cwire_sca_g sca_g vss {43e-15*wire_scale}
cwire_scb_g scb_g vss {43e-15*wire_scale}
xscdrv0 sca_g scb_g sca_0 scb_0 vdd vss rf_scdrv
xscdrv1 sca_g scb_g sca_1 scb_1 vdd vss rf_scdrv
xscdrv2 sca_g scb_g sca_2 scb_2 vdd vss rf_scdrv
xscdrv3 sca_g scb_g sca_3 scb_3 vdd vss rf_scdrv
xscdrv4 sca_g scb_g sca_4 scb_4 vdd vss rf_scdrv
xscdrv5 sca_g scb_g sca_5 scb_5 vdd vss rf_scdrv
xscdrv6 sca_g scb_g sca_6 scb_6 vdd vss rf_scdrv
xscdrv7 sca_g scb_g sca_7 scb_7 vdd vss rf_scdrv
xscdrv8 sca_g scb_g sca_8 scb_8 vdd vss rf_scdrv
xscdrv9 sca_g scb_g sca_9 scb_9 vdd vss rf_scdrv
xscdrv10 sca_g scb_g sca_10 scb_10 vdd vss rf_scdrv
xscdrv11 sca_g scb_g sca_11 scb_11 vdd vss rf_scdrv
xscdrv12 sca_g scb_g sca_12 scb_12 vdd vss rf_scdrv
xscdrv13 sca_g scb_g sca_13 scb_13 vdd vss rf_scdrv
xscdrv14 sca_g scb_g sca_14 scb_14 vdd vss rf_scdrv
xscdrv15 sca_g scb_g sca_15 scb_15 vdd vss rf_scdrv

* each step runs back across the array, about 100 um and 30 fF a line
* Only the step into word 15 reaches a simulated cell. The others end in the gates of one
* scan write pair, about 1.5 fF a line.
xscedge0 so0_15 sob0_15 sie_1 sibe_1 vdd vss rf_scedge
cload_sie_1 sie_1 vss {(30e-15+1.5e-15)*wire_scale}
cload_sibe_1 sibe_1 vss {(30e-15+1.5e-15)*wire_scale}
xscedge1 sol_1 sobl_1 sie_2 sibe_2 vdd vss rf_scedge
cload_sie_2 sie_2 vss {(30e-15+1.5e-15)*wire_scale}
cload_sibe_2 sibe_2 vss {(30e-15+1.5e-15)*wire_scale}
xscedge2 sol_2 sobl_2 sie_3 sibe_3 vdd vss rf_scedge
cload_sie_3 sie_3 vss {(30e-15+1.5e-15)*wire_scale}
cload_sibe_3 sibe_3 vss {(30e-15+1.5e-15)*wire_scale}
xscedge3 sol_3 sobl_3 sie_4 sibe_4 vdd vss rf_scedge
cload_sie_4 sie_4 vss {(30e-15+1.5e-15)*wire_scale}
cload_sibe_4 sibe_4 vss {(30e-15+1.5e-15)*wire_scale}
xscedge4 sol_4 sobl_4 sie_5 sibe_5 vdd vss rf_scedge
cload_sie_5 sie_5 vss {(30e-15+1.5e-15)*wire_scale}
cload_sibe_5 sibe_5 vss {(30e-15+1.5e-15)*wire_scale}
xscedge5 sol_5 sobl_5 sie_6 sibe_6 vdd vss rf_scedge
cload_sie_6 sie_6 vss {(30e-15+1.5e-15)*wire_scale}
cload_sibe_6 sibe_6 vss {(30e-15+1.5e-15)*wire_scale}
xscedge6 sol_6 sobl_6 sie_7 sibe_7 vdd vss rf_scedge
cload_sie_7 sie_7 vss {(30e-15+1.5e-15)*wire_scale}
cload_sibe_7 sibe_7 vss {(30e-15+1.5e-15)*wire_scale}
xscedge7 sol_7 sobl_7 sie_8 sibe_8 vdd vss rf_scedge
cload_sie_8 sie_8 vss {(30e-15+1.5e-15)*wire_scale}
cload_sibe_8 sibe_8 vss {(30e-15+1.5e-15)*wire_scale}
xscedge8 sol_8 sobl_8 sie_9 sibe_9 vdd vss rf_scedge
cload_sie_9 sie_9 vss {(30e-15+1.5e-15)*wire_scale}
cload_sibe_9 sibe_9 vss {(30e-15+1.5e-15)*wire_scale}
xscedge9 sol_9 sobl_9 sie_10 sibe_10 vdd vss rf_scedge
cload_sie_10 sie_10 vss {(30e-15+1.5e-15)*wire_scale}
cload_sibe_10 sibe_10 vss {(30e-15+1.5e-15)*wire_scale}
xscedge10 sol_10 sobl_10 sie_11 sibe_11 vdd vss rf_scedge
cload_sie_11 sie_11 vss {(30e-15+1.5e-15)*wire_scale}
cload_sibe_11 sibe_11 vss {(30e-15+1.5e-15)*wire_scale}
xscedge11 sol_11 sobl_11 sie_12 sibe_12 vdd vss rf_scedge
cload_sie_12 sie_12 vss {(30e-15+1.5e-15)*wire_scale}
cload_sibe_12 sibe_12 vss {(30e-15+1.5e-15)*wire_scale}
xscedge12 sol_12 sobl_12 sie_13 sibe_13 vdd vss rf_scedge
cload_sie_13 sie_13 vss {(30e-15+1.5e-15)*wire_scale}
cload_sibe_13 sibe_13 vss {(30e-15+1.5e-15)*wire_scale}
xscedge13 sol_13 sobl_13 sie_14 sibe_14 vdd vss rf_scedge
cload_sie_14 sie_14 vss {(30e-15+1.5e-15)*wire_scale}
cload_sibe_14 sibe_14 vss {(30e-15+1.5e-15)*wire_scale}
xscedge14 sol_14 sobl_14 sie_15 sibe_15 vdd vss rf_scedge
cwire_sie_15 sie_15 vss {30e-15*wire_scale}
cwire_sibe_15 sibe_15 vss {30e-15*wire_scale}

* columns
xcol0 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 si0 sib0 so0_0 sob0_0 sie_15 sibe_15 so15_0 sob15_0
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_0 wd1_0 dout0_0 dout1_0 dout2_0 vss rbl1_0 vdd vss rf_sim_column
xcol1 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 so0_0 sob0_0 so0_1 sob0_1 so15_0 sob15_0 so15_1 sob15_1
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_1 wd1_1 dout0_1 dout1_1 dout2_1 rbl1_0 rbl1_1 vdd vss rf_sim_column
xcol2 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 so0_1 sob0_1 so0_2 sob0_2 so15_1 sob15_1 so15_2 sob15_2
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_2 wd1_2 dout0_2 dout1_2 dout2_2 rbl1_1 rbl1_2 vdd vss rf_sim_column
xcol3 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 so0_2 sob0_2 so0_3 sob0_3 so15_2 sob15_2 so15_3 sob15_3
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_3 wd1_3 dout0_3 dout1_3 dout2_3 rbl1_2 rbl1_3 vdd vss rf_sim_column
xcol4 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 so0_3 sob0_3 so0_4 sob0_4 so15_3 sob15_3 so15_4 sob15_4
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_4 wd1_4 dout0_4 dout1_4 dout2_4 rbl1_3 rbl1_4 vdd vss rf_sim_column
xcol5 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 so0_4 sob0_4 so0_5 sob0_5 so15_4 sob15_4 so15_5 sob15_5
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_5 wd1_5 dout0_5 dout1_5 dout2_5 rbl1_4 rbl1_5 vdd vss rf_sim_column
xcol6 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 so0_5 sob0_5 so0_6 sob0_6 so15_5 sob15_5 so15_6 sob15_6
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_6 wd1_6 dout0_6 dout1_6 dout2_6 rbl1_5 rbl1_6 vdd vss rf_sim_column
xcol7 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 so0_6 sob0_6 so0_7 sob0_7 so15_6 sob15_6 so15_7 sob15_7
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_7 wd1_7 dout0_7 dout1_7 dout2_7 rbl1_6 rbl1_7 vdd vss rf_sim_column
xcol8 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 so0_7 sob0_7 so0_8 sob0_8 so15_7 sob15_7 so15_8 sob15_8
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_8 wd1_8 dout0_8 dout1_8 dout2_8 rbl1_7 rbl1_8 vdd vss rf_sim_column
xcol9 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 so0_8 sob0_8 so0_9 sob0_9 so15_8 sob15_8 so15_9 sob15_9
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_9 wd1_9 dout0_9 dout1_9 dout2_9 rbl1_8 rbl1_9 vdd vss rf_sim_column
xcol10 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 so0_9 sob0_9 so0_10 sob0_10 so15_9 sob15_9 so15_10 sob15_10
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_10 wd1_10 dout0_10 dout1_10 dout2_10 rbl1_9 rbl1_10 vdd vss rf_sim_column
xcol11 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 so0_10 sob0_10 so0_11 sob0_11 so15_10 sob15_10 so15_11 sob15_11
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_11 wd1_11 dout0_11 dout1_11 dout2_11 rbl1_10 rbl1_11 vdd vss rf_sim_column
xcol12 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 so0_11 sob0_11 so0_12 sob0_12 so15_11 sob15_11 so15_12 sob15_12
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_12 wd1_12 dout0_12 dout1_12 dout2_12 rbl1_11 rbl1_12 vdd vss rf_sim_column
xcol13 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 so0_12 sob0_12 so0_13 sob0_13 so15_12 sob15_12 so15_13 sob15_13
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_13 wd1_13 dout0_13 dout1_13 dout2_13 rbl1_12 rbl1_13 vdd vss rf_sim_column
xcol14 wwl0_0 wwl1_0 rwl0_0 rwl1_0 rwl2_0 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_0 scb_0 sca_15 scb_15 so0_13 sob0_13 so0_14 sob0_14 so15_13 sob15_13 so15_14 sob15_14
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_14 wd1_14 dout0_14 dout1_14 dout2_14 rbl1_13 rbl1_14 vdd vss rf_sim_column
xcol15 vdd vss wwl0_0 wwl0_1 wwl0_2 wwl0_3 wwl0_4 wwl0_5 wwl0_6 wwl0_7 wwl0_8 wwl0_9 wwl0_10 wwl0_11 wwl0_12 wwl0_13 wwl0_14 wwl0_15
+ wwl1_0 wwl1_1 wwl1_2 wwl1_3 wwl1_4 wwl1_5 wwl1_6 wwl1_7 wwl1_8 wwl1_9 wwl1_10 wwl1_11 wwl1_12 wwl1_13 wwl1_14 wwl1_15
+ rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15
+ rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15
+ rwl2_0 rwl2_1 rwl2_2 rwl2_3 rwl2_4 rwl2_5 rwl2_6 rwl2_7 rwl2_8 rwl2_9 rwl2_10 rwl2_11 rwl2_12 rwl2_13 rwl2_14 rwl2_15
+ sca_0 sca_1 sca_2 sca_3 sca_4 sca_5 sca_6 sca_7 sca_8 sca_9 sca_10 sca_11 sca_12 sca_13 sca_14 sca_15
+ scb_0 scb_1 scb_2 scb_3 scb_4 scb_5 scb_6 scb_7 scb_8 scb_9 scb_10 scb_11 scb_12 scb_13 scb_14 scb_15
+ so0_14 sob0_14 sxi sxib sxi sxib sxi sxib sxi sxib sxi sxib sxi sxib sxi sxib sxi sxib sxi sxib sxi sxib sxi sxib sxi sxib sxi sxib sxi sxib so15_14 sob15_14
+ so0_15 sob0_15 sol_1 sobl_1 sol_2 sobl_2 sol_3 sobl_3 sol_4 sobl_4 sol_5 sobl_5 sol_6 sobl_6 sol_7 sobl_7 sol_8 sobl_8 sol_9 sobl_9 sol_10 sobl_10 sol_11 sobl_11 sol_12 sobl_12 sol_13 sobl_13 sol_14 sobl_14 so15_15 sob15_15
+ rwin0 rwin1 rwin2 wwin0 wwin1 wd0_15 wd1_15 dout0_15 dout1_15 dout2_15 rbl1_14 rf_sim_column15
.ends
