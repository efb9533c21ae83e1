# Planted wordline fault voided at sf

In the CI run of 5894354 the planted wordline driver fault (`tests/faults/fault_model.patch`,
PMOS of 0.42 um in place of 6 um) was not counted as caught. With the 9.05 um scan cell every
read bitline is heavier, and with the slow wordline the `access` deck inside the model bench
read 3 bits wrong at `sf`. The model bench then stopped with an error, so `model_access` gave no
value at `sf`, and the fault check, which looks for the row going from pass to fail, found an
error instead. At `tt`, `ss` and `fs` the same fault run missed by 15.1, 19.1 and 15.8%.

A transistor read path that reads wrong data disagrees with the model, which reads every bit
right. The model bench now counts each read of such a run as an error of 100%, so the row fails
with a figure rather than voiding. Missing, extra or garbled output still stops the bench.
