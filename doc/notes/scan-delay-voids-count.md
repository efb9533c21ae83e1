# Scan word errors lost with the so delay

The first `scanword` deck measured the delay from the `scb` pin to `so` on every shift that
moves `so`, from a trigger on the pin to the expected crossing of `so` after it. When a shift
left `so` where it was, that measure found nothing, and signoff voids every figure of a run in
which a measure failed. The slow corners of the first-cut buffers (`doc/notes/scan-so-late.md`)
and the planted capture fault therefore reported the row as not measured, and the count of
wrong bits (19 at `ss` on the first cut) appeared only in the log.

The deck now prints `errors` first and measures the delays only when it is 0, so a run with
wrong bits gives its count and no `t_so_ns`. A check that cannot be measured still voids the
run, since every sampled bit keeps its own measure. With the capture fault applied to a copy of
`rf_cell`, `scanword` then counts 97 to 110 wrong bits over the five corners and the two extra
points.
