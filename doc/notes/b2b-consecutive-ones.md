# Consecutive reads of 1 at 300 MHz at ss

`b2b` reads all ones from words 15 and 0 in consecutive cycles, four reads in a row on port 0
(cycles 7 to 10) and six on port 1 (cycles 7 to 12), so the chopper must re-arm between two
pulses of one column at the bench's own period. At `ss` with a 3.333 ns cycle the present
chopper loses every third pulse of a run, and the bench counts 49 wrong bits
(`signoff sim build/regfile_gmin.toml b2b --corner ss -j 1 --out build/b_gmin_ss`, extracted
core and strips, a copy of `signoff/regfile.toml` without the `optran` start-up line).

| port | columns | run of ones | pulses missing |
|---|---|---|---|
| 0 | 0 to 14 | cycles 7 to 10 | cycle 9 |
| 0 | 15 | cycles 5 to 10 | cycles 7 and 10 |
| 1 | 15 | cycles 7 to 12 | cycles 9 and 12 |
| 1 | 0 to 14 | cycles 7 to 12 | cycle 9, and a pulse of 1.62 V in the read of 0 in cycle 13 |

The lowest read bitline was 98.8% of `vdd` at an edge and 82.9% during a read of 0, inside
their limits. At 5 ns at `ss`, and at both periods at `tt` (`build/b_gmin_tt`), the same
bench gives 0 wrong bits.
