# rf16x16 build and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

# Each macro run holds about 2.4 GB, so at most six run at once on a 24 GB machine
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

.PHONY: all pattern benches check-benches test signoff clean

# Run the main job
all: pattern

pattern: benches
	signoff sim signoff/regfile.toml pattern --corner $(CORNER)

# Write the macro benches
benches:
	$(PYTHON) benches/make_benches.py

# Check the committed benches against their writer
check-benches:
	$(PYTHON) benches/make_benches.py --check

# Run the project's own tests, then every sign-off configuration
test: check-benches
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

clean:
	rm -rf build
