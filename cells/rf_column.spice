* rf_column read column slice
.subckt rf_column rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 win dout agg vdd vss

* cells on read port 0, writes and read ports 1 and 2 idle
xc0 vss vss rwl0 vss vss vss vss vss vdd so_xc0 sob_xc0 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc1 vss vss rwl1 vss vss vss vss vss vdd so_xc1 sob_xc1 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc2 vss vss rwl2 vss vss vss vss vss vdd so_xc2 sob_xc2 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc3 vss vss rwl3 vss vss vss vss vss vdd so_xc3 sob_xc3 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc4 vss vss rwl4 vss vss vss vss vss vdd so_xc4 sob_xc4 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc5 vss vss rwl5 vss vss vss vss vss vdd so_xc5 sob_xc5 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc6 vss vss rwl6 vss vss vss vss vss vdd so_xc6 sob_xc6 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc7 vss vss rwl7 vss vss vss vss vss vdd so_xc7 sob_xc7 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc8 vss vss rwl8 vss vss vss vss vss vdd so_xc8 sob_xc8 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc9 vss vss rwl9 vss vss vss vss vss vdd so_xc9 sob_xc9 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc10 vss vss rwl10 vss vss vss vss vss vdd so_xc10 sob_xc10 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc11 vss vss rwl11 vss vss vss vss vss vdd so_xc11 sob_xc11 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc12 vss vss rwl12 vss vss vss vss vss vdd so_xc12 sob_xc12 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc13 vss vss rwl13 vss vss vss vss vss vdd so_xc13 sob_xc13 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc14 vss vss rwl14 vss vss vss vss vss vdd so_xc14 sob_xc14 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell
xc15 vss vss rwl15 vss vss vss vss vss vdd so_xc15 sob_xc15 vdd vdd vdd vdd rbl vdd vdd vdd vss rf_cell

* bitline wire of 16 cells, from the macro's per-cell loads
* ground and supply tracks 16 x 1.56 fF, the next column's read bitline on agg 16 x 0.66 fF
cwire rbl vss 24.9f
ccouple rbl agg 10.6f

* data-out route inside the macro
croute dout vss 10f

* periphery
xrbl rbl win kfb vdd vss rf_rbl
xsense rbl kfb dout vdd vss rf_sense
.ends
