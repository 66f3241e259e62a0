# Caber pixel: build, demo and test

PYTHON ?= python3
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all configs model layout wire-loads plot-layout demo test pytest signoff crossings clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYERS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
GDS := build/layout/caber_pixel.gds

all: configs model layout wire-loads

configs:
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

# The Verilog-A pixel model, compiled for ngspice's OSDI loader.
OSDI := build/caber_pixel.osdi

model: $(OSDI)

$(OSDI): model/caber_pixel.va
	@mkdir -p build
	openvaf model/caber_pixel.va -o $@

# The pixel's GDS, drawn by one Magic script in batch. The old GDS goes first, so that a
# script error, after which Magic still exits cleanly, leaves no GDS behind.
layout: $(GDS)

$(GDS): layout/caber_pixel.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/caber_pixel.tcl < /dev/null > build/layout/magic.log 2>&1; \
	    status=$$?; grep -E '^caber_pixel:|Error' build/layout/magic.log; \
	    test $$status -eq 0 -a -f $@ || { tail -20 build/layout/magic.log; exit 1; }

# Front-end wire loads for the block benches, from the extraction. signoff compares the
# committed benches/wire_loads.inc with this one; copy it there after a layout change.
wire-loads: build/wire_loads.inc

build/wire_loads.inc: $(GDS) scripts/wire_loads.py scripts/coupling.py
	signoff extract signoff/caber_drawn.toml caber_pixel
	$(PYTHON) scripts/wire_loads.py build/extracted/caber_pixel.spice \
	    --source "signoff extract signoff/caber_drawn.toml caber_pixel" > $@.new
	mv $@.new $@

plot-layout: layout
	$(PYTHON) scripts/plot_layout.py $(GDS) doc/plots/layout.png --layers $(LAYERS)

demo:
	signoff sim signoff/caber.toml swing --corner tt
	$(PYTHON) scripts/plot_swing.py build/signoff/caber.sim.swing/spec/swing/tt doc/plots/swing.png

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration is run whole; the open items follow.
signoff: layout wire-loads
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Block benches at the corner crossings, outside CI; tables in build/crossings.
crossings: wire-loads
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) --extracted build/extracted/caber_pixel.spice

clean:
	rm -rf build
