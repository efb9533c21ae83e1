# Read-0 margin with the taller cell

With the 9.05 um scan cell, `b2b_read0_margin` fell from 82.96% to 78.31% at `tt` and from
81.06% to 75.80% at `sf` (at 3.333 ns, the 5 ns point close to it), against at least 75%. The
read bitline that reads 0 floats high while the next column's read bitline falls beside it,
and the coupling to that neighbour had been estimated at 113 aF/um, the figure of a
minimum-spaced metal2 pair, times the cell height. The taller cell made the estimate 1.02 fF
a cell, against 1.56 fF to everything else, so a larger share of the neighbour's swing
reached the bitline.

`rbl1` of one column and `rbl0` of the next lie 0.46 um apart, not at minimum spacing. A Magic
extraction of two abutted cells with coupling (the cell GDS read twice, 6.16 um apart,
flattened, `extract do coupling`) gives 0.66 fF a cell between them, 73 aF/um. `cells/rf_sim.spice`
and the column slice of `keeper` now take that figure.

With that figure `b2b` at `sf` gave 83.19% at 5 ns and 83.20% at 3.333 ns
(`signoff sim signoff/regfile.toml b2b --corner sf`, extracted core and strips). The same
change brought the model's largest error against the transistors from 13.58% to 9.98% at
`tt` (10.39% at `ss`), because the column block of the model bench holds the neighbour quiet
while the `access` deck lets it fall with the bitline.
