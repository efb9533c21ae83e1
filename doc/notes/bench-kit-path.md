# Kit path written into the decks

`make_benches.py` wrote the absolute path of the kit's standard-cell netlist into every
macro deck, and the measurement tests run those decks through ngspice directly. On a
machine whose kit lies elsewhere every such test failed. The decks now name no kit file.
`signoff/regfile.toml` adds the standard cells through `[spice] include` with
`$PDK_ROOT`, the tests include them from `$PDK_ROOT` at run time, and `tests/test_paths.py`
fails when a deck, cell, configuration, layout script or the Makefile names an absolute
path.
