first: first data-out pulse after idle on the drawn core

* defaults, overridden by the sign-off parameters
.param vdd=1.8 tlead=2n

* window and wordline after the edge, as the macro schedules them at ss
.param twopen=0.25n twclose=2.29n twlon=0.75n twloff=1.75n

.include cells/rf_cell.spice
.include cells/rf_rbl.spice
.include cells/rf_sense.spice
.include cells/rf_col4.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0

* core on read port 0, word 15 read once, other wordlines and the write bitlines idle
xcore vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss rwl15 vss vss
+ vss vss vss vss vss vss vss vss vss vdd vss vdd vss vdd vss vdd
+ so12_xcore sob12_xcore so13_xcore sob13_xcore so14_xcore sob14_xcore so15_xcore sob15_xcore
+ rbl0 vdd vdd vdd vdd vdd vdd win dout vdd vss rf_col4
cload dout 0 20f

* window and wordline through kit inverters
vwin src_win 0 pwl(0 {vdd} {tlead+twopen} {vdd} {tlead+twopen+50p} 0 {tlead+twclose} 0 {tlead+twclose+50p} {vdd})
xdrv_win src_win 0 0 vbench vbench win sky130_fd_sc_hd__inv_2
vrwl15 src_rwl15 0 pwl(0 {vdd} {tlead+twlon} {vdd} {tlead+twlon+50p} 0 {tlead+twloff} 0 {tlead+twloff+50p} {vdd})
xdrv_rwl15 src_rwl15 0 0 vbench vbench rwl15 sky130_fd_sc_hd__inv_4

* stored value and the idle chopper, as a long idle leaves them
* the core is simulated flat as extracted, where net n of instance x1 is x1_n
.ic v(xcore.xw15_q)={vdd} v(xcore.xw15_qb)=0
.ic v(xcore.xsense0_p)=0 v(xcore.xsense0_c)={vdd}

.tran 10p {tlead+5n} 0 50p
.csparam tlead={tlead}

.control
set num_threads=1
save dout vdd
run

* width of the one data-out pulse at 50%, with dout low before the read and after it
meas tran vsup find v(vdd) at=1n
let vhalf = 0.5*vsup
let before = tlead - 0.1n
let after = tlead + 4.9n
meas tran dout_idle find v(dout) at=$&before
meas tran width trig v(dout) val=$&vhalf rise=1 targ v(dout) val=$&vhalf fall=1
meas tran dout_end find v(dout) at=$&after
if (dout_idle lt 0.2*vsup) and (dout_end lt 0.2*vsup)
  let pw_ns = width*1e9
  print pw_ns
else
  echo "dout was high before or after the read, no width printed"
end
.endc
.end
