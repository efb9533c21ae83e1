# Chopper re-arm from the end of the pulse

The timing node `c` of `rf_sense` used to recharge through two 0.84 um PMOS in series, gated by `kfb` and `p`, so it started only after the window had closed and the precharge had pulled `kfb` low.
At a short period the next read found `c` part way up, and its pulse came out short or not at all.
On the extracted core at ss, 1.62 V, -40 C (`signoff sim signoff/rf_col4.toml rearm --corner ss --at tcyc=5n,3.333n,2.778n`, the bench `benches/rearm.sp` on the old strip) five reads of a stored 1 gave 1.198, 1.049, 1.062, 1.061 and 1.061 ns at 5 ns, a deviation of 12.4%.
At 3.333 ns the third read gave no pulse, and at 2.778 ns only three of five reads pulsed.

`c` now recharges through one 0.84 um PMOS gated by `p` alone, from the moment the pulse ends.
It is then back at `vdd` while `kfb` is still high, and the latch would set a second time through `kfb` and `db`.
An arm node `a` prevents that. The pulse clears it (`xa_n`, gated by `p`), and it is set again only once `kfb` and `p` are both low (`xa_p1`, `xa_p2`).
The set path of the latch is `kfb` and `a` in series (`xo_n1`, `xo_n4`, 0.84 um each) above `db`.
`a` is driven at idle, so it needs no `.ic`, and the node names `p` and `c` that the benches preload are unchanged.
Between the end of the pulse and the fall of `kfb`, `a` and `pb` hold their levels by charge.
With the wordline and window held for 100 ns at ff, 1.98 V, 100 C (`benches/first.sp` with `twloff=100n`, extracted), `a` rose to 0.153 V at most, `pb` stayed above 1.99 V and `dout` stayed below 1 mV.

The drawn strip keeps its rows. The latch pull-down row is 0.84 um tall for the series set stack, which makes `xo_n2` 0.84 um and `xo_n3` 1.68 um.
The arm's PMOS pair sits in the empty left part of the delay element's PMOS row, `xa_n` shares the source of `xd1_n`, and `a` reaches the latch row on metal2 in place of the left supply strap, which the right strap replaces.

| attempt | netlist | result |
|---|---|---|
| set window from `kfb` through one inverter with a long NMOS, 0.5, 1 and 2 um | schematic, ss, 1.62 V, -40 C | no pulse at all, the window closed before the latch had set |
| the same with a 3 um NMOS | schematic, ss, 1.62 V, -40 C | five pulses, but the window outlasted the set by under 100 ps, a race at every corner |
| arm node with single 0.42 um `kfb` and arm devices in series | schematic | first pulse 180 ps later at ss, and re-armed pulses 6.5% off the first at ff, 1.98 V, -40 C |
| arm node with 0.84 um devices in series | schematic, 20 box points | five pulses at 5 ns everywhere, re-arm deviation under 0.2% |
| capacitor 4.7 um, as before | extracted, 20 box points | 0.618 to 1.376 ns, too close to 1.4 ns for the mismatch spread |
| capacitor 4.35 um | extracted | 0.592 ns at ff, 1.98 V, -40 C and 1.313 ns at ss, 1.62 V, 100 C |
| capacitor 4.2 um, kept | extracted | 0.578 and 1.288 ns at the same points |

The schematic runs were `signoff sim` of copies of the core benches whose `.ic` lines name the hierarchy (`xcore.xsense0.c`).
With the extracted strip the first read after idle sets the latch 19 ps earlier than before at ss, 1.62 V, -40 C, because the taller pull-down row gives `xo_n3` twice its width.

The sign-off run `signoff run signoff/rf_col4.toml --out build/core` on the extracted core (commit 00766ea) ends in SIGNOFF PASS with these figures:

| row | result |
|---|---|
| `col4_pulse`, 20 points | 0.578 to 1.288 ns |
| five reads at 5 ns, 20 points, pulse width | 0.580 to 1.289 ns, five pulses everywhere |
| five reads at 5 ns, largest deviation from the first | 0.093% |
| five reads at 3.333 ns, five sign-off corners | 0.682 to 1.148 ns, five pulses everywhere |
| first pulse, 30 samples, ss, 1.62 V, 100 C | 1.251 to 1.310 ns, mean and three sigma 1.242 to 1.330 ns |
| first pulse, 30 samples, ff, 1.98 V, -40 C | 0.573 to 0.587 ns, mean and three sigma 0.570 to 0.590 ns |

Thirty mismatch samples of the re-arm bench at 3.333 ns (`signoff sim signoff/rf_col4.toml rearm --at tcyc=3.333n --samples 30`, extracted) gave five pulses in every sample, 1.055 to 1.170 ns at ss (1.62 V, -40 C) and 0.661 to 0.691 ns at ff (1.98 V, 100 C).

The core benches preload `p` low and `c` at `vdd` with `.ic` and take the default operating point.
That is the state a long idle leaves. On the extracted core at ss, 1.62 V, -40 C with five reads at 5 ns, the first pulse of the old strip was 1.1979 ns from `.ic`, after 1 us of idle, and after a 1 us supply ramp and 1 us of idle alike.
A 2 ns transient operating point (`optran 0 0 0 50p 2n 0`) does not honour `.ic`, and it left `c` at 1.197 V, still charging through the old series pair, so that first pulse came out 14.5 ps short.
The new strip recharges `c` within the lead time, and the four starts agree within 0.04 ps (1.14766 ns from `.ic`).

The macro bench `pulse` at ss (`signoff sim signoff/regfile.toml pulse --corner ss -j 1`, with the extracted core in column 15 and the extracted strip on every other read port) gave 1.127 to 1.151 ns on port 0 of column 15 at -40 C and 1.283 to 1.309 ns at 100 C, over `tckh` of 0.4, 1.2 and 2.5 ns, with no extra pulse.
Every other read port gave no pulse, and the bench counted 124 wrong bits in each run.
In a rerun of the first 9 ns at `tckh` 0.4 ns, `kfb` of port 0 in column 14 never rose while word 15 was read, so its bitline was never discharged and the stored 1 was not in place.
The macro takes its operating point from a 2 ns transient, which does not hold the benches' `.ic` preloads, so this comes from the start of the macro and not from the strip.
