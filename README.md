# rf16x16

rf16x16 is a 16-word by 16-bit register file with two write ports and two single-ended
read ports, for the integer core of a SKY130 microcontroller. It is built from
`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` only and works from 1.62 to 1.98 V
and -40 to 100 C. Reads use self-resetting CMOS, so every read pulse ends by itself and an
output chopper sets the width of each data-out pulse. Writes use input isolation, so a
write does not depend on the width of its enable pulse. When both write ports address one
word, a static comparator suppresses port 1's wordline and port 0 wins.

This revision is the first cut at the schematic level. Every block is a transistor
netlist, and the simulated macro writes and reads its patterns at all five corners. The
drawn core, the timed model, the planted faults and the datasheet are still open (see
Status).

## Block diagram

```
 clk --> rf_pgen x2 --> rwin0, rwin1 --> rf_rowdec x2 (latched) --> rwl0[15:0], rwl1[15:0] --+
 ra0, ra1 ---------------------------------^        replica row --> rdone --> rf_pgen         |
 we0, we1 --> rf_wrctl (rf_pgen x2) --> wwin0, wwin1, go1, kill1 --> rf_rowdec x2 --> wwl -----+
 wa0, wa1 --> rf_wrctl comparator (eq sampled as go1 rises)                                   v
 wd0, wd1 --> rf_wrdrv x16 x2 (latched while the window is open) --> wbl, wblb --> 16 x 16 rf_cell
 rwin0, rwin1 --> rf_rbl x16 x2 (precharge while the window is closed, keeper) --> rbl0, rbl1
                  rf_sense x16 x2 (sense inverter, chopper, driver) --> dout0, dout1
```

## Results

Every figure below comes from the schematic, since no layout is drawn yet. They were
made by `signoff run signoff/regfile.toml` at its five corners (`tt`, `ss`, `ff`, `sf`,
`fs`), the same run that `make test` makes in CI, on this revision. The range covers
every corner and every value of the row's sweep.

| figure | limit | result (schematic, all corners) | worst corner | bench |
|---|---|---|---|---|
| read access, clk to `dout` at 50% | at most 3.0 ns | 0.65 to 1.34 ns | `ss` | `access` |
| back-to-back reads at 200 MHz, wrong bits | 0 | 0 | | `b2b` |
| lowest read bitline at an edge, 200 MHz | at least 90% | 94.3 to 100% | `ff` | `b2b` |
| `dout` pulse width, `tckh` 0.4, 1.2 and 2.5 ns | 0.5 to 1.4 ns | 0.776 to 1.253 ns | `fs`, `ff` | `pulse` |
| extra wordline or `dout` pulses after an edge | 0 | 0 | | `pulse` |
| writes with `twe` of 0.4 and 3 ns, wrong bits | 0 | 0 | | `write` |
| same-word collision, bits where port 0 lost | 0 | 0 (`wwl1` peak at most 0.67% of `vdd`) | | `collide` |
| keeper droop over 20 ns, `ff` only | at most 20% | 0.0083% | `ff` | `keeper` |
| write margin, mean minus 3 sigma of 50 samples, `ss` only | at least 200 mV | 521.6 mV (mean 620 mV, sigma 32.9 mV) | `ss` | `wmargin` |
| power at 200 MHz, `tt` only | at most 5 mW | 2.99 mW | `tt` | `power` |
| checkerboard, inverse and walking one, wrong bits | 0 | 0 | | `pattern` |
| start-up, bitlines high, first write and read | 0 | 0 | | `startup` |
| stretch: reads at 300 MHz at `tt`, wrong bits and lowest bitline | 0, at least 90% | 0, 98.9% | `tt` | `b2b` |

With `tckh` of 2.5 ns the chopper's pulse is 1.17 to 1.19 ns at `ss` and 0.778 to 0.796 ns
at `ff`, a spread of about 1.5 times against the 2.1 allowed. The keeper is far from its
limit because 15 off stacks at `ff` leak only nanoamps.

One `pattern` run at `tt` (64 cycles, `signoff sim signoff/regfile.toml pattern --corner tt`
on the schematic, before the decoder's hold delay was shortened) took 11 minutes of wall
time on this machine with other simulations beside it. The macro holds 2,984 MOSFETs, and each macro run takes about
2.4 GB of memory.

## Commands

You need the sign-off tool `signoff` on the PATH, with ngspice and the SKY130 kit under
`$PDK_ROOT`. `signoff` runs every bench at every corner and judges each figure against the
locked limits. Only a last line of `SIGNOFF PASS` is signed off.

| command | what it does |
|---|---|
| `make` | runs the `pattern` bench at `tt` through `signoff sim` and prints its figures |
| `make test` | checks the committed benches against their writer, runs the tests of the project's own scripts, then `signoff run` on every configuration in `signoff/` |
| `make benches` | writes the macro benches again from `benches/make_benches.py` |

`.ci/run` installs what it needs, calls `make test`, prints `signoff/pending` and the wall
time of the run.

## Status

The verdict of `signoff run signoff/regfile.toml` on this revision is `SIGNOFF OPEN`: every
row on transistors is met at every corner on the schematic, and the two rows of the timed
model are open. Everything that is not met or not built stands in `signoff/pending`, one
row each with its reason, and CI prints that list. The parts not built yet are the drawn
core `rf_col4`, the timed SystemVerilog model with its two benches, the datasheet and the
three planted faults. The read access row is to be judged with the extracted core in the
path, which waits for the drawn core.

The CI run of this revision (`.ci/run` on a clean clone, `signoff run` with six simulations
at once on an 8-core machine) took 1,428 s of wall time and gave the figures above.

## Interface

| port | direction | function |
|---|---|---|
| `clk` | input | Rising edge starts both reads. High time 0.4 to 2.5 ns. |
| `ra0[3:0]`, `ra1[3:0]` | input | Read addresses, static. |
| `dout0[15:0]`, `dout1[15:0]` | output | A 1 is one high pulse of 0.5 to 1.4 ns, a 0 leaves the line low. Each line drives 20 fF. |
| `we0`, `we1` | input | Write-enable pulses of 0.4 to 3 ns, rising within 100 ps of `clk`. |
| `wa0[3:0]`, `wa1[3:0]` | input | Write addresses, static. |
| `wd0[15:0]`, `wd1[15:0]` | input | Write data, static. |
| `vdd`, `vss` | supply | One supply. |

Static inputs must settle 0.3 ns before the edge that uses them and be held 0.3 ns after
it. A read of a word that is written in the same cycle is undefined. There is no reset, and
the cell contents are unknown after power-up.

## Design files

| path | contents |
|---|---|
| `cells/rf_*.spice` | one leaf block a file: `rf_cell`, `rf_pgen`, `rf_rowdec`, `rf_rbl`, `rf_sense`, `rf_wrdrv`, `rf_wrctl` |
| `cells/rf_sim.spice` | the simulated macro: words 0 and 15 and column 15 real, all periphery real, other cells as loads |
| `cells/rf_column.spice` | a read column slice for block benches |
| `benches/` | plain ngspice decks; `make_benches.py` writes the macro benches |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/design_review.rst` | the findings of the plan's reviews and what covers each |
| `doc/notes/` | design failures met on the way, with cause and fix |

In the simulated macro the words other than 0 and 15 stand as loads on each line, and the
wire is 0.3 fF/um on a 5 by 5 um cell pitch. Of the 24 fF on each bitline, 9 fF couples to
each neighbouring track and 6 fF goes to ground. The tracks of a column run `rbl0 wbl0 wblb0
wblb1 wbl1 rbl1`, so a read bitline faces the other port's read bitline of the next column.
