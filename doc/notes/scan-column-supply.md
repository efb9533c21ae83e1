# Column 15 without a supply

The first macro runs with the scan chain read nothing from column 15: every node of the
column, bitlines and cells alike, sat at 0 V. The scan ports had taken the `rf_sim_column15`
instance line to 189 nodes. ngspice reads every node from the 100th of an instance line as
an expression, so the `vdd` near the end of the line was taken for the parameter `vdd` and
the column's supply went to a node of that value. The benches already name the macro's supply
`supply` for the same reason.

`rf_sim_column15` now takes `vdd` and `vss` as its first two ports.
