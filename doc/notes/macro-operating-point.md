# Slow operating point and solver of the simulated macro

The first `access` run of the 2,984-MOSFET macro took five and a half minutes for four
cycles. Nearly all of it went into the operating point, where dynamic gmin stepping failed
and true gmin stepping took over, and into the default sparse solver. The window latches
of the four `rf_pgen` form loops with their decoders that have no stable state with the
window open, so Newton iteration wandered before it found the idle state. Every macro bench
now sets the window latch nodes to their idle levels with `.ic`, as it already did for the
chopper latches, and the configuration runs ngspice with KLU. The same run then took 69 s.
Each macro run still holds about 2.4 GB, because the kit's statistical model set puts 48
model cards into every device instance, so `make test` runs at most six simulations at once.
