char_cycle: column 15 of the three read ports, five reads of a stored 1 in consecutive cycles

* defaults, overridden by the model bench
* Window and wordline times follow the row block, counted from a clock edge at tlead plus k periods.
.param tlead=3n tper0=5n tper1=5n tper2=5n
.param twin0=0.2n trow0=0.44n trowoff0=1.18n tclose0=1.56n
.param twin1=0.2n trow1=0.43n trowoff1=1.17n tclose1=1.56n
.param twin2=0.2n trow2=0.43n trowoff2=1.17n tclose2=1.56n

.include cells/rf_sim.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtlead ptlead 0 {tlead}
vtper0 ptper0 0 {tper0}
vtper1 ptper1 0 {tper1}
vtper2 ptper2 0 {tper2}

* windows and wordlines of word 15 through kit inverters, one train a port
xdrv_win0 src_win0 0 0 vbench vbench win0 sky130_fd_sc_hd__inv_4
xdrv_win1 src_win1 0 0 vbench vbench win1 sky130_fd_sc_hd__inv_4
vsrc_win0 src_win0 0 pulse({vdd} 0 {tlead+twin0-25p} 50p 50p {tclose0-twin0-50p} {tper0})
vsrc_win1 src_win1 0 pulse({vdd} 0 {tlead+twin1-25p} 50p 50p {tclose1-twin1-50p} {tper1})
xdrv_win2 src_win2 0 0 vbench vbench win2 sky130_fd_sc_hd__inv_4
vsrc_win2 src_win2 0 pulse({vdd} 0 {tlead+twin2-25p} 50p 50p {tclose2-twin2-50p} {tper2})
xdrv_rwl0 src_rwl0 0 0 vbench vbench rwl0 sky130_fd_sc_hd__inv_4
xdrv_rwl1 src_rwl1 0 0 vbench vbench rwl1 sky130_fd_sc_hd__inv_4
vsrc_rwl0 src_rwl0 0 pulse({vdd} 0 {tlead+trow0-25p} 50p 50p {trowoff0-trow0-50p} {tper0})
vsrc_rwl1 src_rwl1 0 pulse({vdd} 0 {tlead+trow1-25p} 50p 50p {trowoff1-trow1-50p} {tper1})
xdrv_rwl2 src_rwl2 0 0 vbench vbench rwl2 sky130_fd_sc_hd__inv_4
vsrc_rwl2 src_rwl2 0 pulse({vdd} 0 {tlead+trow2-25p} 50p 50p {trowoff2-trow2-50p} {tper2})

.include model/column_block.sp

.tran 10p {tlead+max(5*max(max(tper0,tper1),tper2)+0.2n,4*max(max(tper0,tper1),tper2)+4n)} 0 50p

.control
set num_threads=1
save vdd ptlead ptper0 ptper1 ptper2 win0 win1 win2 rwl0 rwl1 rwl2 rbl0 rbl1 rbl2 dout0 dout1 dout2
run

meas tran vsup find v(vdd) at=1n
meas tran tl find v(ptlead) at=1n
meas tran tp0 find v(ptper0) at=1n
meas tran tp1 find v(ptper1) at=1n
meas tran tp2 find v(ptper2) at=1n
let vhalf = 0.5*vsup

* port 0, read 0: data-out pulse and the read bitline at the next edge
let e0_0 = tl + 0*tp0
let n0_0 = tl + 1*tp0
meas tran r0_0 when v(dout0)=$&vhalf rise=1 td=$&e0_0
meas tran f0_0 when v(dout0)=$&vhalf fall=1 td=$&r0_0
meas tran h0_0 max v(dout0) from=$&r0_0 to=$&f0_0
meas tran b0_0 find v(rbl0) at=$&n0_0
let peak0_0 = h0_0/vsup
let rbl0_0 = b0_0/vsup
echo "cycle_s e0_0=$&e0_0 n0_0=$&n0_0 r0_0=$&r0_0 f0_0=$&f0_0"
echo "cycle_v peak0_0=$&peak0_0 rbl0_0=$&rbl0_0"

* port 0, read 1: data-out pulse and the read bitline at the next edge
let e0_1 = tl + 1*tp0
let n0_1 = tl + 2*tp0
meas tran r0_1 when v(dout0)=$&vhalf rise=1 td=$&e0_1
meas tran f0_1 when v(dout0)=$&vhalf fall=1 td=$&r0_1
meas tran h0_1 max v(dout0) from=$&r0_1 to=$&f0_1
meas tran b0_1 find v(rbl0) at=$&n0_1
let peak0_1 = h0_1/vsup
let rbl0_1 = b0_1/vsup
echo "cycle_s e0_1=$&e0_1 n0_1=$&n0_1 r0_1=$&r0_1 f0_1=$&f0_1"
echo "cycle_v peak0_1=$&peak0_1 rbl0_1=$&rbl0_1"

* port 0, read 2: data-out pulse and the read bitline at the next edge
let e0_2 = tl + 2*tp0
let n0_2 = tl + 3*tp0
meas tran r0_2 when v(dout0)=$&vhalf rise=1 td=$&e0_2
meas tran f0_2 when v(dout0)=$&vhalf fall=1 td=$&r0_2
meas tran h0_2 max v(dout0) from=$&r0_2 to=$&f0_2
meas tran b0_2 find v(rbl0) at=$&n0_2
let peak0_2 = h0_2/vsup
let rbl0_2 = b0_2/vsup
echo "cycle_s e0_2=$&e0_2 n0_2=$&n0_2 r0_2=$&r0_2 f0_2=$&f0_2"
echo "cycle_v peak0_2=$&peak0_2 rbl0_2=$&rbl0_2"

* port 0, read 3: data-out pulse and the read bitline at the next edge
let e0_3 = tl + 3*tp0
let n0_3 = tl + 4*tp0
meas tran r0_3 when v(dout0)=$&vhalf rise=1 td=$&e0_3
meas tran f0_3 when v(dout0)=$&vhalf fall=1 td=$&r0_3
meas tran h0_3 max v(dout0) from=$&r0_3 to=$&f0_3
meas tran b0_3 find v(rbl0) at=$&n0_3
let peak0_3 = h0_3/vsup
let rbl0_3 = b0_3/vsup
echo "cycle_s e0_3=$&e0_3 n0_3=$&n0_3 r0_3=$&r0_3 f0_3=$&f0_3"
echo "cycle_v peak0_3=$&peak0_3 rbl0_3=$&rbl0_3"

* port 0, read 4: data-out pulse and the read bitline at the next edge
let e0_4 = tl + 4*tp0
let n0_4 = tl + 5*tp0
meas tran r0_4 when v(dout0)=$&vhalf rise=1 td=$&e0_4
meas tran f0_4 when v(dout0)=$&vhalf fall=1 td=$&r0_4
meas tran h0_4 max v(dout0) from=$&r0_4 to=$&f0_4
meas tran b0_4 find v(rbl0) at=$&n0_4
let peak0_4 = h0_4/vsup
let rbl0_4 = b0_4/vsup
echo "cycle_s e0_4=$&e0_4 n0_4=$&n0_4 r0_4=$&r0_4 f0_4=$&f0_4"
echo "cycle_v peak0_4=$&peak0_4 rbl0_4=$&rbl0_4"

* port 1, read 0: data-out pulse and the read bitline at the next edge
let e1_0 = tl + 0*tp1
let n1_0 = tl + 1*tp1
meas tran r1_0 when v(dout1)=$&vhalf rise=1 td=$&e1_0
meas tran f1_0 when v(dout1)=$&vhalf fall=1 td=$&r1_0
meas tran h1_0 max v(dout1) from=$&r1_0 to=$&f1_0
meas tran b1_0 find v(rbl1) at=$&n1_0
let peak1_0 = h1_0/vsup
let rbl1_0 = b1_0/vsup
echo "cycle_s e1_0=$&e1_0 n1_0=$&n1_0 r1_0=$&r1_0 f1_0=$&f1_0"
echo "cycle_v peak1_0=$&peak1_0 rbl1_0=$&rbl1_0"

* port 1, read 1: data-out pulse and the read bitline at the next edge
let e1_1 = tl + 1*tp1
let n1_1 = tl + 2*tp1
meas tran r1_1 when v(dout1)=$&vhalf rise=1 td=$&e1_1
meas tran f1_1 when v(dout1)=$&vhalf fall=1 td=$&r1_1
meas tran h1_1 max v(dout1) from=$&r1_1 to=$&f1_1
meas tran b1_1 find v(rbl1) at=$&n1_1
let peak1_1 = h1_1/vsup
let rbl1_1 = b1_1/vsup
echo "cycle_s e1_1=$&e1_1 n1_1=$&n1_1 r1_1=$&r1_1 f1_1=$&f1_1"
echo "cycle_v peak1_1=$&peak1_1 rbl1_1=$&rbl1_1"

* port 1, read 2: data-out pulse and the read bitline at the next edge
let e1_2 = tl + 2*tp1
let n1_2 = tl + 3*tp1
meas tran r1_2 when v(dout1)=$&vhalf rise=1 td=$&e1_2
meas tran f1_2 when v(dout1)=$&vhalf fall=1 td=$&r1_2
meas tran h1_2 max v(dout1) from=$&r1_2 to=$&f1_2
meas tran b1_2 find v(rbl1) at=$&n1_2
let peak1_2 = h1_2/vsup
let rbl1_2 = b1_2/vsup
echo "cycle_s e1_2=$&e1_2 n1_2=$&n1_2 r1_2=$&r1_2 f1_2=$&f1_2"
echo "cycle_v peak1_2=$&peak1_2 rbl1_2=$&rbl1_2"

* port 1, read 3: data-out pulse and the read bitline at the next edge
let e1_3 = tl + 3*tp1
let n1_3 = tl + 4*tp1
meas tran r1_3 when v(dout1)=$&vhalf rise=1 td=$&e1_3
meas tran f1_3 when v(dout1)=$&vhalf fall=1 td=$&r1_3
meas tran h1_3 max v(dout1) from=$&r1_3 to=$&f1_3
meas tran b1_3 find v(rbl1) at=$&n1_3
let peak1_3 = h1_3/vsup
let rbl1_3 = b1_3/vsup
echo "cycle_s e1_3=$&e1_3 n1_3=$&n1_3 r1_3=$&r1_3 f1_3=$&f1_3"
echo "cycle_v peak1_3=$&peak1_3 rbl1_3=$&rbl1_3"

* port 1, read 4: data-out pulse and the read bitline at the next edge
let e1_4 = tl + 4*tp1
let n1_4 = tl + 5*tp1
meas tran r1_4 when v(dout1)=$&vhalf rise=1 td=$&e1_4
meas tran f1_4 when v(dout1)=$&vhalf fall=1 td=$&r1_4
meas tran h1_4 max v(dout1) from=$&r1_4 to=$&f1_4
meas tran b1_4 find v(rbl1) at=$&n1_4
let peak1_4 = h1_4/vsup
let rbl1_4 = b1_4/vsup
echo "cycle_s e1_4=$&e1_4 n1_4=$&n1_4 r1_4=$&r1_4 f1_4=$&f1_4"
echo "cycle_v peak1_4=$&peak1_4 rbl1_4=$&rbl1_4"

* port 2, read 0: data-out pulse and the read bitline at the next edge
let e2_0 = tl + 0*tp2
let n2_0 = tl + 1*tp2
meas tran r2_0 when v(dout2)=$&vhalf rise=1 td=$&e2_0
meas tran f2_0 when v(dout2)=$&vhalf fall=1 td=$&r2_0
meas tran h2_0 max v(dout2) from=$&r2_0 to=$&f2_0
meas tran b2_0 find v(rbl2) at=$&n2_0
let peak2_0 = h2_0/vsup
let rbl2_0 = b2_0/vsup
echo "cycle_s e2_0=$&e2_0 n2_0=$&n2_0 r2_0=$&r2_0 f2_0=$&f2_0"
echo "cycle_v peak2_0=$&peak2_0 rbl2_0=$&rbl2_0"

* port 2, read 1: data-out pulse and the read bitline at the next edge
let e2_1 = tl + 1*tp2
let n2_1 = tl + 2*tp2
meas tran r2_1 when v(dout2)=$&vhalf rise=1 td=$&e2_1
meas tran f2_1 when v(dout2)=$&vhalf fall=1 td=$&r2_1
meas tran h2_1 max v(dout2) from=$&r2_1 to=$&f2_1
meas tran b2_1 find v(rbl2) at=$&n2_1
let peak2_1 = h2_1/vsup
let rbl2_1 = b2_1/vsup
echo "cycle_s e2_1=$&e2_1 n2_1=$&n2_1 r2_1=$&r2_1 f2_1=$&f2_1"
echo "cycle_v peak2_1=$&peak2_1 rbl2_1=$&rbl2_1"

* port 2, read 2: data-out pulse and the read bitline at the next edge
let e2_2 = tl + 2*tp2
let n2_2 = tl + 3*tp2
meas tran r2_2 when v(dout2)=$&vhalf rise=1 td=$&e2_2
meas tran f2_2 when v(dout2)=$&vhalf fall=1 td=$&r2_2
meas tran h2_2 max v(dout2) from=$&r2_2 to=$&f2_2
meas tran b2_2 find v(rbl2) at=$&n2_2
let peak2_2 = h2_2/vsup
let rbl2_2 = b2_2/vsup
echo "cycle_s e2_2=$&e2_2 n2_2=$&n2_2 r2_2=$&r2_2 f2_2=$&f2_2"
echo "cycle_v peak2_2=$&peak2_2 rbl2_2=$&rbl2_2"

* port 2, read 3: data-out pulse and the read bitline at the next edge
let e2_3 = tl + 3*tp2
let n2_3 = tl + 4*tp2
meas tran r2_3 when v(dout2)=$&vhalf rise=1 td=$&e2_3
meas tran f2_3 when v(dout2)=$&vhalf fall=1 td=$&r2_3
meas tran h2_3 max v(dout2) from=$&r2_3 to=$&f2_3
meas tran b2_3 find v(rbl2) at=$&n2_3
let peak2_3 = h2_3/vsup
let rbl2_3 = b2_3/vsup
echo "cycle_s e2_3=$&e2_3 n2_3=$&n2_3 r2_3=$&r2_3 f2_3=$&f2_3"
echo "cycle_v peak2_3=$&peak2_3 rbl2_3=$&rbl2_3"

* port 2, read 4: data-out pulse and the read bitline at the next edge
let e2_4 = tl + 4*tp2
let n2_4 = tl + 5*tp2
meas tran r2_4 when v(dout2)=$&vhalf rise=1 td=$&e2_4
meas tran f2_4 when v(dout2)=$&vhalf fall=1 td=$&r2_4
meas tran h2_4 max v(dout2) from=$&r2_4 to=$&f2_4
meas tran b2_4 find v(rbl2) at=$&n2_4
let peak2_4 = h2_4/vsup
let rbl2_4 = b2_4/vsup
echo "cycle_s e2_4=$&e2_4 n2_4=$&n2_4 r2_4=$&r2_4 f2_4=$&f2_4"
echo "cycle_v peak2_4=$&peak2_4 rbl2_4=$&rbl2_4"
.endc
.end
