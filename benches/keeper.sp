keeper droop with 15 leaking stacks

* bench inverter
.subckt tb_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.include cells/rf_column.spice

vdd vdd 0 {vdd}

* column under test, neighbour bitline held precharged
xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 win dout vdd vdd 0 rf_column
cload dout 0 20f

* unselected wordlines held low
xdrv0 vdd rwl0 vdd 0 tb_inv
xdrv1 vdd rwl1 vdd 0 tb_inv
xdrv2 vdd rwl2 vdd 0 tb_inv
xdrv3 vdd rwl3 vdd 0 tb_inv
xdrv4 vdd rwl4 vdd 0 tb_inv
xdrv5 vdd rwl5 vdd 0 tb_inv
xdrv6 vdd rwl6 vdd 0 tb_inv
xdrv7 vdd rwl7 vdd 0 tb_inv
xdrv8 vdd rwl8 vdd 0 tb_inv
xdrv9 vdd rwl9 vdd 0 tb_inv
xdrv10 vdd rwl10 vdd 0 tb_inv
xdrv11 vdd rwl11 vdd 0 tb_inv
xdrv12 vdd rwl12 vdd 0 tb_inv
xdrv13 vdd rwl13 vdd 0 tb_inv
xdrv14 vdd rwl14 vdd 0 tb_inv

* word 15 selected after the window opens
vsel sel_in 0 pwl(0 {vdd} 1.1n {vdd} 1.15n 0)
xdrv15 sel_in rwl15 vdd 0 tb_inv

* precharge until 1 ns, then the keeper alone for 20 ns
vwin win_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xdrvwin win_in win vdd 0 tb_inv

* words 0 to 14 hold 1, word 15 holds 0
.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0 v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0 v(xcol.xc2.q)={vdd} v(xcol.xc2.qb)=0 v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0 v(xcol.xc4.q)={vdd} v(xcol.xc4.qb)=0
.ic v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0 v(xcol.xc6.q)={vdd} v(xcol.xc6.qb)=0 v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0 v(xcol.xc8.q)={vdd} v(xcol.xc8.qb)=0 v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0
.ic v(xcol.xc10.q)={vdd} v(xcol.xc10.qb)=0 v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0 v(xcol.xc12.q)={vdd} v(xcol.xc12.qb)=0 v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0 v(xcol.xc14.q)={vdd} v(xcol.xc14.qb)=0
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}

* sense latch idle
.ic v(xcol.xsense.p)=0 v(xcol.xsense.c)={vdd}

.save v(vdd) v(xcol.rbl) v(win) v(rwl15) v(dout)
.save @m.xcol.xrbl.xkeep.msky130_fd_pr__pfet_01v8[id]
.save @m.xcol.xc0.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc1.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc2.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc3.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc4.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc5.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc6.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc7.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc8.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc9.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc10.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc11.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc12.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc13.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc14.xr0_a.msky130_fd_pr__nfet_01v8[id]
.save @m.xcol.xc15.xr0_a.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 10p 21.5n 0 100p

* measure droop over the 20 ns hold
meas tran vsupply find v(vdd) at=1n
meas tran rbl_low min v(xcol.rbl) from=1.5n to=21n
let droop_pct = 100*(vsupply - rbl_low)/vsupply
print droop_pct

* report currents at the end of the hold
meas tran i_keeper_a find @m.xcol.xrbl.xkeep.msky130_fd_pr__pfet_01v8[id] at=21n
meas tran i_stack0 find @m.xcol.xc0.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack1 find @m.xcol.xc1.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack2 find @m.xcol.xc2.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack3 find @m.xcol.xc3.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack4 find @m.xcol.xc4.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack5 find @m.xcol.xc5.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack6 find @m.xcol.xc6.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack7 find @m.xcol.xc7.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack8 find @m.xcol.xc8.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack9 find @m.xcol.xc9.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack10 find @m.xcol.xc10.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack11 find @m.xcol.xc11.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack12 find @m.xcol.xc12.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack13 find @m.xcol.xc13.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack14 find @m.xcol.xc14.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
meas tran i_stack15 find @m.xcol.xc15.xr0_a.msky130_fd_pr__nfet_01v8[id] at=21n
let i_stack_na = 1e9*(i_stack0 + i_stack1 + i_stack2 + i_stack3 + i_stack4 + i_stack5 + i_stack6 + i_stack7 + i_stack8 + i_stack9 + i_stack10 + i_stack11 + i_stack12 + i_stack13 + i_stack14)
let i_selected_na = 1e9*i_stack15
let i_keeper_na = 1e9*i_keeper_a
print i_stack_na i_selected_na i_keeper_na
.endc
.end
