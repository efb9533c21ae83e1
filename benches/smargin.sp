smargin scan write and capture margins of rf_cell, scan clocks ramped up from 0

* defaults, overridden by the sign-off parameters
.param tramp=1u

vdd vdd 0 {vdd}

* scan write, x1 takes a 1 and x2 a 0 from the previous L2
x1 0 0 0 0 0 sclk 0 vdd 0 so1 sob1 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
x2 0 0 0 0 0 sclk 0 0 vdd so2 sob2 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell

* capture, x3 holds a 1 and x4 a 0 in L1 with the opposite value in L2
x3 0 0 0 0 0 0 sclk 0 vdd so3 sob3 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
x4 0 0 0 0 0 0 sclk 0 vdd so4 sob4 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell

* ramp both clocks together over a microsecond
* A DC sweep needs gmin stepping at most points and costs 20 times as much. Against a 1 mV
* sweep the ramp reads the flip within 5 mV, on the low side.
vclk sclk 0 pwl(0 0 {tramp} {vdd})

* start every latch opposite to the value it is to take
.ic v(x1.q)=0 v(x2.q)={vdd} v(x3.q)={vdd} v(x4.q)=0
+ v(so1)=0 v(so2)=0 v(so3)=0 v(so4)={vdd}
.csparam vsup={vdd}
.csparam ramp={tramp}
.tran 0.1n {tramp} 0 2n

.control
set num_threads=1
run

* check the start states
let vhalf = $&vsup/2
let ok = (v(x1.q)[0] lt vhalf) & (v(x2.q)[0] gt vhalf) & (v(x3.q)[0] gt vhalf) & (v(x4.q)[0] lt vhalf)
let ok = ok & (v(so3)[0] lt vhalf) & (v(so4)[0] gt vhalf)
if ok
  * scan write margin, the clock's distance from vdd when L1 flips
  meas tran tw1 when v(x1.q)=$&vhalf rise=1 > /dev/null
  meas tran tw0 when v(x2.q)=$&vhalf fall=1 > /dev/null
  let sw1_mv = $&vsup*(1 - tw1/$&ramp)*1000
  let sw0_mv = $&vsup*(1 - tw0/$&ramp)*1000

  * capture margin, the same for L2
  meas tran tc1 when v(so3)=$&vhalf rise=1 > /dev/null
  meas tran tc0 when v(so4)=$&vhalf fall=1 > /dev/null
  let cap1_mv = $&vsup*(1 - tc1/$&ramp)*1000
  let cap0_mv = $&vsup*(1 - tc0/$&ramp)*1000
  print sw1_mv sw0_mv cap1_mv cap0_mv

  * keep the lower value of each pair
  let sw_mv = (sw1_mv + sw0_mv - abs(sw1_mv - sw0_mv))/2
  let cap_mv = (cap1_mv + cap0_mv - abs(cap1_mv - cap0_mv))/2
  print sw_mv
  print cap_mv
else
  echo "cells did not start opposite to the values they take, no scan margins"
end
.endc
.end
