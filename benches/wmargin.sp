wmargin write margin of rf_cell, low-side bitline swept down from vdd
x1 wwl0 wwl1 rwl 0 0 0 0 0 vdd so_x1 sob_x1 wbl0 wblb0 vdd vdd vdd vdd vdd vdd 0 rf_cell
vdd vdd 0 {vdd}

* port 0 on, port 1 and every read port off
vwl0 wwl0 0 {vdd}
vwl1 wwl1 0 0
vrwl rwl 0 0

* high side held at vdd, low side swept
vblb wblb0 0 {vdd}
vbl wbl0 0 {vdd}

* start holding 1, opposite to the value being written
.nodeset v(x1.q)={vdd} v(x1.qb)=0
.csparam vhalf={vdd/2}
.dc vbl {vdd} 0 -1m

.control
set num_threads=1
run

* check the start state
let q0 = v(x1.q)[0]
let qb0 = v(x1.qb)[0]
echo "start state: q $&q0 V, qb $&qb0 V"
if (q0 > $&vhalf) & (qb0 < $&vhalf)
  meas dc vflip when v(x1.q)=$&vhalf fall=1 > /dev/null
  let wm_mv = vflip*1000
  print wm_mv
else
  echo "cell did not hold 1 at the start, no write margin"
end
.endc
.end
