# Metastable operating point of the window loop

With `rf_pgen` and `rf_rowdec` closed in a loop, the operating point at `sf` (1.62 V, -40 C) settled with `win` at 0.67 V, `done` at 0.64 V and `rst` at 0.87 V. The transient kept that state for 2 ns and lost the first clock edge, because ngspice adds no noise to break it. A `.nodeset` on `win` and `done` landed on the same point. With `.ic` holding `win` low, `rf_pgen` opened a spurious window 0.36 ns into the run, one row fired, and the first real edge was swallowed while that window was still open. From the second edge on, every cycle was correct. A 0.3 ns supply ramp at `sf` also opened a power-up window that overlapped the first edge at 1 ns and fired row 0 instead of row 5. A bench that needs its first edge must therefore place it a few nanoseconds after power-up, and the `startup` bench should look for a wordline pulse before the first edge.
