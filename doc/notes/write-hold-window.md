# Write latches and the late window at ss

The write data latches in `rf_wrdrv` and the address latches in `rf_wrctl` close as the write window rises. `rf_pgen` raises the window about 0.38 ns after the enable at tt, 0.31 ns at ff and 0.54 ns at ss (100 fF on the window). That is later than the 0.3 ns hold time of `wd` and `wa`. With plain minimum-length latches, a change of `wd` 0.3 ns after the edge was taken into the latch at ss, and the complement was written. A hold time of 0.35 ns was needed at ss and 0.25 ns at tt.

The data-gated devices of each input stage now have a 0.4 um channel, so a late change of `wd` or `wa` reaches the latch node after the window has closed. The scratch bench then writes correctly with a 0.3 ns hold at tt, ss and ff, and at tt a 0.2 ns hold still passes. At ss the margin is under 50 ps, and in one case (data valid only from 0.3 ns before to 0.3 ns after the edge) the low bitline was still at 0.67 V when the wordline rose. The lasting fix is a window that rises within 0.25 ns of the enable at ss, after which the long devices can return to 0.15 um.
