col4: data-out pulse of the drawn core

* defaults, overridden by the sign-off parameters
.param vdd=1.8 tlead=2n tcyc=5n tshort=0.5n tlong=2n

.include cells/rf_cell.spice
.include cells/rf_rbl.spice
.include cells/rf_sense.spice
.include cells/rf_col4.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0

* core on read port 0, other wordlines, ports 1 and 2 and the write bitlines idle
xcore vss vss vss vss vss vss vss vss vss vss
+ vss vss rwl14 vss vss vss vss rwl15 vss vss
+ vss vss vss vss vss vss vss vss vss vdd vss vdd vss vdd vss vdd
+ so12_xcore sob12_xcore so13_xcore sob13_xcore so14_xcore sob14_xcore so15_xcore sob15_xcore
+ rbl0 vdd vdd vdd vdd vdd vdd win dout vdd vss rf_col4
cload dout 0 20f

* window through a kit inverter, open for each read
vwin src_win 0 pwl(0 {vdd}
+ {tlead} {vdd} {tlead+50p} 0 {tlead+tshort+0.6n} 0 {tlead+tshort+0.65n} {vdd}
+ {tlead+tcyc} {vdd} {tlead+tcyc+50p} 0 {tlead+tcyc+tlong+0.6n} 0 {tlead+tcyc+tlong+0.65n} {vdd}
+ {tlead+2*tcyc} {vdd} {tlead+2*tcyc+50p} 0 {tlead+2*tcyc+tlong+0.6n} 0 {tlead+2*tcyc+tlong+0.65n} {vdd})
xdrv_win src_win 0 0 vbench vbench win sky130_fd_sc_hd__inv_2

* word 15 holds 1, read with a short and then a long wordline pulse
vrwl15 src_rwl15 0 pwl(0 {vdd}
+ {tlead+0.2n} {vdd} {tlead+0.25n} 0 {tlead+0.2n+tshort} 0 {tlead+0.25n+tshort} {vdd}
+ {tlead+tcyc+0.2n} {vdd} {tlead+tcyc+0.25n} 0 {tlead+tcyc+0.2n+tlong} 0 {tlead+tcyc+0.25n+tlong} {vdd})
xdrv_rwl15 src_rwl15 0 0 vbench vbench rwl15 sky130_fd_sc_hd__inv_4

* word 14 holds 0, read with a long wordline pulse
vrwl14 src_rwl14 0 pwl(0 {vdd}
+ {tlead+2*tcyc+0.2n} {vdd} {tlead+2*tcyc+0.25n} 0 {tlead+2*tcyc+0.2n+tlong} 0 {tlead+2*tcyc+0.25n+tlong} {vdd})
xdrv_rwl14 src_rwl14 0 0 vbench vbench rwl14 sky130_fd_sc_hd__inv_4

* stored values and an idle chopper latch
* the core is simulated flat as extracted, where net n of instance x1 is x1_n
.ic v(xcore.xw15_q)={vdd} v(xcore.xw15_qb)=0 v(xcore.xw14_q)=0 v(xcore.xw14_qb)={vdd}
.ic v(xcore.xsense0_p)=0 v(xcore.xsense0_c)={vdd}

.tran 10p {tlead+3*tcyc} 0 50p

.control
set num_threads=1
save dout vdd rbl0 win rwl15 rwl14
run

* width of each data-out pulse at 50%
meas tran vsup find v(vdd) at=1n
let vhalf = 0.5*vsup
meas tran pw0 trig v(dout) val=$&vhalf rise=1 targ v(dout) val=$&vhalf fall=1
meas tran pw1 trig v(dout) val=$&vhalf rise=2 targ v(dout) val=$&vhalf fall=2

* the read of 0 must leave dout low, or no width is printed
meas tran dout_zero max v(dout) from=12n to=17n
if dout_zero lt 0.2*vsup
  let pw_ns = pw0*1e9
  print pw_ns
  let pw_ns = pw1*1e9
  print pw_ns
else
  echo "dout0 pulsed on a read of 0, no width printed"
end
.endc
.end
