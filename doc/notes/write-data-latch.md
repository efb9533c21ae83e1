# Write data latch setup at the slow corners

The write data latch in `rf_wrdrv` failed writes of 0 over a stored 1 with the data valid from 0.2 ns before to 0.2 ns after the enable. In `benches/wsetup.sp` (`signoff sim signoff/regfile.toml wsetup --corner ss`, and the same at `sf`) the first latch gave 2 wrong writes of 8 at `ss` and `sf`, and 1 at `ss` and `sf` at 100 C. The other points passed.

The hold loop of the latch was closed through `wbl`. With the 0.4 um PMOS data devices, `db` rose 384 ps after `wd` at `ss`, only 108 ps before the window closed the latch, and `wbl` had not yet swung. The hold loop then pulled `db` back to the old value 277 ps after the enable.

The loop is now closed by a small inverter on `db` itself, so only `db` has to settle before the window closes. The input stage has minimum-length devices, with the PMOS pair widened to 1.26 um to match the rise and fall of `db`. Because the window closes the latch 0.27 ns after the enable at `ss`, the data still needs delay for hold. It passes a pair of 0.25 um inverters first.

| latch variant | 0.15 ns setup and hold | 0.10 ns setup and hold |
|---|---|---|
| local loop, no delay pair | hold fails at `ss` | not run |
| local loop, minimum-length pair | passes at `ss`, `sf` and `fs`, 30 ps of hold margin at `sf` | hold fails at `ss`, `sf` and `fs` |
| local loop, 0.25 um pair (kept) | passes at `ss`, `sf` and `fs` | hold fails at `ss`, setup fails at `fs` |

With the kept latch, `wsetup` gives no errors at the five corners, at `ss` and `sf` at 100 C, and at `ff` and `fs` at -40 C. It also gives none at `ss` and `sf` with 0.15 ns setup and hold (`--at tsu=1.5e-10 --at thold=1.5e-10`).
