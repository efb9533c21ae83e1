# Kill path margin at ff

`kill1` must be settled before `go1` rises even when `we0` arrives 200 ps after `we1`. The path runs from `wwin0` through the `p0` gate, the kill request gate and the kill latch to the `kill1` driver. With a minimum-size kill latch and a 2 um driver on 20 fF, it took about 0.25 ns from `wwin0` to `kill1` at 90% of the supply at ff. With the `go1` delay at 0.58 ns, only 0.07 ns was left between `kill1` settled and `go1` at 10% of the supply.

The kill latch input stage was widened (1.5 um NMOS, 2 um PMOS) and the `kill1` driver doubled to 4 um and 2 um. The `go1` delay (four inverters with 0.5 um channels) gives 0.62 ns at ff, 0.78 ns at tt and 1.13 ns at ss from `wwin1` to `go1`. The margin with `we0` 200 ps late is then 0.13 ns at ff, 0.22 ns at tt and 0.41 ns at ss.
