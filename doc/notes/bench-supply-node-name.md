# Macro supply lost past the 100th node

With the third read port, `rf_sim` has 105 pins, and the first `access` run of the
three-port macro at `tt` read no 1 on any port (144 wrong bits, access on port 0 of 3.1 ns
and none on ports 1 and 2). The operating point listed a node named `{vdd}` inside the
macro. ngspice-45 takes every token from the 100th on of an instance line as an expression,
so the bench's supply node `vdd`, the 104th node of `xrf`, became the parameter `vdd`, and
the macro ran from a node of its own that no source held. A small deck shows it: a resistor
between the last two pins of a subcircuit draws its current with 98 pins before them and
none with 99.

The benches now name the macro's supply node `supply`, which is no parameter, and the source
stays `vdd`, so `i(vdd)` is unchanged. Any other deck that instantiates `rf_sim` must do the
same. The measurement tests showed the same fault first, because their stand-in for the
macro drew no current in `power`.
