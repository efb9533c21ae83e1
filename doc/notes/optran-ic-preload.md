# Preloaded cells lost under the transient operating point

With `optran 0 0 0 50p 2n 0` among the configuration's start-up lines, ngspice takes `.ic`
only as the starting values of the short transient that finds the operating point, and no
longer holds those nodes while it runs. In the macro the cells that `b2b` preloads with a 1
came out of the operating point at 0 V (`xrf.xcol0.xw15.q` at 29 uV), and the chopper timing
nodes that `.ic` sets to `vdd` came out at 1.37 V. `b2b` then read no 1 from the preloaded
words 15 and 5 in its first cycles, and counted 50 wrong bits at `tt` at both 5 and 3.333 ns
(`signoff sim signoff/regfile.toml b2b --corner tt -j 2 --out build/b`, extracted core and
strips). A lone latch of two inverters with a 2 kohm pull-down on its high node keeps its
`.ic` value under ngspice's default operating point and loses it under the same `optran`
line.

With the `optran` line left out of a copy of the configuration, the same deck gives 0 wrong
bits at both periods (`build/b_gmin_tt`, extracted core and strips). Every bench that reads a
1 preloaded by `.ic` is exposed (`b2b` and `pulse`), and every bench depends on the chopper
and window latches that `.ic` sets. The operating point must therefore hold `.ic`, or the
benches must set their cells by writes, before macro figures are taken with `optran`.
