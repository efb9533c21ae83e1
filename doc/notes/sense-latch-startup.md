# Pulse latch settling midway at the operating point

The pulse latch of `rf_sense` is bistable while the delay element is idle, and the operating-point solver can land on its balanced point.
At fs the stand-alone cell settled with `p` at 0.89 V, and in the column bench at ss `p` sat at 0.71 V for 1.5 ns before the first read.
At that level the delay switch hardly conducts, so the loop that clears a stray pulse does not act.
A supply ramp of 1 us resolves the latch cleanly (at ss and fs `p` ends at 0 and `dout` stays under 90 mV), so only benches that start from an operating point are affected.
Such benches must set `p` low and `c` high with `.ic`, as `benches/keeper.sp` does.
