# Period deck passing without its supply level

Once the macro's supply node was renamed `supply` for the third read port, the stand-in test
of the period deck flipped one bit of a read and still got `period_errors = 0`. The stand-in
had no node `supply`, so the measure of the supply level failed and `vone` and `vzero` were
never set. Every `let errors = errors + ...` line then failed with an error message and left
`errors` at 0, while each read's own measure still counted as done, so the run printed a
clean result.

The count of measured reads in `model/periods.py` now multiplies each read by `(vone gt 0)`,
so a missing level stops the count and the run prints no `period_errors`, which fails the
period bench. The stand-in drives a `supply` node, and a test runs it without one and
expects no figure.
