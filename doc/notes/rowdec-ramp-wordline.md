# Write wordlines floating up during the supply ramp

The `startup` bench counts a read or write wordline above 10% of `vdd` before the first
clock edge as an error. In the CI run that first carried this check, `startup` at `ss`
(1.62 V, -40 C) gave 2 errors: `wwl0_15` reached 175 mV and `wwl0_0` 163 mV, against
162 mV, about 0.6 us into the 1 us ramp, while the other corners stayed under 10%. At that
point the supply was near 0.99 V, which at `ss` and -40 C barely exceeds the thresholds, so
the write windows, `frb` and every row's dynamic node sat mid-rail (`dyn` near 0.62 V). The
wordline driver's NMOS then held its output only to about 170 mV, highest on words 0 and 15,
whose wordlines carry no load-cell gates.

Each row of `rf_rowdec`, and its replica row, now has a 0.42 um PMOS keeper from `vdd` to
`dyn` gated by the wordline, the usual domino keeper. While the wordline is low it holds
`dyn` at the supply, so the driver's PMOS stays off through the ramp. With it, a copy of
the `ss` start-up deck stopped before the first edge gave `dyn` at 0.985 V and the
wordlines at 0.1 mV at the same instant, and at most 128 mV between 0.55 and 0.65 us.
