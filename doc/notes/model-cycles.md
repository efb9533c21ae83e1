# Shortest read and write periods of the model

The model's `T_CYCLE` was the read window's close plus the bitline recovery, 1.880 ns at `tt`, but the chopper's timing node recharges only after the pulse, so consecutive reads at that period lose pulses.
In the column block (`model/char_cycle.sp`, schematic around the extracted core, run by hand at `tt`) five reads of a stored 1 every 1.88 ns gave no pulse on the second read and pulses of 0.44 and 0.43 ns on the fourth and fifth, while the bitline was back at 92% of `vdd` at every edge.
`T_CYCLE` now comes from a bisection of fixed depth on that block: the shortest period at which every pulse of five consecutive reads is its own, lies within 0.5 to 1.4 ns and reaches 80% of `vdd`, and every read bitline is above 90% at the next edge, never below the old figure.
In the model bench run of commit 241227f at `tt` (`signoff sim signoff/regfile.toml model --corner tt`) it settled on 2.254 ns, with a resolution of 0.047 ns, limited by the second read's pulse (0.49 ns at 2.18 ns), and at `ss` on 3.537 ns, where the fifth read of port 0 gave no pulse at 3.49 ns.

Port 1's write window closes one `go1` delay after port 0's, and the model took `T_WRITE` from the read row.
The write block (`model/char_write.sp`, schematic `rf_wrctl` with both write decoders, 16 data latches on each window and real wordline loads) gives a window close of 1.567 ns on port 0 and 2.277 ns on port 1 at `tt` in the same run.
A second `we1` edge 2.51 ns after the first, after the window had closed, was taken, but `go1` rose 0.28 ns after it instead of 0.90 ns, because the four long-channel stages that delay `go1` had not fallen back, and the window closed 1.37 ns after the edge instead of 2.27 ns (the wordline pulse shrank to 0.47 ns in a run by hand of the same block).
The wordline still rose, but an early `go1` leaves no time for `kill1`, so port 0 could lose a same-word collision in that cycle.
The search therefore requires the second window to close, and port 1's `go1` to rise, within 2% of the first write's delays, and the wordline to peak at least 95% as high.
At `tt` it settled on 1.646 ns for port 0 and 2.679 ns for port 1 (resolution 0.080 and 0.057 ns), since `go1` still rose after 0.30 ns at 2.621 ns.
At `ff` a second port 0 write 1.78 ns after the first closed its window 28 ps early (2.3%), so port 0's figure there, 1.853 ns, is set by that tolerance rather than by a lost edge.

The first macro run of the period deck at `tt` read 0 on every bit of word 15, because the operating point by a short transient (`optran` in the configuration's start-up lines) did not keep the `.ic` of the schematic cells, which came up holding 0.
A three-cell schematic deck shows the same with `optran` and keeps the `.ic` without it, while the `.ic` of the extracted core's cell in the column block does hold.
The period deck now stores every word it reads by writes first, at port 1's shortest write period.

That first run also printed no error at all while every read measure had failed, because `ptwp` was not saved and `errors` kept its starting value.
The deck now counts the read measures that succeed inside the simulated time and prints `period_errors` only when all 192 are there.

A subcircuit multiplier (`m=16`) on `rf_wrdrv` and `rf_cell` did not scale their load in ngspice here, so the write block keeps 16 separate data latches on each window, which costs about 30 s a run at `tt`.
A maximum time step of 100 ps moved the window close in the write block by 40 ps against 50 ps, so the block decks keep 50 ps.

Under the planted wordline driver fault (`tests/faults/fault_model.patch`, a patched copy run with `signoff sim signoff/regfile.toml model --corner ss`) the first write block run at the top of its search, 8.245 ns, measured no close of port 1's second window, because the block stopped 4 ns after the second edge and the weak wordline drivers stretch port 1's window to 4.62 ns.
The bench then gave no value, which the fault check cannot count as a catch.
The block now runs to two periods after the first edge, and since every period of the search is at least its window close, the second window always closes inside it.
With that change the patched copy gives every value at `ss` and misses `model_access` with 15.8 to 19.9%, while `model_periods` holds with 0 wrong bits, because the model's periods grow with the slow wordlines (`T_CYCLE` 4.158 ns, `T_WPERIOD1` 5.189 ns). The other corners were not run under the fault.
