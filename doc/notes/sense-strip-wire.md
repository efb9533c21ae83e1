# Chopper pulse too wide on the drawn core

On the extracted `rf_col4` core the `dout` pulse of `benches/col4.sp` ran from 0.759 to 1.845 ns, with 12 of the 40 widths past the 1.4 ns limit (worst ss, 1.62 V, 100 C), while the `rf_sense` schematic gave 0.542 to 1.286 ns.
The strip wiring is the cause.
It put 5.5 fF on `p`, 5.4 fF on `pb`, 4.7 fF on `db`, 4.3 fF on `c`, 2.6 fF on `d` and 6.9 fF on `kfb0` against gate inputs near 1 fF, and at tt, 1.62 V, 100 C it added 0.15 ns to the discharge of `c` and 0.28 ns to the gates from `c` to `dout`.

The chopper now drives its strip wiring with wider devices, and the delay element is twice its first size, so the wire on `c` is a smaller share of its load.

| Device | Before (um) | Now (um) |
|---|---|---|
| `xo_p1`, `xp_p` | 0.84 | 2.52 |
| `xo_p2`, `xo_p3` | 0.42 | 1.26 |
| `xd_r` | 0.42/0.8 | 0.84/0.8 |
| `xd_c` | 1.93/1.93 | 4.5/1.93 |
| `xd1_p` | 1.0 | 3.0 |
| `xd2_n` | 0.42 | 0.84 |

The delay element rows of `layout/rf_col4.tcl` now follow the device table, so the strip is 5.7 um taller and the core grows from 221.8 to 247.8 um2.
Over the 20 points the pulse runs from 0.618 to 1.388 ns on the extracted core and from 0.507 to 1.115 ns on the schematic.
The two still differ by about 22%, so the design target of 0.53 to 1.33 ns on both is not met, and the margins to the limits are 7 ps (schematic, ff, 1.98 V, -40 C) and 12 ps (extracted, ss, 1.62 V, 100 C).

The larger capacitor is not fully recharged within a 5 ns cycle at 1.62 V and -40 C, so the second pulse of the bench is up to 12% shorter than the first (1.081 against 1.225 ns, extracted, ss).
Widening the re-arm pair and `xd2_p` to 1.5 um removes that difference, but their extra load on `p`, `c` and `d` lengthens the extracted pulse to 1.424 ns at ss, 1.62 V, 100 C, so they stay at 0.84 um.
Closing the remaining gap needs shorter wiring on `c`, `d` and `db`, most simply by drawing the delay element beside the pulse latch instead of at the far end of the strip.

Extracted figures are from `signoff sim signoff/rf_col4.toml col4 --corner C` for the five corners.
`signoff sim ... --schematic` stops on the bench's `.ic` lines, which name the flat extracted nodes, so the schematic figures come from the same decks run on a flattened schematic of the core.

A second pass shortened the chopper nets in the strip. The delay element is now drawn
directly below the pulse latch with the capacitor `xd_c` last, below the PMOS row, so `p`,
`kfb` and `db` no longer run past it. The detector's gate is contacted below the PMOS row,
so `d` stays between the two rows and needs no metal2 jumper, and `kfb` runs between `p`
and `pb`, which swing in opposite directions.

| net | wiring before (fF) | wiring after (fF) |
|---|---|---|
| `c` | 5.5 | 4.5 |
| `d` | 3.3 | 1.8 |
| `db` | 5.7 | 4.3 |
| `p` | 6.1 | 5.1 |
| `kfb` | 7.5 | 6.5 |
| `pb` | 5.5 | 5.6 |

With `xd_c` widened from 4.5 to 4.7 um, the pulse now runs from 0.609 to 1.354 ns on the
extracted core and from 0.512 to 1.150 ns on the schematic over the 20 points, so the
target of 0.53 to 1.33 ns is still not met on both. A wider `xd_c` lengthens the slow
corners about twice as much as the fast ones, so it cannot close the target alone. The
remaining extracted excess, about 0.21 ns at ss, 1.62 V, 100 C, is chopper wiring spread
over `c`, `p`, `d`, `db` and `pb`.

Because the schematic and the drawn strip differ this much, the strip is drawn as a cell of
its own, `rf_read`, and every read port of the macro simulates its extraction. A macro
`pulse` run at `ff`, 1.98 V, -40 C with the 31 other read ports still schematic had given
0.488 ns on read port 1 of column 15, under the 0.5 ns limit, against about 0.62 ns on the
drawn port 0.
