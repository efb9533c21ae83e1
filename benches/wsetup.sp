wsetup: write port setup and hold, one column, both values

* defaults, overridden by the sign-off parameters
.param tsu=0.2n thold=0.2n tcyc=6n tlead=2n tedge=50p

.include cells/rf_pgen.spice
.include cells/rf_rowdec.spice
.include cells/rf_wrdrv.spice
.include cells/rf_cell.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Each case is a preparing write of the old value and, one cycle later, the test write. The
* test data is valid only from tsu before to thold after the enable edge. Case bases sit
* 2 * tcyc apart and the old value is set up 1 ns before each base.
.param tb0={tlead} tb1={tlead+2*tcyc} tb2={tlead+4*tcyc} tb3={tlead+6*tcyc}
.param te0={tb0+tcyc} te1={tb1+tcyc} te2={tb2+tcyc} te3={tb3+tcyc}
.param tw0=0.4n tw1=0.4n tw2=3n tw3=3n
.param tstop={tb3+2*tcyc}

* write window, decoder and data latch as port 0 wires them
xpgen we done win vdd 0 rf_pgen
xdec a0 a1 a2 a3 win win kill wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ done vdd 0 rf_rowdec
xdrv wd win wbl wblb vdd 0 rf_wrdrv

* load the window as the macro does
* The other 15 columns' latches see the same idle data, so their bitline pairs are shared.
* rf_wrctl adds 8.8 um of port 0 gates on the window, about 16 fF.
xwin1  wdidle win wblidle wblbidle vdd 0 rf_wrdrv
xwin2  wdidle win wblidle wblbidle vdd 0 rf_wrdrv
xwin3  wdidle win wblidle wblbidle vdd 0 rf_wrdrv
xwin4  wdidle win wblidle wblbidle vdd 0 rf_wrdrv
xwin5  wdidle win wblidle wblbidle vdd 0 rf_wrdrv
xwin6  wdidle win wblidle wblbidle vdd 0 rf_wrdrv
xwin7  wdidle win wblidle wblbidle vdd 0 rf_wrdrv
xwin8  wdidle win wblidle wblbidle vdd 0 rf_wrdrv
xwin9  wdidle win wblidle wblbidle vdd 0 rf_wrdrv
xwin10 wdidle win wblidle wblbidle vdd 0 rf_wrdrv
xwin11 wdidle win wblidle wblbidle vdd 0 rf_wrdrv
xwin12 wdidle win wblidle wblbidle vdd 0 rf_wrdrv
xwin13 wdidle win wblidle wblbidle vdd 0 rf_wrdrv
xwin14 wdidle win wblidle wblbidle vdd 0 rf_wrdrv
xwin15 wdidle win wblidle wblbidle vdd 0 rf_wrdrv
cwin_ctl win 0 16f

* selected word, one real cell
* port 1 and every read port stay idle, read bitlines precharged
xcell wl0 0 0 0 0 0 0 0 vdd so_xcell sob_xcell wbl wblb vdd 0 vdd vdd vdd vdd 0 rf_cell

* load the selected wordline with 15 cells and the wire of 16, 1.72 fF a cell as extracted
cwl0_gate wl0 0 34.5f
cwl0_wire wl0 0 27.6f

* load the other wordlines as lumped capacitors
* 27.6 fF of wire and 16 cells of two 1.15 fF access gates each
cwl1  wl1  0 64f
cwl2  wl2  0 64f
cwl3  wl3  0 64f
cwl4  wl4  0 64f
cwl5  wl5  0 64f
cwl6  wl6  0 64f
cwl7  wl7  0 64f
cwl8  wl8  0 64f
cwl9  wl9  0 64f
cwl10 wl10 0 64f
cwl11 wl11 0 64f
cwl12 wl12 0 64f
cwl13 wl13 0 64f
cwl14 wl14 0 64f
cwl15 wl15 0 64f

* load the bitline pair with 15 access junctions and the wire of 16 cells
* per-cell wire as in rf_sim.spice, 1.27 and 1.30 fF to ground and supply tracks
* the other port's bitline beside each line is quiet, so its 0.77 fF a cell goes to ground
xload_wbl  wbl  0 0 0 sky130_fd_pr__nfet_01v8 w=9.75 l=0.15 ad=2.8275 as=0.1885 pd=28.2 ps=1.88
xload_wblb wblb 0 0 0 sky130_fd_pr__nfet_01v8 w=9.75 l=0.15 ad=2.8275 as=0.1885 pd=28.2 ps=1.88
cg_wbl  wbl  0 20.3f
cg_wblb wblb 0 20.8f
cc_wbl1  wbl  0 12.3f
cc_wblb1 wblb 0 12.3f

* fix the address to word 0 and hold kill low
xdrv_a0 vbench 0 0 vbench vbench a0 sky130_fd_sc_hd__inv_1
xdrv_a1 vbench 0 0 vbench vbench a1 sky130_fd_sc_hd__inv_1
xdrv_a2 vbench 0 0 vbench vbench a2 sky130_fd_sc_hd__inv_1
xdrv_a3 vbench 0 0 vbench vbench a3 sky130_fd_sc_hd__inv_1
xdrv_kill vbench 0 0 vbench vbench kill sky130_fd_sc_hd__inv_1
xdrv_idle vbench 0 0 vbench vbench wdidle sky130_fd_sc_hd__inv_1

* drive the enable, the source is its complement
xdrv_we src_we 0 0 vbench vbench we sky130_fd_sc_hd__inv_2
vsrc_we src_we 0 pwl(0 {vdd}
+ {tb0} {vdd} {tb0+tedge} 0 {tb0+tw0} 0 {tb0+tw0+tedge} {vdd}
+ {te0} {vdd} {te0+tedge} 0 {te0+tw0} 0 {te0+tw0+tedge} {vdd}
+ {tb1} {vdd} {tb1+tedge} 0 {tb1+tw1} 0 {tb1+tw1+tedge} {vdd}
+ {te1} {vdd} {te1+tedge} 0 {te1+tw1} 0 {te1+tw1+tedge} {vdd}
+ {tb2} {vdd} {tb2+tedge} 0 {tb2+tw2} 0 {tb2+tw2+tedge} {vdd}
+ {te2} {vdd} {te2+tedge} 0 {te2+tw2} 0 {te2+tw2+tedge} {vdd}
+ {tb3} {vdd} {tb3+tedge} 0 {tb3+tw3} 0 {tb3+tw3+tedge} {vdd}
+ {te3} {vdd} {te3+tedge} 0 {te3+tw3} 0 {te3+tw3+tedge} {vdd})

* drive the data, the source is its complement
* cases write 0 over 1, 1 over 0, 0 over 1 and 1 over 0
xdrv_wd src_wd 0 0 vbench vbench wd sky130_fd_sc_hd__inv_1
vsrc_wd src_wd 0 pwl(0 0
+ {te0-tsu} 0 {te0-tsu+tedge} {vdd} {te0+thold} {vdd} {te0+thold+tedge} 0
+ {tb1-1n} 0 {tb1-1n+tedge} {vdd}
+ {te1-tsu} {vdd} {te1-tsu+tedge} 0 {te1+thold} 0 {te1+thold+tedge} {vdd}
+ {tb2-1n} {vdd} {tb2-1n+tedge} 0
+ {te2-tsu} 0 {te2-tsu+tedge} {vdd} {te2+thold} {vdd} {te2+thold+tedge} 0
+ {tb3-1n} 0 {tb3-1n+tedge} {vdd}
+ {te3-tsu} {vdd} {te3-tsu+tedge} 0 {te3+thold} 0 {te3+thold+tedge} {vdd})

* sample the cell before each test write and before the next case
.csparam vhalf={vdd/2} tstop={tstop}
.csparam tp0={te0-0.5n} tp1={te1-0.5n} tp2={te2-0.5n} tp3={te3-0.5n}
.csparam tc0={tb1-1.5n} tc1={tb2-1.5n} tc2={tb3-1.5n} tc3={tstop-0.5n}

.control
set num_threads=1
save v(xcell.q)
tran 10p $&tstop 0 20p

* read the old value after each preparing write
meas tran q_prep0 find v(xcell.q) at=$&tp0 > /dev/null
meas tran q_prep1 find v(xcell.q) at=$&tp1 > /dev/null
meas tran q_prep2 find v(xcell.q) at=$&tp2 > /dev/null
meas tran q_prep3 find v(xcell.q) at=$&tp3 > /dev/null

* read the new value after each test write
meas tran q_test0 find v(xcell.q) at=$&tc0 > /dev/null
meas tran q_test1 find v(xcell.q) at=$&tc1 > /dev/null
meas tran q_test2 find v(xcell.q) at=$&tc2 > /dev/null
meas tran q_test3 find v(xcell.q) at=$&tc3 > /dev/null

echo "cell q before and after: $&q_prep0 $&q_test0, $&q_prep1 $&q_test1, $&q_prep2 $&q_test2, $&q_prep3 $&q_test3"

* count wrong writes
let errors = (q_prep0 lt $&vhalf) + (q_test0 gt $&vhalf) + (q_prep1 gt $&vhalf) + (q_test1 lt $&vhalf)
let errors = errors + (q_prep2 lt $&vhalf) + (q_test2 gt $&vhalf) + (q_prep3 gt $&vhalf) + (q_test3 lt $&vhalf)
print errors
.endc
.end
