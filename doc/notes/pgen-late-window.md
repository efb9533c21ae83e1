# Write and read windows opened late

The first `rf_pgen` set its window latch through an AND of `in` and `arm`, a NOR latch and
a two-stage buffer, six stages in all. With 120 fF on `win` it opened the window 0.36 ns
after `in` at `tt` and about 0.42 ns at `ss`, later than the 0.3 ns hold of every static
input, and the decoder and write-latch blocks had to add hold delay in front of their
latches to survive it. The window latch is now a NAND latch set directly by the low-going
set pulse, so `win` is four stages from `in`. Its hold input falls one stage after `winq`
rises while the set pulse ends two stages after it, so the latch keeps its state as the
pulse ends. The window now opens 0.20 ns after `in` at `tt`, 0.29 ns at `ss` and 0.17 ns
at `ff` in a block bench with 120 fF, still above the 0.10 and 0.25 ns budgets of the plan.
