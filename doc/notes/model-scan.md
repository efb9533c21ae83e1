# Scan chain in the timed model

Every cell of the model is a stage of a level-sensitive scan design (LSSD) shift register.
The stored word that reads return and writes set is the L1 latch, and each cell has an L2 latch beside it.
Stage `16 * word + bit` follows stage `16 * word + bit - 1`, so the chain runs from bit 0 to bit 15 of word 0, then from bit 0 of word 1, up to bit 15 of word 15.

| pin | direction | function |
|---|---|---|
| `sca` | input | While high, every L1 takes the L2 of the stage before it, and stage 0 takes `si`. |
| `scb` | input | While high, every L2 takes its own L1. |
| `si` | input | Scan data into stage 0. |
| `so` | output | L2 of stage 255, `T_SCAN_OUT` after that L2 takes a value. It holds otherwise. |

| parameter | default | meaning |
|---|---|---|
| `T_SCAN_OUT` | 0.567 ns | From the rise of `scb` to `so`, the `t_so_ns` of the scan word block bench at `tt`. The datasheet gives it at every corner. |
| `T_SCAN_HIGH_MIN` | 1.0 ns | Shortest high time of `sca` or `scb`. |
| `T_SCAN_GAP_MIN` | 0.5 ns | Shortest time from the fall of one scan clock to the rise of the other. |

## Operation

A shift is a pulse of `sca` followed by a pulse of `scb`.
You load a whole array by shifting in 256 bits, the bit meant for stage 255 first.
A pulse of `scb` alone captures the array into the L2 latches, and `so` then shows bit 15 of word 15.
After 255 more shifts you have seen every bit, in the order bit 14 of word 15, bit 13 of word 15, and so on down to bit 0 of word 0.
A capture leaves every stored word as it was, while a shift changes them.
In normal operation you hold `sca` and `scb` low.

Each latch is transparent while its clock is high.
The model copies at the rise of the clock and again at its fall, so `so` moves `T_SCAN_OUT` after the rise of `scb`.
A scan clock counts as high whenever it is not 0, so an unknown clock acts as a pulse.

## Rules

A broken rule prints a warning and counts it in `warnings`, once for each read port that it spoils, and leaves X as follows.

| rule | X goes into |
|---|---|
| `sca` and `scb` never high together | every L1 and every L2 |
| `sca` and `scb` each high for at least `T_SCAN_HIGH_MIN` | every L1 for `sca`, every L2 for `scb` |
| at least `T_SCAN_GAP_MIN` from the fall of one scan clock to the rise of the other | every L1 and every L2 |
| `si` holds from the rise of `sca` to its fall, both edges included | L1 of stage 0 |
| no scan clock high between a `clk` edge and that port's data (`T_ACCESS0` to `T_ACCESS2`) | the read data of each port it meets |
| no `sca` high in a write window (from the `we` edge to `T_WRITE0` or `T_WRITE1`) | every L1, the written word included |
| no `scb` high in a write window | L1 and L2 of the written word |

The `si` rule is stricter than the latch needs, because no setup of `si` to the fall of `sca` has been characterised.
The read and write rules take the model's own windows rather than the instant of the edge, so a scan pulse that starts after a `clk` edge but before the data is taken still spoils the read.
A scan clock that falls in the same time step as an edge counts as high at that edge.

## Testbench

`modeltb` runs these cases after the earlier ones:

- 256 pseudo-random bits with a fixed seed are shifted in at the shortest pulses and gaps, then every word is read on all three read ports.
- Words are written through both write ports and captured. Every bit is then checked on `so` over 256 shifts, at `T_SCAN_OUT` minus and plus 20 ps from each rise of `scb`. A second pattern is shifted in at the same time and read back.
- Each clock is checked high for 1.0 and 0.98 ns. Both orders of the clocks are checked with gaps of 0.5 and 0.48 ns. The clocks are also run overlapping by half a pulse and rising together.
- `si` moves 20 ps before the rise of `sca`, at the rise, in the middle of the pulse, at the fall (in both event orders) and 20 ps after it.
- Reads are run with each clock's edge 20 ps on either side of the pulse's end and of every port's data time.
- Writes on both ports are run with each clock at the same bounds, and in the time step where the write window closes.

Every case checks the warning count, the words on all three read ports, and the L2 latches, which the bench reads inside the model because only stage 255 reaches a pin.

## Failures met

The bench first sampled `so` exactly `T_SCAN_OUT` after the fall of a short `scb` pulse, in the same time step as the change, and read the old value.
It now samples `T_SCAN_OUT` plus 20 ps after the fall.

The bench checked the L2 latches in the same time step as the last fall of `scb`.
It passed only because the model also copies at the rise, and a copy of the model that captured at the fall alone failed it.
The bench now waits `T_SCAN_GAP_MIN` after the last shift before it checks.

When `scb` rose in the same time step as a write landed, and after it, the written word's L1 kept the new data, while the other order gave X.
A write that meets `scb` now sets the word's L1 to X at once as well as its L2, and the case at exactly `T_WRITE0` and `T_WRITE1` covers it.

## What was run

At commit 0102140, `make model` (Icarus Verilog 13.0, `-Wall`, no compiler warnings) gave 92,889 checks and 0 errors.
The bench made 78,725 checks before the scan cases were added.
`signoff sim -j 1 signoff/regfile.toml modeltb --corner tt` gave `errors=0` with `model_patterns` met.
The Icarus tests of `tests/test_model.py` (`AccessComparison`) and `tests/test_paths.py` passed with the new pins tied low in `model/access_tb.sv`.
`verilator --lint-only -Wall model/rf16x16.sv` gave the same 27 warnings as before, all of them in the read and write port blocks.

Changed copies of the model, kept outside the project, checked that the bench can fail.
Each of the following was caught:
- the wrong shift direction or word carry
- no width, gap, overlap, `si`, read or write rule
- a write that lands its data under a scan clock
- `so` with no delay or 50 ps late
- a capture only at the fall
- an inclusive gap bound
- port 1's write window cut to port 0's

A copy with `T_SCAN_HIGH_MIN` changed was not caught, because the bench takes its bounds from the model's parameters.

No SPICE was run for the scan chain.
`T_SCAN_OUT` and the scan rules are not characterised on transistors, and `model/timing/` has no scan figures.
