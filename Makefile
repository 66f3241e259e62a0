# Caber pixel: build, demo and test

JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv configs model layout wire-loads sequencer cosim plot-layout demo test pytest signoff crossings datasheet clean

# Python: a virtual environment of the clone's own, holding the packages that the scripts
# import, so that a fresh clone with an empty HOME needs no set-up. Its bin comes first on PATH,
# so the benches' python3 is this one too. The marker file is written only once pip has
# succeeded; a half-built environment is removed and made again.
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := pytest matplotlib numpy
READY := $(VENV)/packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(READY)

$(READY):
	rm -rf $(VENV)
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	echo $(PACKAGES) > $@

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYERS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
GDS := build/layout/caber_pixel.gds

all: configs model layout wire-loads sequencer cosim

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

build/wire_loads.inc: $(GDS) scripts/wire_loads.py scripts/coupling.py | $(READY)
	signoff extract signoff/caber_drawn.toml caber_pixel
	$(PYTHON) scripts/wire_loads.py build/extracted/caber_pixel.spice \
	    --source "signoff extract signoff/caber_drawn.toml caber_pixel" > $@.new
	mv $@.new $@

# The sequencer's testbench and reset test, built by Icarus from source.
IVERILOG := iverilog -g2012 -Wall -Wno-timescale
SEQUENCER_VVP := build/sequencer/caber_sequencer_tb.vvp build/sequencer/caber_sequencer_reset_tb.vvp

sequencer: $(SEQUENCER_VVP)

build/sequencer/caber_sequencer_tb.vvp: rtl/caber_sequencer.sv tb/caber_pixel_behaviour.sv tb/caber_sequencer_tb.sv
	@mkdir -p build/sequencer
	$(IVERILOG) -o $@ $^

build/sequencer/caber_sequencer_reset_tb.vvp: rtl/caber_sequencer.sv tb/caber_sequencer_reset_tb.sv
	@mkdir -p build/sequencer
	$(IVERILOG) -o $@ $^

# The sequencer compiled for Icarus, as the wafer-sort deck's d_cosim loads it. The wrapper's
# timescale sets d_cosim's time step, and the sequencer, which has no delays, inherits it.
.PHONY: wafer-sort wafer-sort-wrong
COSIM := build/caber_sequencer_cosim.vvp

cosim: $(COSIM)

$(COSIM): tb/caber_sequencer_cosim.sv rtl/caber_sequencer.sv
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -s caber_sequencer_cosim -o $@ tb/caber_sequencer_cosim.sv rtl/caber_sequencer.sv

plot-layout: layout | $(READY)
	$(PYTHON) scripts/plot_layout.py $(GDS) doc/plots/layout.png --layers $(LAYERS)

# The main job: the swing bench on the extracted pixel at tt (signoff extracts the drawn
# layout itself), and its plot.
demo: layout | $(READY)
	signoff sim signoff/caber.toml swing --corner tt -j 1
	$(PYTHON) scripts/plot_swing.py build/signoff/caber.sim.swing/spec/swing/tt doc/plots/swing.png \
	    --title "Caber swing bench at tt, extracted pixel (make demo)"

test: all pytest signoff

pytest: | $(READY)
	$(PYTHON) -m pytest -q tests

# Each configuration is run whole; the open items follow.
signoff: layout wire-loads | $(READY)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Block benches at the corner crossings, outside CI; tables in build/crossings.
crossings: wire-loads | $(READY)
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) --extracted build/extracted/caber_pixel.spice

# The wafer-sort figure: the sequencer in Icarus on the extracted pixel at tt.
wafer-sort: layout cosim | $(READY)
	signoff sim signoff/caber.toml wafer_sort --corner tt
	$(PYTHON) scripts/plot_wafer_sort.py build/signoff/caber.sim.wafer_sort/spec/wafer_sort/tt doc/plots/wafer_sort.png \
	    --title "Caber wafer sort, wafer_sort bench at tt, extracted pixel, sequencer in Icarus"

# Wafer sort on a wrong pixel, outside CI: a copy of the project with the planted red-step
# slip, its layout built and matched by LVS, and the wafer_sort bench at tt. It must end in FAIL,
# so the target fails unless the run prints pass = 0.
WRONG := build/wafer_sort_wrong

wafer-sort-wrong: | $(READY)
	rm -rf $(WRONG)
	mkdir -p $(WRONG)
	git ls-files -z --cached --others --exclude-standard | rsync -a --from0 --files-from=- . $(WRONG)
	cd $(WRONG) && patch -p1 --quiet < tests/cases/wafer_sort_wrong_step.patch
	$(MAKE) -C $(WRONG) layout cosim
	cd $(WRONG) && signoff extract signoff/caber_drawn.toml caber_pixel
	cd $(WRONG) && signoff sim signoff/caber.toml wafer_sort --corner tt | tee wafer_sort.log
	grep -q 'pass = 0' $(WRONG)/build/signoff/caber.sim.wafer_sort/spec/wafer_sort/tt/run.log

# PIXEL=schematic fits the model and runs the comparison decks on the
# schematic, for when the layout does not match it.
PIXEL ?= extracted
PIXEL_FLAG := $(if $(filter schematic,$(PIXEL)),--schematic)

# Records outside CI, on the model fitted at tt by the model bench. The fit's printed lines are
# in the bench's command.log; the comparison decks run on the extracted pixel by records-pixel.
RECORDS := build/records
RECORDS_FIT := $(RECORDS)/fit/spec/model/tt/command.log
RECORDS_ARGS := --fit $(RECORDS_FIT) --out $(RECORDS) --jobs $(JOBS)
BRIGHTNESS := $(foreach split,625 525 460,$(foreach level,20p 1n 200n,brightness_$(split)_$(level)))
COMPARISONS := swing swing_fast swing_50k colour_1n common_625_20p $(BRIGHTNESS)

.PHONY: records records-fit records-frequency records-colour records-brightness records-pixel

records: records-frequency records-colour records-brightness

records-fit: $(if $(PIXEL_FLAG),,layout) model | $(READY)
	signoff sim signoff/caber.toml model --corner tt $(PIXEL_FLAG) --out $(RECORDS)/fit

records-frequency: records-fit
	$(PYTHON) scripts/records.py frequency $(RECORDS_ARGS) --copy doc/plots/events_frequency.png

records-colour: records-fit
	$(PYTHON) scripts/records.py colour $(RECORDS_ARGS) --copy doc/plots/colour_sweep.png

records-brightness: records-fit
	$(PYTHON) scripts/records.py brightness $(RECORDS_ARGS) --copy doc/plots/brightness_steps.png

# The same decks on the extracted pixel at tt, one at a time.
records-pixel: $(if $(PIXEL_FLAG),,layout) records | $(READY)
	$(PYTHON) scripts/records.py decks --check
	@for bench in $(COMPARISONS); do \
	    signoff sim records/caber_records.toml $$bench --corner tt -j 1 $(PIXEL_FLAG) --out $(RECORDS)/pixel/$$bench || exit 1; \
	done
	$(PYTHON) scripts/records.py compare --out $(RECORDS) --fit $(RECORDS_FIT) --plots doc/plots --source $(PIXEL)

# The datasheet's tables and curves from the last `make signoff` (outside CI): the rows, the
# brightness-under-colour table from the colour benches' run folders, and the curves. RUN names
# that run in the datasheet and the curve titles.
RUN ?= signoff run of this tree
SPEC := build/signoff/caber/spec

datasheet: | $(READY)
	$(PYTHON) scripts/datasheet_table.py signoff/caber.toml $(SPEC)/values.csv --run "$(RUN)" --update doc/datasheet.md
	$(PYTHON) scripts/datasheet_table.py signoff/caber.toml $(SPEC)/values.csv --run "$(RUN)" --update README.md
	$(PYTHON) scripts/brightness_table.py signoff/caber.toml $(SPEC) --run "$(RUN)" --update doc/datasheet.md
	$(PYTHON) scripts/plot_datasheet.py $(SPEC) doc/plots --config signoff/caber.toml --run "$(RUN)"

clean:
	rm -rf build
