# rf16x16 build and sign-off

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNER ?= tt

# Run the drawn core's short configuration ahead of the macro
CONFIGS := signoff/rf_col4.toml signoff/regfile.toml

# The job count follows memory as well as cores. A macro run with the scan chain holds about
# 4.3 GB, and RUN_MB leaves room for the rest.
RUN_MB ?= 4600
JOBS ?= $(shell n=$$(nproc); m=$$(free -m | awk 'NR == 2 {print int($$2/$(RUN_MB))}'); \
	[ $$m -lt $$n ] && n=$$m; [ $$n -lt 1 ] && n=1; echo $$n)

.PHONY: all pattern benches check-benches layout extract picture model model-timing plots crossed stretch cost test signoff clean

# Run the main job
all: pattern

pattern: benches extract
	signoff sim signoff/regfile.toml pattern --corner $(CORNER)

# Write the macro benches and the scan word bench
benches:
	$(PYTHON) benches/make_benches.py
	$(PYTHON) benches/make_scan.py

# Check the committed benches against their writer
check-benches:
	$(PYTHON) benches/make_benches.py --check
	$(PYTHON) benches/make_scan.py --check

# Draw the core and its bit cell
layout: build/gds/rf_col4.gds

build/gds/rf_col4.gds: layout/rf_col4.tcl
	mkdir -p build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/rf_col4.tcl < /dev/null

# Match and extract the drawn cells
extract: layout
	signoff extract signoff/rf_col4.toml

# Render the layout picture of the datasheet
picture: layout
	$(KLAYOUT_PYTHON) layout/render.py build/gds/rf_col4.gds doc/rf_col4.png

# Run the model's own testbench in Icarus
model:
	mkdir -p build
	iverilog -g2012 -Wall -o build/modeltb.vvp model/modeltb.sv model/rf16x16.sv
	vvp -n build/modeltb.vvp

# Collect the model's per-corner timing from the last signoff run
model-timing:
	$(PYTHON) model/collect_timing.py model/timing build/signoff/regfile

# Draw the access and read plots, installing matplotlib from PyPI first where it is missing
plots:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) model/plot_access.py doc/access_corners.png build/signoff/regfile
	$(PYTHON) model/plot_read.py doc/read_column.png build/signoff/regfile

# Run the block benches at the supply and temperature crossings the five corners leave out
crossed: extract
	JOBS=$(JOBS) benches/crossed.sh

# Run the 300 MHz reads at the corners other than tt, where no row gates them
stretch: extract
	signoff sim -j $(JOBS) --out build/stretch --corner ss,ff,sf,fs --at tcyc=3.3333e-9 signoff/regfile.toml b2b

# Tabulate the simulation time of the last make test, per bench
cost:
	$(PYTHON) benches/cost.py build/signoff/rf_col4 build/signoff/regfile

# Run the project's own tests, then every sign-off configuration
test: check-benches extract
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

clean:
	rm -rf build
