# Preloaded cells lost under the transient operating point

With `optran 0 0 0 50p 2n 0` among the configuration's start-up lines, ngspice finds the
operating point by a short transient that does not hold the `.ic` nodes. In the macro the
cells that `b2b` preloads with a 1 came out of the operating point at 0 V
(`xrf.xcol0.xw15.q` at 29 uV), and the chopper timing nodes that `.ic` sets to `vdd` came out
at 1.37 V. `b2b` then read no 1 from the preloaded words 15 and 5 in its first cycles and
counted 50 wrong bits at `tt` at both 5 and 3.333 ns, and every `pulse` run counted 124 or
128 (`signoff sim`, extracted core and strips). A lone latch of two inverters keeps its
`.ic` value under ngspice's default operating point and loses it under the same line. The
`access` bench, which writes its cells before it reads them, gave the same times under both.

Taking every cell by a write would lengthen every bench, so the `.ic` preloads stay and the
operating point must hold them. ngspice's default first tries a direct Newton solve, then
gmin stepping, then source stepping, and keeps the transient for last. On the macro the
direct solve converged in about 50 iterations for half of the benches (all of `pulse` at
`tt`), and failed after its 100 iterations for the rest (`access` at `tt`, most `ss` runs,
`startup`), which then went on to gmin stepping. Raising the limit to 1,000 iterations made
the failing solves run for minutes without converging.

`optran 0 1 1 50p 2n 0` skips the direct solve and keeps the other three in order. One
`pulse` run at `tt` (`tckh` 1.2 ns), with ngspice's `rusage`, on a loaded machine:

| operating point | expansion | operating point | transient | total |
|---|---|---|---|---|
| default, direct solve converged | 23 s | 36 s | 73 s | 133 s |
| `optran 0 1 1`, gmin stepping | 30 s | 54 s | 95 s | 181 s |

A run whose direct solve fails spends about 35 s on it before the same gmin stepping, so the
line saves that time on about half of the runs and costs about 18 s on the others. It kept
every macro figure: `signoff sim signoff/regfile.toml access b2b write collide pulse startup
--corner tt,ss` with both starts gave equal counts (errors, extra pulses) and equal figures
within 0.034 ps for read access, 0.018 ps for the `dout` pulse width, and exactly equal
`rbl_min_pct`, `rbl_read0_min_pct` and `wwl1_peak_pct`. In a whole CI run, though, 32 of the
50 `wmargin` samples found no write margin, because that DC sweep starts from a `.nodeset`
that only the direct solve takes, and the cell began the sweep between its two states. The
line was therefore dropped, and the operating point keeps ngspice's default order. Most of
each macro run is its transient, so `ci_wall_time` stays open.
