# Row decoder address hold at the slow corner

The address latches first took the addresses straight from the pins and closed on `win`. At `ss` the window opens 0.42 ns after the clock edge, later than the 0.3 ns address hold, so the latches caught the next cycle's address and a wrong row fired (row 15 instead of row 5). A single long-channel inverter ahead of each latch did not fix it, because its pull-down stayed fast at -40 C while its pull-up became too slow for setup. Each address now passes two long-channel inverters (PMOS l=0.3 um, NMOS l=0.7 um), so both edges see one slow pull-up and one slow pull-down. The delay is 0.18 to 0.20 ns at `tt` and 0.24 to 0.28 ns at `ss`. At `ss` the decoder still picks the right row with the hold cut to 0.15 ns and the setup cut to 0.2 ns, and it fails with a hold of 0.05 ns. A faster `rf_pgen` only adds hold margin, and the setup margin stays positive while the window opens at least 0.1 ns after the edge.
