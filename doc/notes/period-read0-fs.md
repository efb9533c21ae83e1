# Reads of 0 disturbed at the shortest read period at fs

In the CI run of 077cc52 the `periods` bench at `fs` (1.62 V, 100 C) found `T_CYCLE` of
2.297 ns and `T_WPERIOD1` of 3.282 ns, and its macro run at those periods read two bits wrong.
Both were reads of 0 whose `dout` rose a little: port 0 bit 0 to 0.362 V in cycle 10 and port 2
bit 15 to 0.324 V in cycle 12, against the bar of 20% of `vdd` (0.324 V). The other four corners
read every bit right, and at the signed-off 5 ns period every corner did.

The period search in `model/char_cycle.sp` reads a stored 1 in consecutive cycles and checks
the pulses and the bitline's recovery, so it never sees a read of 0 that follows a read of 1
at its period. No run has yet shown why the two reads of 0 rose. At `fs` the period found is
within one resolution step (0.047 ns) of the window close plus the bitline's recovery, so a
read of 0 that starts on a bitline not fully settled is the first case to look at.

Not fixed yet. The row `model_periods` stands in `signoff/pending` with this figure. The fix
is to let the search also read a 0 after a 1 and require its `dout` to stay below 20% of `vdd`,
and then to show the new periods on the macro at every corner.
