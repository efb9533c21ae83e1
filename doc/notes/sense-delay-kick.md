# Chopper delay kicked by its own switch

The first delay element of `rf_sense` used the long-channel NMOS (0.42/4 um) both as the resistor and as the switch, with its gate on the pulse node `p`.
Its gate capacitance coupled every edge of `p` into the timing node `c`, which rose about 0.4 V above `vdd` as the pulse began and fell about 0.5 V below ground as it ended.
Together with a 2 by 2 um gate capacitor, this stretched the `dout` pulse to 1.6 to 2.2 ns at tt.
The resistor gate is now tied to `vdd` and a minimum NMOS gated by `p` starts the discharge, with the resistor at 0.42/2 um and the capacitor at 1 by 1 um.
The pulse is then 0.88 ns at tt, and the timing ramp alone moves only from 0.52 to 0.58 ns between ff and ss.
