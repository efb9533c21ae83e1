# Chopper pulse too wide when hot

The first cut of the `rf_sense` delay element discharged its 1 by 1 um gate capacitor through a 0.42/2 um NMOS in triode, whose current follows mobility.
Over the whole box the `dout` pulse of `benches/col4.sp` ran from 0.564 ns (ff, 1.98 V, -40 C) to 1.524 ns (ss, 1.62 V, 100 C), past the 1.4 ns limit, because the five sign-off corners pair slow with cold and hide the hot slow case.
The element is now a 0.42/0.8 um NMOS gated by `p` that discharges a 1.93 by 1.93 um gate capacitor in velocity saturation, and the detecting inverter trips high (1/0.15 um PMOS, 0.42/0.5 um NMOS), so a hot die trips earlier.
The switch `xd_sw` and node `c_s` are gone.
The pulse now runs from 0.542 to 1.286 ns over the 20 points, and at ss 1.62 V it grows 18% from -40 to 100 C against 31% before.
Shorter current sources drift less (0.25 um gave 0.538 to 1.099 ns with a 3 by 3 um capacitor), but the capacitor they need left `c` at 1.46 V at the next read at ss, 1.62 V, -40 C.
Figures are from `signoff sim signoff/rf_col4.toml col4 --corner C --schematic` for the five corners.
