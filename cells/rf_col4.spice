* rf_col4 drawn read-column core
.subckt rf_col4 wwl0_12 wwl1_12 rwl0_12 rwl1_12 rwl2_12 wwl0_13 wwl1_13 rwl0_13 rwl1_13 rwl2_13
+ wwl0_14 wwl1_14 rwl0_14 rwl1_14 rwl2_14 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15
+ sca_12 scb_12 sca_13 scb_13 sca_14 scb_14 sca_15 scb_15
+ si_12 sib_12 si_13 sib_13 si_14 sib_14 si_15 sib_15
+ so_12 sob_12 so_13 sob_13 so_14 sob_14 so_15 sob_15
+ rbl0 rbl1 rbl2 wbl0 wblb0 wbl1 wblb1 win0 dout0 vdd vss

* words 12 to 15 of the column, bit 15 of each word's scan chain
xw12 wwl0_12 wwl1_12 rwl0_12 rwl1_12 rwl2_12 sca_12 scb_12 si_12 sib_12 so_12 sob_12 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw13 wwl0_13 wwl1_13 rwl0_13 rwl1_13 rwl2_13 sca_13 scb_13 si_13 sib_13 so_13 sob_13 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw14 wwl0_14 wwl1_14 rwl0_14 rwl1_14 rwl2_14 sca_14 scb_14 si_14 sib_14 so_14 sob_14 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell
xw15 wwl0_15 wwl1_15 rwl0_15 rwl1_15 rwl2_15 sca_15 scb_15 si_15 sib_15 so_15 sob_15 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss rf_cell

* read port 0 precharge, keeper and sense stage
xpre0 rbl0 win0 kfb0 vdd vss rf_rbl
xsense0 rbl0 kfb0 dout0 vdd vss rf_sense
.ends
