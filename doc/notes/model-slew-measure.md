# Model bench voided by a slow wordline

The first CI run of the planted wordline driver fault (`tests/faults/fault_model.patch`) gave no value at `ff` and `sf`, so the fault check found no row that went from pass to fail, although `ss` missed by 18.8%.
`model/model_bench.py` required every measure of the row block, and the 10 to 90% rise of the wordline does not exist when the weak driver's wordline falls again before it reaches 90%.
Only the delays that the model is built from (`t_row`, `t_close`, `t_col`, `pw`, `t_rec`) are now required, and the edges and window times are printed when they exist.
With that change the patched copy gives values at every corner in `signoff sim -j 1 signoff/regfile.toml model --corner C`, and misses at `ss` (18.8%) and `sf` (17.9%).
