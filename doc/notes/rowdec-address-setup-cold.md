# Address hold delay ate the setup time at ss

The first macro runs failed every read and write at `ss` and `sf`, both at 1.62 V and
-40 C, while `tt`, `ff` and `fs` were clean. In `write` at `ss`, port 1 wrote word 0 instead
of word 15, so its decoder had latched the previous address. The two hold-delay inverters
in front of each address latch of `rf_rowdec` had NMOS of 0.7 um length, and cold they
delayed a rising address by about 0.5 ns. An address that settles 0.3 ns before the edge
then reached the latch only 0.1 ns before it closed, too late for the predecode. The hold
delay had been sized against a window that opened 0.42 ns after the edge, and `rf_pgen` now
opens it about 0.26 ns after the enable pin at `ss`. Both delay NMOS are now 0.3 um long,
which gives about 0.2 ns at `ss` and leaves about 0.27 ns of setup and 0.18 ns of hold at
the latch in the same `write` run.
