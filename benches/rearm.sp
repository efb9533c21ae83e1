rearm: five back-to-back reads of a stored 1 on the drawn core

* defaults, overridden by the sign-off parameters
.param vdd=1.8 tlead=2n tcyc=5n

* window and wordline after each edge, the window closing early enough to precharge before the next
.param twopen=0.25n twclose={min(2.29n, tcyc-0.5n)} twlon=0.75n twloff=1.75n

.include cells/rf_cell.spice
.include cells/rf_rbl.spice
.include cells/rf_sense.spice
.include cells/rf_col4.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0

* core on read port 0, word 15 read five times, other wordlines and the write bitlines idle
xcore vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss rwl15 vss vss
+ vss vss vss vss vss vss vss vss vss vdd vss vdd vss vdd vss vdd
+ so12_xcore sob12_xcore so13_xcore sob13_xcore so14_xcore sob14_xcore so15_xcore sob15_xcore
+ rbl0 vdd vdd vdd vdd vdd vdd win dout vdd vss rf_col4
cload dout 0 20f

* window through a kit inverter, open in every cycle
vwin src_win 0 pwl(0 {vdd}
+ {tlead+twopen} {vdd} {tlead+twopen+50p} 0 {tlead+twclose} 0 {tlead+twclose+50p} {vdd}
+ {tlead+tcyc+twopen} {vdd} {tlead+tcyc+twopen+50p} 0 {tlead+tcyc+twclose} 0 {tlead+tcyc+twclose+50p} {vdd}
+ {tlead+2*tcyc+twopen} {vdd} {tlead+2*tcyc+twopen+50p} 0 {tlead+2*tcyc+twclose} 0 {tlead+2*tcyc+twclose+50p} {vdd}
+ {tlead+3*tcyc+twopen} {vdd} {tlead+3*tcyc+twopen+50p} 0 {tlead+3*tcyc+twclose} 0 {tlead+3*tcyc+twclose+50p} {vdd}
+ {tlead+4*tcyc+twopen} {vdd} {tlead+4*tcyc+twopen+50p} 0 {tlead+4*tcyc+twclose} 0 {tlead+4*tcyc+twclose+50p} {vdd})
xdrv_win src_win 0 0 vbench vbench win sky130_fd_sc_hd__inv_2

* word 15 holds 1 and is read in every cycle
vrwl15 src_rwl15 0 pwl(0 {vdd}
+ {tlead+twlon} {vdd} {tlead+twlon+50p} 0 {tlead+twloff} 0 {tlead+twloff+50p} {vdd}
+ {tlead+tcyc+twlon} {vdd} {tlead+tcyc+twlon+50p} 0 {tlead+tcyc+twloff} 0 {tlead+tcyc+twloff+50p} {vdd}
+ {tlead+2*tcyc+twlon} {vdd} {tlead+2*tcyc+twlon+50p} 0 {tlead+2*tcyc+twloff} 0 {tlead+2*tcyc+twloff+50p} {vdd}
+ {tlead+3*tcyc+twlon} {vdd} {tlead+3*tcyc+twlon+50p} 0 {tlead+3*tcyc+twloff} 0 {tlead+3*tcyc+twloff+50p} {vdd}
+ {tlead+4*tcyc+twlon} {vdd} {tlead+4*tcyc+twlon+50p} 0 {tlead+4*tcyc+twloff} 0 {tlead+4*tcyc+twloff+50p} {vdd})
xdrv_rwl15 src_rwl15 0 0 vbench vbench rwl15 sky130_fd_sc_hd__inv_4

* stored values and an idle chopper latch
* the core is simulated flat as extracted, where net n of instance x1 is x1_n
.ic v(xcore.xw15_q)={vdd} v(xcore.xw15_qb)=0
.ic v(xcore.xsense0_p)=0 v(xcore.xsense0_c)={vdd}

.tran 10p {tlead+5*tcyc} 0 50p

.csparam tlead={tlead} tcyc={tcyc}

.control
set num_threads=1
save dout vdd
run

* count the rising data-out edges over the whole run
meas tran vsup find v(vdd) at=1n
let vhalf = 0.5*vsup
let high = v(dout) gt vhalf
let last = length(high) - 1
let rising = (high[1,last] - high[0,last-1]) gt 0
let pulses = floor(mean(rising)*length(rising) + 0.5)
print pulses

* find the first rising edge after each edge, and the width of its pulse at 50%
let edge1 = tlead
let edge2 = tlead + tcyc
let edge3 = tlead + 2*tcyc
let edge4 = tlead + 3*tcyc
let edge5 = tlead + 4*tcyc
meas tran dout_idle find v(dout) at=$&edge1
meas tran start1 when v(dout)=$&vhalf rise=1 td=$&edge1
meas tran start2 when v(dout)=$&vhalf rise=1 td=$&edge2
meas tran start3 when v(dout)=$&vhalf rise=1 td=$&edge3
meas tran start4 when v(dout)=$&vhalf rise=1 td=$&edge4
meas tran start5 when v(dout)=$&vhalf rise=1 td=$&edge5
meas tran width1 trig v(dout) val=$&vhalf rise=1 td=$&edge1 targ v(dout) val=$&vhalf fall=1 td=$&edge1
meas tran width2 trig v(dout) val=$&vhalf rise=1 td=$&edge2 targ v(dout) val=$&vhalf fall=1 td=$&edge2
meas tran width3 trig v(dout) val=$&vhalf rise=1 td=$&edge3 targ v(dout) val=$&vhalf fall=1 td=$&edge3
meas tran width4 trig v(dout) val=$&vhalf rise=1 td=$&edge4 targ v(dout) val=$&vhalf fall=1 td=$&edge4
meas tran width5 trig v(dout) val=$&vhalf rise=1 td=$&edge5 targ v(dout) val=$&vhalf fall=1 td=$&edge5

* accept the widths only with dout low before the first read and one pulse in each cycle
let own_cycle = (start1 lt edge2) and (start2 lt edge3) and (start3 lt edge4) and (start4 lt edge5)
let own_cycle = own_cycle and (start5 lt edge5 + tcyc)
if dout_idle gt 0.2*vsup
  echo "dout was high before the first read, no width printed"
else
  if pulses ne 5
    echo "dout did not pulse exactly once per read, no width printed"
  else
    if own_cycle eq 0
      echo "a read gave no pulse in its own cycle, no width printed"
    else
      let pw_ns = width1*1e9
      print pw_ns
      let pw_ns = width2*1e9
      print pw_ns
      let pw_ns = width3*1e9
      print pw_ns
      let pw_ns = width4*1e9
      print pw_ns
      let pw_ns = width5*1e9
      print pw_ns

      * largest deviation of the re-armed pulses from the first
      let deviation = abs(width2 - width1)
      if abs(width3 - width1) gt deviation
        let deviation = abs(width3 - width1)
      end
      if abs(width4 - width1) gt deviation
        let deviation = abs(width4 - width1)
      end
      if abs(width5 - width1) gt deviation
        let deviation = abs(width5 - width1)
      end
      let rearm_dev_pct = 100*deviation/width1
      print rearm_dev_pct
    end
  end
end
.endc
.end
