# Slow re-arm of the chopper

With 0.42 um devices in the series PMOS pair that recharges the timing node `c`, `c` had only reached about 1.4 V (tt) when the following read set the pulse latch again.
The discharge then started part way down and the `dout` pulse came out short.
Both devices are now 0.84 um, so `c` is back at `vdd` well within the time between the precharge and the next read.
The capacitor stays small, which also keeps this recovery short at ss.
The series pair has since been replaced by one PMOS gated by `p` alone (see `sense-rearm-edge.md`).
