char_column: column 15 of the three read ports, rwl of word 15 to data out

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
xdrv_win2 src_win 0 0 vbench vbench win2 sky130_fd_sc_hd__inv_4
vsrc_win src_win 0 pwl(0 {vdd} {tlead-twin} {vdd} {tlead-twin+50p} 0
+ {tlead+trwl+tclose} 0 {tlead+trwl+tclose+50p} {vdd})

* wordlines of word 15 through kit inverters near the row driver's strength
xdrv_rwl0 src_rwl 0 0 vbench vbench rwl0 sky130_fd_sc_hd__inv_4
xdrv_rwl1 src_rwl 0 0 vbench vbench rwl1 sky130_fd_sc_hd__inv_4
xdrv_rwl2 src_rwl 0 0 vbench vbench rwl2 sky130_fd_sc_hd__inv_4
vsrc_rwl src_rwl 0 pwl(0 {vdd} {tlead} {vdd} {tlead+50p} 0 {tlead+trwl} 0 {tlead+trwl+50p} {vdd})

.include model/column_block.sp

.tran 10p {tlead+trwl+tclose+3n} 0 50p

.control
set num_threads=1
save vdd ptlead win0 win1 win2 rwl0 rwl1 rwl2 rbl0 rbl1 rbl2 dout0 dout1 dout2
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
meas tran t_col2 trig v(rwl2) val=$&vhalf rise=1 td=$&te targ v(dout2) val=$&vhalf rise=1 td=$&te
meas tran pw0 trig v(dout0) val=$&vhalf rise=1 td=$&te targ v(dout0) val=$&vhalf fall=1 td=$&te
meas tran pw1 trig v(dout1) val=$&vhalf rise=1 td=$&te targ v(dout1) val=$&vhalf fall=1 td=$&te
meas tran pw2 trig v(dout2) val=$&vhalf rise=1 td=$&te targ v(dout2) val=$&vhalf fall=1 td=$&te
meas tran t_rec0 trig v(win0) val=$&vhalf fall=1 td=$&te targ v(rbl0) val=$&vhigh rise=1 td=$&te
meas tran t_rec1 trig v(win1) val=$&vhalf fall=1 td=$&te targ v(rbl1) val=$&vhigh rise=1 td=$&te
meas tran t_rec2 trig v(win2) val=$&vhalf fall=1 td=$&te targ v(rbl2) val=$&vhigh rise=1 td=$&te
meas tran t_rwlslew trig v(rwl0) val=$&vlow rise=1 td=$&te targ v(rwl0) val=$&vhigh rise=1 td=$&te

echo "column_ns t_col0=$&t_col0 t_col1=$&t_col1 t_col2=$&t_col2 pw0=$&pw0 pw1=$&pw1 pw2=$&pw2"
echo "column_ns t_rec0=$&t_rec0 t_rec1=$&t_rec1 t_rec2=$&t_rec2 t_rwlslew=$&t_rwlslew"

* keep port 0's waveforms for the datasheet plot
wrdata column_waves.txt v(win0) v(rwl0) v(rbl0) v(dout0)
.endc
.end
