# Scan margins lowest at fs and 100 C

The first sizing of the scan devices had capture stacks of two 0.42 um NMOS and scan write
stacks of two 0.65 um NMOS. At `fs` 1.62 V -40 C, the point where the cell's write margin is
lowest, the capture margin over 30 mismatch samples came to 260.1 mV for mean minus 3 sigma
and the scan write margin to 274.9 mV. A run at the `fs` corner itself (1.62 V, 100 C) gave
184.3 mV and 218.0 mV, the capture below the 200 mV of the rows. With slow NMOS and fast
PMOS, the stacks lose more than the pull-ups when the die is hot, and the capture stack's
small devices carried a sigma of 51.5 mV.

The capture stacks are now 0.65 um and the scan write stacks 0.84 um. At `fs` 1.62 V 100 C
the same 30 samples then gave 441.4 mV and 373.7 mV with L2 pull-ups of 0.42/0.30 um. The
drawn cell has room for L2 pull-ups of minimum length only (`doc/notes/scan-cell-area.md`),
and with them the capture margin there is 252.6 mV. The margin rows run `ss` and `fs` at both
-40 and 100 C.

The figures are from `signoff sim signoff/regfile.toml smargin --samples 30` at `fs` with
`--at temp=-40` and at `fs` alone, on the schematic cell.
