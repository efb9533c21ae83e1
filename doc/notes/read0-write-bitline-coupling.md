# Write bitline coupling into a read of 0

An idle write port passes `wd` straight through its open latch to `wbl`, and in the first
track order `rbl0` ran beside `wbl0` with 9 fF between them. With `wd0` falling 0.5 ns into
the read window and `rbl1` of the column to the left discharging, a read bitline that held a
0 dipped to 61.3% of `vdd` at `fs`, where the sense inverter trips at 64%, and to 57.3% at
`tt` against a trip of 51%. `dout` stayed low only because the dip was short, and no bench
moved a write bitline during a read.

The tracks now run `rbl0 vss wbl0 wbl1 vss wblb1 wblb0 vss rbl1`, so each read bitline has
a supply track on its inner side, and the macro's wire loads follow that order. The 14T cell
keeps the rule with `rbl0 vss wbl0 wbl1 vss rbl2 vss wblb1 wblb0 vss rbl1`, where `rbl2` has a
supply track on both sides and couples to the write bitlines by under 0.003 fF a cell. `b2b` gained
four cycles that read 0s beside falling read bitlines while the write bitlines of the same
columns move, once from a write to other words and twice from idle ports whose `wd` falls
0.5 ns into the window. It prints the lowest read bitline during any read of 0
(`rbl_read0_min_pct`). On the schematic with the estimated loads, before the core was
extracted, the lowest was 80.5% at `fs` (`signoff sim signoff/regfile.toml b2b --corner fs
--schematic`), on `rbl0` of column 15 beside the falling `rbl1` of column 14.
