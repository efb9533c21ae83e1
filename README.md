# rf16x16

rf16x16 is a 16-word by 16-bit register file with two write ports and three single-ended
read ports, for the integer core of a SKY130 microcontroller. It is built from
`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` only and works from 1.62 to 1.98 V
and -40 to 100 C. Reads use self-resetting CMOS, so every read pulse ends by itself and an
output chopper sets the width of each data-out pulse. Writes use input isolation, so a
write does not depend on the width of its enable pulse. When both write ports address one
word, a static comparator suppresses port 1's wordline and port 0 wins.
Every cell also holds a scan latch, so that a tester can shift any pattern into the array
through `si` and read the whole array out through `so`, with the two scan clocks `sca` and
`scb` of a level-sensitive scan design.

Every block is a transistor netlist. The far end of the critical read path, words 12 to 15
of column 15 with read port 0's precharge, keeper and sense stage, is drawn in Magic as the
core `rf_col4`, and the read port strip inside it is also a cell of its own, `rf_read`. The
simulated macro runs the extracted core in column 15 and the extracted strip on every other
read port, and takes the wire load of every other cell from the extraction of the drawn bit
cell. A timed SystemVerilog model, `model/rf16x16.sv`, takes its delays per corner from
block simulations, and `doc/datasheet.md` is the user's datasheet with the pins, timing
rules and characterised figures.

## Block diagram

```
 clk --> rf_pgen x3 --> rwin0..2 --> rf_rowdec x3 (latched) --> rwl0[15:0], rwl1[15:0], rwl2[15:0] --+
 ra0, ra1, ra2 -----------------------^      replica row --> rdone --> rf_pgen                         |
 we0, we1 --> rf_wrctl (rf_pgen x2) --> wwin0, wwin1, go1, kill1 --> rf_rowdec x2 --> wwl --------------+
 wa0, wa1 --> rf_wrctl comparator (eq sampled as go1 rises)                                            v
 wd0, wd1 --> rf_wrdrv x16 x2 (latched while the window is open) --> wbl, wblb --> 16 x 16 rf_cell (26T)
 rwin0..2 --> rf_read x16 x3: rf_rbl (precharge while the window is closed, keeper) --> rbl0, rbl1, rbl2
                              rf_sense (sense inverter, chopper, driver) --> dout0, dout1, dout2
 sca, scb --> rf_scpin --> sca_g, scb_g --> rf_scdrv x16 --> sca, scb of each word --> L1 <- L2 of the cell before, L2 <- L1
 si --> rf_scpin --> bit 0 .. bit 15 of word 0 --> rf_scedge --> bit 0 .. bit 15 of word 1 --> ... word 15 --> rf_scpin --> so
```

Every cell is also a stage of a level-sensitive scan chain: its storage pair is the L1 latch,
an L2 latch sits beside it, `scb` copies L1 into L2 and `sca` copies the L2 of the cell
before into L1.

Every rising edge of `clk` starts all three read ports, since there is no read enable.

## Results

The figures below were made by the CI run of commit c15bd9f (`.ci/run` on a clean clone with an
empty HOME, which runs `make test`, so `signoff run` on `signoff/rf_col4.toml` and
`signoff/regfile.toml`). In the macro benches the drawn core `rf_col4` in column 15 and the
read port strip `rf_read` on every other read port are their extracted netlists (capacitance
only), and every other block is its schematic with the extracted per-cell loads of the 26T
bit cell. signoff labels these rows "met on the schematic" because the decoders, write
control and cells outside the core stay schematic. The range covers every corner, every value
of the row's sweep and all three read ports.

| figure | limit | result | worst point | netlist | bench |
|---|---|---|---|---|---|
| read access, clk to `dout` at 50%, ports 0, 1 and 2 | at most 3.0 ns | 0.879 to 1.791 ns | `ss`, port 1 | extracted core and strips | `access` |
| port 2's access as a share of the slower of ports 0 and 1 (project row) | at most 105% | 94.5 to 95.7% | `ff` | extracted core and strips | `access` |
| back-to-back reads at 200 MHz on all three ports, ones from the same bits in consecutive cycles, wrong bits | 0 | 0 | | extracted core and strips | `b2b` |
| lowest read bitline at an edge, 200 MHz | at least 90% | 97.8 to 99.6% | `sf` | extracted core and strips | `b2b` |
| lowest read bitline during a read of 0, 200 MHz (project row) | at least 75% | 83.2 to 87.2% | `sf` | extracted core and strips | `b2b` |
| `dout` pulse width, `tckh` 0.4, 1.2 and 2.5 ns | 0.5 to 1.4 ns | 0.664 to 1.144 ns | `ff` | extracted core and strips | `pulse` |
| `dout` pulse width at `ss`, 100 C (project row) | 0.5 to 1.4 ns | 1.272 to 1.309 ns | `tckh` 2.5 ns | extracted core and strips | `pulse` |
| `dout` pulse width at `ff`, -40 C (project row) | 0.5 to 1.4 ns | 0.571 to 0.581 ns | `tckh` 0.4 ns | extracted core and strips | `pulse` |
| extra wordline or `dout` pulses after an edge | 0 | 0 | | extracted core and strips | `pulse` |
| writes with `twe` of 0.4 and 3 ns, wrong cells after each cycle | 0 | 0 | | extracted core, write-path block | `write` |
| same-word collision, cells where port 0 lost | 0 | 0 | | extracted core, write-path block | `collide` |
| writes with 0.2 ns data setup and hold, wrong bits (project row) | 0 | 0 | | schematic | `wsetup` |
| keeper droop over 20 ns, `ff` only | at most 20% | 0.0064% | `ff` | schematic | `keeper` |
| write margin, mean minus 3 sigma of 50 samples, `ss` only | at least 200 mV | 521.6 mV | `ss` | schematic | `wmargin` |
| power at 200 MHz, two reads and one write, port 2 on a word of zeros, `tt` only | at most 5 mW | 4.72 mW | `tt` | extracted core and strips | `power` |
| stretch: power with three reads of changing data and one write, `tt` only | at most 5 mW | 5.81 mW (missed) | `tt` | extracted core and strips | `power` |
| checkerboard, inverse and walking one through both write and all three read ports, wrong bits | 0 | 0 | | extracted core and strips | `pattern` |
| start-up, idle levels, wordlines before the first edge, first write and read | 0 | 0 | | extracted core and strips | `startup` |
| stretch: reads at 300 MHz at `tt`, wrong bits and lowest bitline | 0, at least 90% | 0, 99.7% | | extracted core and strips | `b2b` |
| scan: checkerboard and walking one through a word and `so`, and a capture alone, at the rules' bounds, every corner, `ss` 100 C and `ff` -40 C, wrong L1, L2 and `so` bits (project rows) | 0 | 0 | | schematic | `scanword` |
| scan on the macro: a written word captured and shifted out on `so` while another is shifted in and read on all three ports, `tt` (project row) | 0 | 0 | | extracted core and strips | `scan` |
| scan write margin, mean minus 3 sigma of 30 samples, `ss` and `fs` at -40 and 100 C (project row) | at least 200 mV | 372.3 to 627.6 mV | `fs` 100 C | schematic | `smargin` |
| capture margin, mean minus 3 sigma of 30 samples, `ss` and `fs` at -40 and 100 C (project row) | at least 200 mV | 252.6 to 602.2 mV | `fs` 100 C | schematic | `smargin` |
| core alone: `dout` pulse width over 20 supply, temperature and process points | 0.5 to 1.4 ns | 0.587 to 1.286 ns | `ff`, 1.98 V, -40 C | extracted core | `col4` |
| core alone: five reads of a stored 1 back to back at 5 ns over the 20 points, each pulse (project row) | 0.5 to 1.4 ns, 5 pulses | 0.594 to 1.291 ns, 5 pulses | `ff`, 1.98 V, -40 C | extracted core | `rearm` |
| core alone: largest deviation of a re-armed pulse from the first, 5 ns, 20 points (project row) | at most 10% | 0.074% | | extracted core | `rearm` |
| core alone: five reads back to back at 3.333 ns at every corner (project row) | 0.5 to 1.4 ns, 5 pulses | 0.679 to 1.147 ns, 5 pulses | `ff` | extracted core | `rearm` |
| core alone: first pulse after idle, 30 mismatch samples at `ss` 1.62 V 100 C, every sample and mean plus 3 sigma (project rows) | 0.5 to 1.4 ns | 1.271 to 1.311 ns, 1.324 ns | | extracted core | `first` |
| core alone: first pulse after idle, 30 mismatch samples at `ff` 1.98 V -40 C, every sample and mean minus 3 sigma (project rows) | 0.5 to 1.4 ns | 0.570 to 0.599 ns, 0.564 ns | | extracted core | `first` |
| model's read access against the transistor read path, every port | within 15% | 0.99 to 10.84% | `sf`, port 0 | model, extracted core and strips | `model` |
| reads of a 1 on every read port at the model's `T_CYCLE` and port 1 writes at its `T_WPERIOD1`, wrong bits (project row) | 0 | 0 | | extracted core and strips | `periods` |
| model over the whole array, scan chain included, failed checks | 0 | 0 | | model | `modeltb` |

The model is slower than the transistors at every corner, most on port 0, because its column
delay is taken with the next column's read bitline quiet while the `access` bench reads all
ones (see the datasheet). Port 2 is the fastest port on transistors, 4.3 to 5.5% ahead of the
slower of ports 0 and 1, because `rbl1` of column 15 has a grounded guard track on its outer
side while `rbl2` runs between two supply tracks (`doc/notes/access-port2-share.md`).

The core's configuration `signoff/rf_col4.toml` ends in `SIGNOFF PASS`: `rf_cell`, `rf_read`
and `rf_col4` have no DRC error in KLayout's and Magic's rules, match their schematics and
give the netlists above with the 26T cell. The chopper's timing node recharges from the end of each pulse, and
an arm node keeps the pulse latch from setting again until the read bitline has been
precharged, so reads of a stored 1 in consecutive cycles give equal pulses
(`doc/notes/sense-rearm-edge.md`). Over the 20 points the extracted core stays inside the
design target of 0.53 to 1.33 ns. The schematic of the strip was not run over the 20
points.

The write margin stays far above its limit. The planted pull-up slip of
`tests/faults/fault_circuit.patch` moved it to 171.4 mV in CI's fault run at `ss` (50
samples), which finds the row failing. The planted capture slip of
`tests/faults/fault_scan.patch` gates the capture stack of `sob` with `qb`. The keeper is far
from its limit because 15 off stacks at `ff` leak only nanoamps.

## Layout

![rf_col4 layout](doc/rf_col4.png)

`layout/rf_col4.tcl` draws the core in one Magic script from the kit's device generators
under the ordinary logic rules, and writes `build/gds/rf_cell.gds`, `rf_read.gds` and
`rf_col4.gds`. The bit cell's storage part is mirrored about its centre line, so the two
halves of the cross-coupled pair match, and the four words abut by mirroring, so that
neighbouring words share a vss rail. The read port strip lies below the cells, with the
chopper's delay element directly below its pulse latch and the timing capacitor at the
bottom. The picture shows diffusion (green), poly (red), local interconnect and metal1
(blue), metal2 (magenta) and metal3 (orange).

| item | drawn | plan |
|---|---|---|
| bit cell pitch | 6.16 by 9.05 um (55.7 um2) | at most 45 um2 (missed, `scan_cell_area` in `signoff/pending`) |
| `rf_cell` | 60.8 um2 with rail and well overhang | |
| `rf_read` | 162.6 um2 | |
| `rf_col4` | 393.1 um2 | |
| read bitline wire, one cell | 1.56 fF (`rbl0`), 1.59 fF (`rbl1`), 1.65 fF (`rbl2`) | |

The bit cell has 26 transistors. The storage part is the 14T cell as before, 5.22 um tall up
to its vdd rail. Port 2's read stack shares the source of the right-hand pull-down in the
storage row, its gate on `q` joins the cross-coupling poly, and its wordline `rwl2` runs on
metal1 between `wwl0` and the `vdd` rail. The scan latch sits in a band of 3.83 um above the
vdd rail, which the mirrored word above shares through its vss rail. The L2 pull-ups stand in
the storage pull-up row beside the storage pair, and their gates run up across the vdd rail
into the L2 pull-downs of the first band row, beside the two scan write stacks. `q` and `qb`
rise straight from the storage nodes into the ends of the scan write stacks, and reach the
capture stacks of the second band row on poly. `si` and `sib` enter on metal1 at the left
edge below the first row, where `so` and `sob` leave the cell on the right, so the cells of a
word abut with no wiring between them. `sca` runs on metal1 between the band rows and `scb`
above the second row. Why the band needs two rows is in `doc/notes/scan-cell-area.md`.

The metal2 tracks of a column run `rbl0 vss wbl0 wbl1 vss rbl2 vss wblb1 wblb0 vss rbl1`, so a
supply track lies between each read bitline and any write bitline, `rbl2` has a supply track
on both sides, and `rbl0` and `rbl1` face the other outer read bitline of the next column.
The taller cell lengthens every metal2 track, so each cell now adds about 60% more wire to
every bitline than the 14T cell did. The wordlines run on metal1. Through the strip the six
tracks other than `rbl0` change to metal3. The metal3 pitch is wider than that of the write
bitline pairs, so `wbl0` and `wblb0` step out by 0.46 um and `rbl1` by 0.08 um, and their
lower ends lie that much further out than their upper ones.

With the 26T cell, `signoff run signoff/rf_col4.toml` ends in `SIGNOFF PASS`, and the
cell-level benches were run again on the schematic through `signoff sim` (not in CI):

| bench | point | result | limit |
|---|---|---|---|
| `wmargin`, mean minus 3 sigma of 50 samples | `ss` | 521.6 mV | at least 200 mV |
| `wmargin`, mean minus 3 sigma of 50 samples | `fs`, 1.62 V, -40 C | 439.6 mV | at least 200 mV |
| `smargin`, scan write, mean minus 3 sigma of 30 samples | `ss` and `fs` at -40 and 100 C | 372.3 mV at `fs` 100 C | at least 200 mV |
| `smargin`, capture, mean minus 3 sigma of 30 samples | `ss` and `fs` at -40 and 100 C | 252.6 mV at `fs` 100 C | at least 200 mV |
| `scanword`, wrong bits | every corner at its own temperature, -40 and 100 C | 0 | 0 |
| `wsetup`, wrong bits at 0.2 ns setup and hold | every corner, and `ss` and `ff` at -40 and 100 C | 0 | 0 |
| `keeper`, droop over 20 ns | `ff` | 0.0058% | at most 20% |

The write margin is a DC figure of the storage pair and its access devices, which the scan
devices leave alone (each adds an off junction to `q` or `qb`), so it is unchanged.

## Commands

You need the sign-off tool `signoff` on the PATH, with ngspice, Magic, Netgen, KLayout and
Icarus Verilog, and the SKY130 kit under `$PDK_ROOT`. `signoff` runs every bench at every corner and judges
each figure against the locked limits. Only a last line of `SIGNOFF PASS` is signed off.

| command | what it does |
|---|---|
| `make` | draws and extracts the core, then runs the `pattern` bench at `tt` through `signoff sim` |
| `make test` | checks the committed benches against their writer, draws and extracts the core, runs the tests of the project's own scripts, then `signoff run` on `signoff/rf_col4.toml` and `signoff/regfile.toml` |
| `make layout` | runs `layout/rf_col4.tcl` in Magic |
| `make extract` | matches and extracts the drawn cells into `build/extracted/` |
| `make picture` | renders `doc/rf_col4.png` from the built GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make benches` | writes the macro benches again from `benches/make_benches.py` and the scan word bench from `benches/make_scan.py` |
| `make model` | runs the model's own testbench `model/modeltb.sv` in Icarus |
| `make model-timing` | writes `model/timing/CORNER.svh` from the model and period bench runs of the last `make test` |
| `make plots` | draws `doc/access_corners.png` and `doc/read_column.png` from the same runs, and installs matplotlib from PyPI first if it is missing |
| `make stretch` | runs `b2b` at 300 MHz at `ss`, `ff`, `sf` and `fs`, where no row gates it (results in `build/stretch/`) |
| `make cost` | tabulates the simulation time of the last `make test` per bench (`benches/cost.py`) |
| `make crossed` | runs each block's shortest bench at the supply, temperature and wire points that the five corners leave out (`benches/crossed.sh`, results in `build/crossed/`) |

`make test` runs as many simulations at once as both the cores and the memory allow, at
4.6 GB a run (each macro run with the scan chain holds about 4.3 GB). `.ci/run` installs Netgen,
KLayout and Icarus Verilog from Debian if they are missing, calls `make test`, prints
`signoff/pending`, and ends with the wall time and the CPU time of the whole run. Debian 13
packages no Magic, so Magic must already be on the PATH, and `.ci/run` stops with a message
if it is not.

## Status

In that CI run both `signoff/rf_col4.toml` and `signoff/regfile.toml` end in `SIGNOFF PASS`.
Every row of the specification holds on all three read ports at every corner, with the
redrawn core extracted, the scan chain in every real cell and `sca` and `scb` low, and every
planted fault is caught. Every cell is a stage of the scan chain, and the scan rows hold at
their corners. Three items stay open in `signoff/pending`, which CI prints: the sign-off's cost
(below), the area of the drawn scan cell (55.7 um2 against 45 um2,
`doc/notes/scan-cell-area.md`) and the whole macro's layout, which is not built yet. The
stretch row for three reads of changing data misses 5 mW, because every `clk` edge starts all
three ports and a third read of changing data costs about 5 pJ a cycle
(`doc/notes/power-three-reads.md`). It stays a stretch row until the read energy is cut.

Four faults are planted: a missing bitline via in the bit cell's layout (`lvs` of
`signoff/rf_col4.toml`), the pull-up width slip in `rf_cell` (`write_margin`), the capture
stack gated by the wrong storage node (`scan_word`), and wordline driver PMOS typed 0.42 um
instead of 6 um in `rf_rowdec` (`tests/faults/fault_model.patch`, `model_access`). With that
slip the model misses the cost of the slow wordline edge. In CI's fault run `model_access`
missed at four corners: by 15.1, 19.1 and 15.8% at `tt`, `ss` and `fs`, and at `sf` the
`access` deck inside the model bench read 3 bits wrong, which the bench counts as a 100% error
for every read (`doc/notes/model-fault-wrong-read.md`). At `ff` it stayed at 11.2%. In the CI
run of c15bd9f the capture slip made `scanword` count 87 to 103 wrong bits over the five
corners.

The model's shortest read period `T_CYCLE`, write times `T_WRITE0` and `T_WRITE1` and shortest
write periods `T_WPERIOD0` and `T_WPERIOD1` come from block simulations at each corner in the
`periods` bench (`model/period_bench.py`), which then reads a stored 1 on every read port at
`T_CYCLE` and writes on port 1 at `T_WPERIOD1` on the macro (row `model_periods`). The `model`
bench runs only the row and column blocks, the `access` deck and the model, so the planted
wordline fault reruns only those. `model/timing/CORNER.svh` holds the values of that CI run.
The period run read every bit right at every corner. In the CI run of 077cc52 it had counted
two wrong bits at `fs`, which were the falling end of the last read's pulse, still above 20%
of `vdd` 0.3 ns after the next edge, taken by the deck as the next read's data
(`doc/notes/period-read0-fs.md`). Each read's window in that deck now opens at half the
model's read access after its edge.

Reads at 300 MHz are gated by no row at the corners other than `tt`, so they run as `make
stretch` rather than in CI. `make stretch` on commit 7b2ff75 (whose netlists and decks are
those of 077cc52), extracted core and strips, read every bit right at `ss`, `ff`, `sf` and
`fs`, with the lowest read bitline at an edge at 98.3% (`ss`) and the lowest during a read of
0 at 81.1% (`sf`). At `tt` CI gave 0 wrong bits and 99.6%.

Each block's shortest bench and the model bench were run outside CI at the supply and
temperature points that the five corners leave out, and the wire-dependent macro benches
with the wire capacitance 20% light at `ss` and 20% heavy at `ff` (`make crossed`), on the
two-port revision before the chopper's re-arm was changed. That sweep has not been repeated
with the present chopper, the third port or the scan cell. The pulse over the whole box is held in CI by
`col4` and `rearm` on the core and by the project rows at `ss` 100 C and `ff` -40 C on the
macro, and the write margin at `fs` 1.62 V -40 C is under Layout with the cell's other benches.
`doc/design_review.rst` lists the points and the worst result of each bench.

## Sign-off cost

CI must finish within 30 minutes on 8 cores, and within its two hours on a machine of 2 cores,
where the CPU time bounds the run, so the budget is 12,000 CPU-s. The CI run of c15bd9f took
4,955 s of wall time and 21,569 CPU-s (user) on 8 cores with 5 simulations at once. The run of
5894354 just before it ran the same netlists and decks (it differs in the model bench's
handling of a wrong transistor read and in the model's defaults) and took 3,564 s and 14,965
CPU-s. Every bench took 40 to 50% longer in the later run, so this machine's speed varies by
that much from one run to the next. The last CI run without the scan chain, b9a34bc, took
2,841 s and 14,765 CPU-s. Both budgets are still missed (`ci_wall_time` in `signoff/pending`).
The table below is `make cost` on the run of c15bd9f. Each simulation is one thread, so its
time from deck to last log line is its CPU time.

| configuration | bench | runs | seconds |
|---|---|---|---|
| regfile | pattern | 5 | 6,799 |
| regfile | periods | 80 | 2,970 |
| regfile | pulse | 19 | 2,185 |
| regfile | b2b | 6 | 1,933 |
| regfile | write | 10 | 1,402 |
| regfile | startup | 5 | 1,131 |
| regfile | collide | 10 | 1,112 |
| regfile | model | 15 | 737 |
| regfile | fault wordline_driver_slip | 15 | 635 |
| regfile | fault capture_gate_slip | 5 | 501 |
| regfile | access | 5 | 488 |
| regfile | power | 1 | 468 |
| regfile | scanword | 7 | 461 |
| regfile | scan | 1 | 350 |
| regfile | fault pullup_width_slip | 50 | 308 |
| regfile | smargin | 120 | 154 |
| regfile | wsetup | 5 | 153 |
| regfile | wmargin | 50 | 117 |
| rf_col4 | first | 60 | 58 |
| rf_col4 | rearm | 25 | 46 |
| rf_col4 | col4 | 20 | 34 |
| regfile | keeper | 1 | 2 |
| all | | 515 | 22,042 |

The scan chain adds the `scan` run on the macro (350 CPU-s), `scanword` at seven points with its
fault (969 CPU-s) and `smargin` (154 CPU-s), and about 800 MOSFETs and 0.6 GB to every macro
run, which now holds about 4.3 GB, so `make test` runs five simulations at once.

The cuts so far, each compared in its note with the figures before it:

- One `.ic` a loop and 200 direct-solve iterations, then presets by switch instead of `.ic`.
  A switch costs nothing in the operating point, which now takes about 5 s a run instead of
  up to 183 s (`doc/notes/operating-point-ic-cost.md`).
- `write` and `collide` run on the write-path block `cells/rf_wpath.spice` (2,070 MOSFETs,
  1.7 GB a run) and judge `q` and `qb` of every real cell after each cycle, with a largest
  step of 30 ps that keeps the self-timed wordline edges within 15 ps of a converged run
  (`doc/notes/write-path-block.md`). The two benches took 7,554 CPU-s before.
- The 300 MHz reads at the four corners other than `tt` moved to `make stretch`.
- The period searches and the period macro run form the `periods` bench, so the planted model
  fault reruns only the characterisation and `access` runs.

A three-port macro run costs about 1.3 times a two-port run for the same steps, in line with
its devices, but each held about 3.6 GB and its device evaluation is bound by memory traffic,
so six runs at once slow each other down (`doc/notes/macro-run-cost.md`). Gear integration
and a largest step of 300 ps did not help. `pattern` is now the largest item, 48 cycles on
the full macro at five corners, and its slowest run also sets a floor under the wall time. The cuts still open are a smaller memory footprint a run and the pulse and
start-up checks on a read-path block.

## Interface

The pins, the timing rules and the characterised figures per corner are in
`doc/datasheet.md`.

## Design files

| path | contents |
|---|---|
| `cells/rf_*.spice` | one leaf block a file: `rf_cell`, `rf_pgen`, `rf_rowdec`, `rf_rbl`, `rf_sense`, `rf_wrdrv`, `rf_wrctl`, and the scan periphery `rf_scpin` (pin buffers), `rf_scdrv` (one word's scan clock drivers) and `rf_scedge` (the step from one word to the next) |
| `cells/rf_read.spice`, `cells/rf_col4.spice` | the drawn read port strip (`rf_rbl` and `rf_sense`) and the drawn core (four `rf_cell` and one `rf_read`'s blocks) |
| `cells/rf_sim.spice` | the simulated macro: words 0 and 15 and column 15 real, all periphery real, other cells as loads |
| `cells/rf_wpath.spice` | the write-path block of the `write` and `collide` benches: the write side of `rf_sim` with its real cells, read lines held at their idle levels |
| `cells/rf_column.spice` | a read column slice for the `keeper` bench |
| `layout/` | the Magic script of the core and the script of its picture |
| `benches/` | plain ngspice decks; `make_benches.py` writes the macro benches (`scan.sp` among them); `make_scan.py` writes the scan word block bench `scanword.sp` from the table `scanword.schedule`; `smargin.sp` holds the scan margins; `col4.sp`, `rearm.sp` and `first.sp` run the drawn core alone; `crossed.sh` runs the crossed-corner sweep |
| `model/` | the timed model `rf16x16.sv`, its testbench `modeltb.sv`, the model bench (`model_bench.py` with the block decks `char_row.sp` and `char_column.sp` and `access_tb.sv`), the period bench (`period_bench.py` with `char_cycle.sp`, `char_write.sp` and the macro period deck written by `periods.py`), and the per-corner timing in `timing/`, written by `collect_timing.py` |
| `doc/datasheet.md` | the datasheet |
| `signoff/` | the two sign-off configurations, their locked limits and the pending list |
| `tests/` | tests of the bench writer and its measurements, of the per-cell loads and of paths; `tests/faults/` holds the planted faults |
| `doc/design_review.rst` | the findings of the plan's reviews and what covers each |
| `doc/notes/` | design failures met on the way, with cause and fix |

In the simulated macro the scan chain runs through every real cell, and the scan input of a
real cell whose predecessor is not simulated (column 15 of words 1 to 14) is a macro port,
`sxi` and `sxib`, that the bench drives through kit inverters. Every cell other than words 0
and 15 and column 15 stands as a load on each of its lines: its access junctions as one off device a line, its gates as
capacitance on the wordlines, and its wire as the per-cell capacitance of the drawn bit
cell, typed into `cells/rf_sim.spice` from the extraction and checked against it within
10% by `tests/test_loads.py`. The coupling of a read bitline to the next column's read
bitline, 0.66 fF a cell, comes from a Magic extraction of two abutted cells
(`doc/notes/read0-next-column-coupling.md`); `tests/test_loads.py` does not check it. The macro benches preset cells and
chopper latches inside the drawn cells by their extracted net names (`xw15_q`,
`xsense0_p`), so they run on the extracted core and strip, not on the schematic. Each preset
is a switch to a rail that is closed through the operating point and open from 10 ps.
