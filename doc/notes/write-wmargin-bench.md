# Write margin bench output

The first write margin bench printed the result of its `meas` line (`vflip = ...`) beside `wm_mv = ...`, so the log held two figures in the `name = number` form. It also compared against a fixed threshold of 0.81 V, which is half the supply only at ss. The bench now takes half the supply from `.csparam vhalf={vdd/2}` and sends the `meas` output to `/dev/null`, so that `wm_mv` is the only figure printed. It also checks that the cell still holds 1 at the first sweep point (low side at the supply, both sides high) and prints no figure when it does not, which fails the row instead of reporting a hold limit.
