# Replica falls ahead of the real wordlines

The replica row is clocked by `fire`, which drives one row, while the real rows hang on `fire_real`, which drives sixteen rows and their wire. In the first simulation `fire_real` fell about 90 ps after `fire` at `tt`, and the selected wordline fell about 100 ps after the replica wordline. A `done` taken straight from the replica would therefore have closed the window while a real wordline was still above half supply. `done` now taps the second inverter of the pulse-width chain, and the replica clock inverter is kept at minimum size. `done` then rises 63 ps after the real wordline falls at `tt`, 128 ps at `ss` and 31 ps at `ff`.
