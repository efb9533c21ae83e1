# rf16x16 datasheet

rf16x16 is a 16-word by 16-bit register file with two write ports and three single-ended
read ports, for the integer core of a SKY130 microcontroller. It uses only
`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` and works from 1.62 to 1.98 V and
-40 to 100 C. Reads are self-resetting: a rising `clk` starts all three read ports, each read
ends by itself, and each data-out line carries a 1 as one pulse of fixed width. Writes are
input-isolated: the rising edge of `we0` or `we1` starts a write that completes whatever
the width of the enable pulse.
Every cell is also a stage of a level-sensitive scan chain with its own pins (`sca`, `scb`,
`si`, `so`), described under Scan.

## Pins

| pin | direction | function |
|---|---|---|
| `clk` | input | Rising edge starts a read on all three read ports. |
| `ra0[3:0]`, `ra1[3:0]`, `ra2[3:0]` | input | Read addresses of ports 0, 1 and 2. |
| `dout0[15:0]`, `dout1[15:0]`, `dout2[15:0]` | output | Read data. A 1 is one high pulse, a 0 leaves the line low. Lines are low when idle. Each line drives 20 fF. |
| `we0`, `we1` | input | Write enables. The rising edge starts that port's write. |
| `wa0[3:0]`, `wa1[3:0]` | input | Write addresses. |
| `wd0[15:0]`, `wd1[15:0]` | input | Write data. |
| `sca`, `scb` | input | Scan clocks A and B. Low in normal operation. |
| `si` | input | Scan data in. |
| `so` | output | Scan data out, driving 20 fF. |
| `vdd`, `vss` | supply | One supply, 1.62 to 1.98 V. |

## Operation

A read starts on every rising edge of `clk`. Each port latches its address, fires one
wordline, and every bit of the word that holds a 1 gives one pulse on its `dout` line
about 1.1 ns after the edge at typical. The receiving logic must capture `dout` as a
pulse, for example with a set-reset latch or a flop clocked by a delayed `clk`. Because
the pulse width is set inside the macro, a long or short `clk` high time (within the rules
below) gives the same pulse.

![one read of port 0 in the column block at tt](read_column.png)

The figure shows a read of a stored 1 on port 0 of the extracted core at `tt`, from the
column block of the model bench in the CI run of c15bd9f.
The window `win0` turns the precharge off, the wordline `rwl0` rises, the read bitline
`rbl0` falls, and the sense stage fires a 0.85 ns pulse on `dout0` while the wordline is
still high. In this block the wordline is held for 2 ns, longer than in the macro, to show
that the chopper and not the wordline ends the pulse. The bitline returns to `vdd` once
the window closes.

A write starts on the rising edge of `we0` or `we1`. The port latches its address and data,
fires one write wordline, and the cells of the word take the data. Both ports can write
in the same cycle. When both address the same word, port 0's data is written and port 1's
write wordline never rises. Port 1 writing alone to the word that `wa0` happens to hold
writes normally.

A read of a word that is written in the same cycle is undefined. The cell contents are
unknown after power-up, there is no reset, and every read port comes up idle with its
`dout` lines low.

## Scan

Every cell is a stage of a level-sensitive scan design (LSSD) shift register. The cell's
storage pair is its L1 latch, which reads return and writes set, and each cell has an L2
latch beside it. While `scb` is high every L2 takes its own L1 (a capture). While `sca` is
high every L1 takes the L2 of the stage before it, and the first stage takes `si`. `so`
shows the L2 of the last stage. A shift is a pulse of `sca` followed by a pulse of `scb`.

Stage `16 * word + bit` follows stage `16 * word + bit - 1`, so the chain runs from bit 0 to
bit 15 of word 0, then from bit 0 of word 1, up to bit 15 of word 15. To load the array you
shift in 256 bits, the bit for bit 15 of word 15 first. To read it out you capture with a
pulse of `scb` alone, so that `so` shows bit 15 of word 15, and 255 more shifts bring out
bit 14 of word 15 and so on down to bit 0 of word 0. A capture leaves every stored word as
it was. A shift rewrites every word.

| rule | min | max | unit |
|---|---|---|---|
| `sca`, `scb` high time | 1.0 | | ns |
| fall of one scan clock to the rise of the other | 0.5 | | ns |
| `si` stable while `sca` is high | | | |
| `sca` and `scb` low from a `clk` edge until that read's data, and through every write window | | | |
| `scb` rising to `so` valid, 20 fF | | 0.84 | ns |

The last figure is the largest of the word block bench (`scanword`) over the five corners and
`ss` 100 C and `ff` -40 C, in the CI run listed under Characteristics. At the shortest pulses
`so` must be taken before the next `sca` rises, 1.5 ns after `scb` rose. The block bench
changes `si` at each rise of `scb`, 1.5 ns before `sca` rises and 0.5 ns after it falls, as an
upstream L2 would.

`sca` and `scb` must never be high together. In the cell the capture and the scan write are
NMOS stacks against the latches' pull-ups, with no clock of their own, so an overlap races
the whole chain. The timed model gives X and a warning for every broken rule (section below).

## Timing rules

| rule | min | max | unit |
|---|---|---|---|
| `clk` period (read cycle), signed off | 5.0 | | ns |
| `clk` high time | 0.4 | 2.5 | ns |
| `we0`, `we1` high time | 0.4 | 3.0 | ns |
| `we0`, `we1` rising edge from `clk` rising edge | -0.1 | 0.1 | ns |
| `ra`, `wa`, `wd` setup to the edge that uses them | 0.3 | | ns |
| `ra`, `wa`, `wd` hold after that edge | 0.3 | | ns |
| `clk` period, shortest the model accepts | `T_CYCLE` of the corner, table below | | ns |
| period of `we0` or `we1` on its own port, shortest the model accepts | `T_WPERIOD0`, `T_WPERIOD1` of the corner, table below | | ns |

Inputs can change while `clk` or `we` is still high, because each port closes its latches
as its window opens and opens them again only after its wordline has fallen. The read
window opens 0.14 to 0.28 ns after the `clk` edge over the five corners and the crossed
points (row block of the model bench), inside the 0.3 ns hold time. Reads at
300 MHz (3.33 ns period) are a stretch goal, printed but not signed off: CI runs them at `tt`,
and `make stretch` at the other four corners (results in the README). Port 1's shortest write period is longer than 3.33 ns
at `ss` and `sf`, so at those corners port 1 cannot write in every cycle of a 300 MHz clock.

The signed-off read period is 5 ns. The shorter periods of the model are characterised at
each corner and shown on transistors by one run of the period bench at that corner, which
reads a stored 1 on every read port in consecutive cycles at `T_CYCLE` and writes on port 1 at
`T_WPERIOD1`. Port 0's shortest write period comes from the write block alone, and on
transistors port 0 has written only at port 1's period. A write edge that arrives while its
own port's window is still open is ignored by the macro. Port 1's window closes later than
port 0's, because port 1's wordline starts on a delayed copy of its window (`go1`) that
leaves time for the collision check, and that delay must also recover before the next edge.

## Characteristics

The figures per corner below are from the model and period benches of the CI run of commit
c15bd9f (`.ci/run` on a clean clone). Their transistor read path is the `access` deck with the
extracted core in column 15 and the extracted read strip on every other read port, and the
other blocks are schematics. The model figures are the block characterisation that the model
uses. The last column counts the wrong bits of the macro run at the model's shortest periods
(reads of a stored 1 on every read port at `T_CYCLE`, port 1 writing at `T_WPERIOD1`, every
word read back).

| corner | process | supply | temperature | read access, transistors, port 0 / 1 / 2 | read access, model, port 0 / 1 / 2 | `dout` pulse, model | shortest read period `T_CYCLE`, model | write complete `T_WRITE0` / `T_WRITE1`, model | shortest write period `T_WPERIOD0` / `T_WPERIOD1`, model | wrong bits at those periods, transistors |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt` | tt | 1.80 V | 27 C | 1.121 / 1.210 / 1.150 ns | 1.232 / 1.238 / 1.181 ns | 0.850 ns | 2.006 ns | 1.576 / 2.276 ns | 1.655 / 2.680 ns | 0 |
| `ss` | ss | 1.62 V | -40 C | 1.653 / 1.791 / 1.705 ns | 1.821 / 1.830 / 1.739 ns | 1.121 ns | 2.945 ns | 2.303 / 3.316 ns | 2.406 / 3.886 ns | 0 |
| `ff` | ff | 1.98 V | 100 C | 0.887 / 0.947 / 0.907 ns | 0.962 / 0.966 / 0.923 ns | 0.674 ns | 1.586 ns | 1.236 / 1.801 ns | 1.305 / 2.110 ns | 0 |
| `sf` | sf | 1.62 V | -40 C | 1.365 / 1.463 / 1.396 ns | 1.497 / 1.498 / 1.428 ns | 0.963 ns | 2.644 ns | 1.998 / 2.955 ns | 2.092 / 3.525 ns | 0 |
| `fs` | fs | 1.62 V | 100 C | 1.474 / 1.584 / 1.512 ns | 1.592 / 1.600 / 1.527 ns | 1.068 ns | 2.364 ns | 1.935 / 2.842 ns | 2.026 / 3.282 ns | 0 |

At the shortest read period a `dout` pulse can still be falling just after the next `clk`
edge, since the model places it from `T_ACCESS` to `T_ACCESS + T_PULSE` after its own edge
(at `fs` up to 0.30 ns past the next edge). The period run therefore looks for each read's
data from half the model's read access after its edge to the same point after the next edge.
You should catch each read's pulse in a window like this one, and never take the falling end
of the last read's pulse just after an edge as new data.

The read periods were searched with a resolution of 0.047 ns and the write periods with
0.05 to 0.10 ns, and each figure is the shortest period of its search that passed.
The periods hold at each corner's own supply and temperature, and no run has shown them
at the other points of the range.

![read access per corner](access_corners.png)

| item | limit | result | source |
|---|---|---|---|
| read access, `clk` to `dout` at 50%, ports 0, 1 and 2 | at most 3.0 ns | 0.879 to 1.791 ns | CI, extracted core and strips |
| port 2's access as a share of the slower of ports 0 and 1 | at most 105% | 94.5 to 95.7% | CI, extracted core and strips |
| `dout` pulse width, `clk` high 0.4 to 2.5 ns | 0.5 to 1.4 ns | 0.664 to 1.144 ns | CI, extracted core and strips |
| `dout` pulse width at `ss` 100 C and `ff` -40 C | 0.5 to 1.4 ns | 0.571 to 1.309 ns | CI, extracted core and strips |
| `dout` pulse width of the core alone, every process corner at 1.62 and 1.98 V and -40 and 100 C | 0.5 to 1.4 ns | 0.587 to 1.286 ns | CI, extracted core |
| five reads of a stored 1 back to back at 5 ns, core alone, the same 20 points | 0.5 to 1.4 ns, within 10% of the first | 0.594 to 1.291 ns, within 0.08% | CI, extracted core |
| first pulse after idle, 30 mismatch samples at `ss` 100 C and at `ff` -40 C | 0.5 to 1.4 ns | 0.570 to 1.311 ns | CI, extracted core |
| reads at 300 MHz at `tt`, wrong bits and read bitline at the next edge | 0, at least 90% | 0, 99.7% | CI, extracted core and strips (stretch, not signed off) |
| power at 200 MHz, two reads and one write a cycle, port 2 on a word of zeros, `tt` | at most 5 mW | 4.72 mW | CI, extracted core and strips |
| power at 200 MHz, three reads of changing data and one write a cycle, `tt` | at most 5 mW | 5.81 mW | CI, extracted core and strips (stretch, missed) |
| write margin, mean minus 3 sigma, `ss` | at least 200 mV | 521.6 mV | CI, schematic |
| keeper droop over 20 ns, `ff` | at most 20% | 0.0064% | CI, schematic |
| read bitline at the next edge, 200 MHz | at least 90% of `vdd` | 97.8% | CI, extracted core and strips |
| scan word: shifts and a capture at the rules' bounds, every corner and `ss` 100 C, `ff` -40 C, wrong L1, L2 and `so` bits | 0 | 0 | CI, schematic |
| scan on the macro at `tt`: a word shifted in and read on all three ports, a written word captured and shifted out, wrong bits | 0 | 0 | CI, extracted core and strips |
| scan write margin, mean minus 3 sigma of 30 samples, `ss` and `fs` at -40 and 100 C | at least 200 mV | 372.3 mV (`fs` 100 C) | CI, schematic |
| capture margin, mean minus 3 sigma of 30 samples, `ss` and `fs` at -40 and 100 C | at least 200 mV | 252.6 mV (`fs` 100 C) | CI, schematic |
| drawn core `rf_col4`, words 12 to 15 of one column with one read port | | 393.1 um2 | layout |
| bit cell pitch, 26T cell with its scan latch | at most 45 um2 | 6.16 by 9.05 um, 55.7 um2 (missed) | layout |

`scb` to `so` in the scan word block (`scanword`, 20 fF on `so`, CI run of c15bd9f):

| corner | `tt` | `ss` | `ff` | `sf` | `fs` | `ss` 100 C | `ff` -40 C |
|---|---|---|---|---|---|---|---|
| `scb` rising to `so` at 50% | 0.567 ns | 0.835 ns | 0.446 ns | 0.772 ns | 0.713 ns | 0.828 ns | 0.403 ns |

Only the core `rf_col4` is drawn, so the macro's area is not known yet.

## Timed model

`model/rf16x16.sv` is a timed SystemVerilog model of the macro for chip simulation, with
the same pins. Its parameters are in ns and default to the typical corner.
`model/timing/CORNER.svh` holds the characterised values of each corner as macros, and a
testbench selects a corner by including one of them:

```systemverilog
`include "timing/ss.svh"

rf16x16 #(.T_ACCESS0(`RF_T_ACCESS0), .T_ACCESS1(`RF_T_ACCESS1), .T_ACCESS2(`RF_T_ACCESS2),
          .T_PULSE(`RF_T_PULSE), .T_CYCLE(`RF_T_CYCLE), .T_WRITE0(`RF_T_WRITE0),
          .T_WRITE1(`RF_T_WRITE1), .T_WPERIOD0(`RF_T_WPERIOD0),
          .T_WPERIOD1(`RF_T_WPERIOD1)) register_file (.*);
```

| parameter | meaning |
|---|---|
| `T_ACCESS0`, `T_ACCESS1`, `T_ACCESS2` | `clk` edge to the rise of `dout` on a read of 1, per port |
| `T_PULSE` | `dout` pulse width |
| `T_CYCLE` | shortest `clk` period: five reads of a stored 1 in consecutive cycles each give their own pulse of 0.5 to 1.4 ns, and every read bitline is back above 90% of `vdd` at the next edge |
| `T_WRITE0`, `T_WRITE1` | `we` edge to the close of that port's write window, by which its wordline has fallen |
| `T_WPERIOD0`, `T_WPERIOD1` | shortest period of one port's `we`: a second write then closes its window, and raises port 1's `go1`, within 2% of the delays of the first |
| `T_SETUP`, `T_HOLD` | 0.3 ns setup and hold of the static inputs |
| `T_CLK_HIGH_MIN`, `T_CLK_HIGH_MAX`, `T_WE_MIN`, `T_WE_MAX` | the pulse rules above |
| `T_SCAN_OUT` | `scb` rising to `so`, 0.567 ns from the word block bench at `tt` (the table under Characteristics gives every corner) |
| `T_SCAN_HIGH_MIN`, `T_SCAN_GAP_MIN` | the scan clock rules above, 1.0 and 0.5 ns |

Every `clk` edge starts all three read ports (`ra0` to `ra2`, `dout0` to `dout2`), and each
port keeps every read rule on its own. A read drives each `dout` bit that reads 1 high at
`T_ACCESSp` after the edge for `T_PULSE`. The model returns X, and prints a warning, where the macro's behaviour is not
defined:

| case | model |
|---|---|
| `ra` changes inside the setup or hold window, or is unknown | that read's data X |
| `clk` high below 0.4 ns or period below `T_CYCLE` | that read's data X |
| `clk` high past 2.5 ns | `dout` X for `T_PULSE` from that moment |
| read of a word whose write through port p started within `T_WRITEp` before the edge or before the data appears | that word's data X on every read port that reads it |
| `we` of port p rising within `T_WPERIODp` of that port's previous edge | the word it addresses X |
| `wd` inside the setup or hold window | the written word X |
| `wa` inside the setup or hold window, or unknown | every word it may have selected X |
| `we` high below 0.4 or above 3.0 ns | the written word X |
| `sca` and `scb` high together, or less than `T_SCAN_GAP_MIN` apart | every L1 and L2 X |
| `sca` or `scb` high below `T_SCAN_HIGH_MIN` | every L1 (`sca`) or every L2 (`scb`) X |
| `si` changing while `sca` is high | L1 of the first stage X |
| a scan clock high between a `clk` edge and that port's data | that read's data X |
| `sca` high in a write window | every L1 X |
| `scb` high in a write window | L1 and L2 of the written word X |

Port 1's write to a word is dropped, and port 0's data kept, when port 0 starts a write of
the same word less than `T_WRITE0` before port 1 or less than `T_WRITE1` after it. The
model does not check that `we` rises within 100 ps of `clk`.

The model takes its delays from block simulations at the corner, in the model bench
(`signoff sim signoff/regfile.toml model --corner CORNER`). The row block is `rf_pgen` and
`rf_rowdec` of the three read ports, their windows loaded by 16 precharge devices and the
wordline of word 15 by its 16 cells and wire (`model/char_row.sp`). The column block is
column 15 with the extracted core, 12 more cells, the extracted strips of ports 1 and 2 and
the write drivers, its wordlines driven through kit inverters and its `dout` lines loaded
with 10 fF of route and 20 fF (`model/char_column.sp`). Each port's access is the sum of `clk`
to wordline and wordline to `dout`, and `T_PULSE` is the mean of the three ports' pulses. In
the column block the next column's read bitline stays quiet, which is the slowest case for
port 0. Port 2's bitline runs between two supply tracks, so it has no neighbour in the next
column. The `access` bench reads all ones, so there the neighbour falls together with port
0's bitline.

| port | model against transistors, `tt` | model against transistors, `ss` |
|---|---|---|
| 0 | 9.9 to 10.0% slower | 10.2 to 10.4% slower |
| 1 | 2.3% slower | 2.2 to 2.8% slower |
| 2 | 2.7 to 3.3% slower | 2.0 to 3.0% slower |

The specification allows 15%. These figures are from the model bench in the CI run of
c15bd9f. At `ff`, `sf` and `fs` the largest error was 9.4, 10.8 and 8.1% on port 0, 2.6, 3.4
and 1.1% on port 1 and 2.8, 3.6 and 1.5% on port 2.

The periods come from the period bench (`model/period_bench.py`), which runs the row and
column blocks again for itself. `T_CYCLE` comes from the same column with five reads of a
stored 1 in consecutive cycles, each window and wordline placed as the row block gives them
(`model/char_cycle.sp`). A run at 3 ns above the window close plus the bitline recovery, then
six bisection steps down to that floor, find the shortest period of each read port, and
`T_CYCLE` is the longest of the three. The write block is `rf_wrctl` with both write
decoders, each window loaded by 16 data latches and every write wordline by its cells or
their gate and wire loads, with two enables a port one period apart (`model/char_write.sp`).
Its first run, at twice the read window's close plus 1 ns, gives `T_WRITE0` and `T_WRITE1`,
and five bisection steps take each port's period down towards its window close. A search
whose longest period fails stops the period bench. The bench then reads a stored 1 on every
read port at `T_CYCLE` and writes on port 1 at `T_WPERIOD1` on the macro, and reads every
written word back (row `model_periods`).

## Verification

The README lists every sign-off row with its result and the run that made it. The model's
own testbench (`make model`) writes and reads checkerboard, inverse checkerboard and
walking one over all 256 bits through every write and read port, checks port priority and
every rule above, and checks the access and pulse times to 1 ps. It also shifts 256 bits
through the whole scan chain and reads them back on every port, captures written words and
checks all 256 bits on `so`, and runs each scan rule on both sides of its bound.
