# Power with three reads of changing data

Every `clk` edge starts all three read ports, because the macro has no read enable. The
`power` bench keeps the specification's workload of two reads and one write a cycle in its
first twelve cycles, with port 2 reading a word of zeros, and prints `p_mw` over cycles 2 to
11. It then runs eight more cycles in which port 2 reads the same changing words as ports 0
and 1, and prints `p_three_reads_mw` over those cycles.

| figure | workload | result at `tt`, 200 MHz | energy a cycle |
|---|---|---|---|
| `p_mw` | two reads and one write, port 2 on zeros | 4.43 mW | 22.1 pJ |
| `p_three_reads_mw` | three reads and one write | 5.45 mW | 27.2 pJ |

The two-port macro drew 3.97 mW on the same workload, so port 2's window, decoder, wordline and
replica on a word of zeros, with the wider 14T cell's longer lines, cost about 2.3 pJ a cycle.
A third read of changing data costs about 5.1 pJ more, so three reads a cycle miss 5 mW by
9%. The stretch row `power_three_reads` stays missed until the read energy is cut (run of
`signoff sim signoff/regfile.toml power --corner tt`, extracted core and strips).
