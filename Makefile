# Caber pixel: build, demo and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all configs demo test pytest signoff crossings clean

all: configs

configs:
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

demo:
	signoff sim signoff/caber.toml swing --corner tt
	$(PYTHON) scripts/plot_swing.py build/signoff/caber.sim.swing/spec/swing/tt doc/plots/swing.png

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration is run whole; the open items follow.
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Block benches at the corner crossings, outside CI; tables in build/crossings.
crossings:
	$(PYTHON) scripts/crossings.py --jobs 2

clean:
	rm -rf build
