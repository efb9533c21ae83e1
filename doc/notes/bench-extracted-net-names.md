# Preloads lost inside the extracted core

Once `rf_col4` had its layout key, the macro benches simulated its extracted netlist, which
is flat. The `.ic` lines still named the schematic's hierarchy
(`xrf.xcol15.xcore.xw15.q`, `xrf.xcol15.xcore.xsense0.p`), and ngspice stopped the `write`
bench on a syntax error at the first of them. In the extracted netlist the net `n` of the
schematic instance `x1` is named `x1_n`, so `make_benches.py` now writes
`xrf.xcol15.xcore.xw15_q` and `xrf.xcol15.xcore.xsense0_p` for the nets inside the core,
and `benches/col4.sp` does the same. These decks therefore run on the extracted core only,
and `signoff sim --schematic` on them fails at the preload.
