# Row decoder address hold at the slow corner

The address latches first took the addresses straight from the pins and closed on `win`. At `ss` the window opens 0.42 ns after the clock edge, later than the 0.3 ns address hold, so the latches caught the next cycle's address and a wrong row fired (row 15 instead of row 5). A single long-channel inverter ahead of each latch did not fix it, because its pull-down stayed fast at -40 C while its pull-up became too slow for setup. Each address then passed two long-channel inverters (PMOS l=0.3 um, NMOS l=0.7 um), so both edges saw one slow pull-up and one slow pull-down. The delay was 0.18 to 0.20 ns at `tt` and 0.24 to 0.28 ns at `ss` in the block bench, where the decoder still picked the right row with the hold cut to 0.15 ns and the setup cut to 0.2 ns, and failed with a hold of 0.05 ns. That block bench did not show the setup loss in the full macro at -40 C, and the NMOS were later shortened to 0.3 um (see the note on the address hold delay at ss).
