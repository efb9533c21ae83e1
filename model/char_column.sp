char_column: column 15 of both read ports, rwl of word 15 to data out

* defaults, overridden by the model bench
.param tlead=3n twin=0.3n trwl=2n tclose=0.5n

.include cells/rf_sim.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtlead ptlead 0 {tlead}

* Each window opens twin before its wordline and closes tclose after the wordline falls. The
* wordline stays up for trwl, past the sense trip at every corner, because the chopper and not
* the wordline sets the data-out pulse.
xdrv_win0 src_win 0 0 vbench vbench win0 sky130_fd_sc_hd__inv_4
xdrv_win1 src_win 0 0 vbench vbench win1 sky130_fd_sc_hd__inv_4
vsrc_win src_win 0 pwl(0 {vdd} {tlead-twin} {vdd} {tlead-twin+50p} 0
+ {tlead+trwl+tclose} 0 {tlead+trwl+tclose+50p} {vdd})

* wordlines of word 15 through kit inverters near the row driver's strength
* The 15 cells of the word outside column 15 stand as their gate and wire loads.
xdrv_rwl0 src_rwl 0 0 vbench vbench rwl0 sky130_fd_sc_hd__inv_4
xdrv_rwl1 src_rwl 0 0 vbench vbench rwl1 sky130_fd_sc_hd__inv_4
vsrc_rwl src_rwl 0 pwl(0 {vdd} {tlead} {vdd} {tlead+50p} 0 {tlead+trwl} 0 {tlead+trwl+50p} {vdd})
xrow15 0 0 rwl0 rwl1 0 rf_sim_rowload cells=15

* words 0 to 11, idle
xw0  0 0 0 0 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 vdd 0 rf_cell
xw1  0 0 0 0 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 vdd 0 rf_cell
xw2  0 0 0 0 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 vdd 0 rf_cell
xw3  0 0 0 0 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 vdd 0 rf_cell
xw4  0 0 0 0 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 vdd 0 rf_cell
xw5  0 0 0 0 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 vdd 0 rf_cell
xw6  0 0 0 0 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 vdd 0 rf_cell
xw7  0 0 0 0 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 vdd 0 rf_cell
xw8  0 0 0 0 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 vdd 0 rf_cell
xw9  0 0 0 0 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 vdd 0 rf_cell
xw10 0 0 0 0 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 vdd 0 rf_cell
xw11 0 0 0 0 wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 vdd 0 rf_cell

* drawn core, words 12 to 15 with read port 0
xcore 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 rwl1
+ rbl0 rbl1 wbl0 wblb0 wbl1 wblb1 win0 dout0 vdd 0 rf_col4

* read port 1 strip
xread1 rbl1 win1 dout1 vdd 0 rf_read

* idle write drivers
xwd0 0 0 wbl0 wblb0 vdd 0 rf_wrdrv
xwd1 0 0 wbl1 wblb1 vdd 0 rf_wrdrv

* wire of the twelve cells outside the core, and the next columns' read bitlines
xwire rbl0 wbl0 wblb0 wblb1 wbl1 rbl1 0 rf_sim_colwire cells=12
cc_next rbl0 0 {16*cell_next}
cc_edge rbl1 0 {16*cell_next}

* data-out route inside the macro and the 20 fF load
croute0 dout0 0 10f
croute1 dout1 0 10f
cload0 dout0 0 20f
cload1 dout1 0 20f

* word 15 stores 1, the rest 0, chopper latches idle
.ic v(xcore.xw15_q)={vdd} v(xcore.xw15_qb)=0
.ic v(xcore.xw12_q)=0 v(xcore.xw13_q)=0 v(xcore.xw14_q)=0
.ic v(xw0.q)=0 v(xw1.q)=0 v(xw2.q)=0 v(xw3.q)=0 v(xw4.q)=0 v(xw5.q)=0
.ic v(xw6.q)=0 v(xw7.q)=0 v(xw8.q)=0 v(xw9.q)=0 v(xw10.q)=0 v(xw11.q)=0
.ic v(xcore.xsense0_p)=0 v(xcore.xsense0_c)={vdd}
.ic v(xread1.xsense_p)=0 v(xread1.xsense_c)={vdd}

.tran 10p {tlead+trwl+tclose+3n} 0 50p

.control
set num_threads=1
save vdd ptlead win0 win1 rwl0 rwl1 rbl0 rbl1 dout0 dout1
run

meas tran vsup find v(vdd) at=1n
meas tran tl find v(ptlead) at=1n
let vhalf = 0.5*vsup
let vlow = 0.1*vsup
let vhigh = 0.9*vsup
let te = tl - 0.1n

* wordline to data out, pulse width, and bitline recovery after the window closes
meas tran t_col0 trig v(rwl0) val=$&vhalf rise=1 td=$&te targ v(dout0) val=$&vhalf rise=1 td=$&te
meas tran t_col1 trig v(rwl1) val=$&vhalf rise=1 td=$&te targ v(dout1) val=$&vhalf rise=1 td=$&te
meas tran pw0 trig v(dout0) val=$&vhalf rise=1 td=$&te targ v(dout0) val=$&vhalf fall=1 td=$&te
meas tran pw1 trig v(dout1) val=$&vhalf rise=1 td=$&te targ v(dout1) val=$&vhalf fall=1 td=$&te
meas tran t_rec0 trig v(win0) val=$&vhalf fall=1 td=$&te targ v(rbl0) val=$&vhigh rise=1 td=$&te
meas tran t_rec1 trig v(win1) val=$&vhalf fall=1 td=$&te targ v(rbl1) val=$&vhigh rise=1 td=$&te
meas tran t_rwlslew trig v(rwl0) val=$&vlow rise=1 td=$&te targ v(rwl0) val=$&vhigh rise=1 td=$&te

echo "column_ns t_col0=$&t_col0 t_col1=$&t_col1 pw0=$&pw0 pw1=$&pw1"
echo "column_ns t_rec0=$&t_rec0 t_rec1=$&t_rec1 t_rwlslew=$&t_rwlslew"

* keep port 0's waveforms for the datasheet plot
wrdata column_waves.txt v(win0) v(rwl0) v(rbl0) v(dout0)
.endc
.end
