# Scan out late at the slow corners

The first `scanword` runs, on the first-cut scan periphery, counted 19 wrong bits at `ss`, 17
at `sf` and 17 at `ss` 100 C. At `ss` 16 of them were bits on `so`, and the other three were
the last cell's L2 at the last check and the L2 of the next word's bit 0 at two checks. The
bench samples `so` 50 ps before the next rise of scan clock A, 1.45 ns after the rise of scan
clock B with every pulse at the rule's bounds. From the `scb` pin to `so` took
1.06 ns at `tt` and 1.72 ns at `ss` for a rising `so`:

| stage, `ss` | ps |
|---|---|
| pin buffer to the global line (`scb_g`) | 338 |
| word driver to the word line | 434 |
| capture stack pulls `sob` of bit 15 low | 175 |
| weak L2 pull-up raises `so` of bit 15 | 448 |
| `so` pin buffer into 20 fF | 323 |

Both clock buffers had a fan-out of about 13 in their second stage, and the last cell's L2,
whose pull-ups are long and narrow so that the capture stacks win, carried 1.95 um of the edge
buffer's gates on each node besides the pin buffer.

The buffers were resized for a fan-out near 4 (`rf_scpin` clock stages 4/2 and 16/8 um,
`rf_scdrv` 2/1 and 7/3.5 um on scan clock A and 2/1 and 6/3 um on B), `rf_scedge` now
buffers each L2 node through a minimum stage of 0.84 um, and the first stage of the `so`
buffer is skewed (0.42 um PMOS, 0.84 um NMOS) to switch early on the slow rising node, with a
4/2 um second stage. `scb` to `so` is then 0.66 ns at `tt` and 0.99 ns at `ss`, and
`scanword` counts no wrong bit at any corner or at `ss` 100 C and `ff` -40 C.
