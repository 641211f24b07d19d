# Biar
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIMS := build/signoff/biar.sim
LOOP_RUNS := $(SIMS).loop/spec/loop
TUNING_RUNS := $(SIMS).tuning/spec/tuning
# Corner of the plots in doc/, which the README's captions name
PLOT_CORNER := typ
LONG_RUN := build/signoff/loop_long.sim.loop_long/spec/loop_long/typ
# The noise budget runs inside the model bench at the slow corner alone
NOISE_RUN := $(SIMS).model/spec/model/slow/noise
# Drawn ring, built by Magic in its own folder so that the generated cells land there
LAYOUT_DIR := build/layout
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# KLayout's Python module is in $PYTHON_EXE, not in the venv
KLAYOUT_PYTHON = $(shell for python in "$$PYTHON_EXE" python3 python; do \
  [ -n "$$python" ] && "$$python" -c "import klayout.lay" 2>/dev/null && { echo "$$python"; break; }; done)

# Put the venv first, so that the bench commands that signoff starts as python3 find numpy.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv test signoff pytest pending sim tuning plots loop-long layout gds layout-plot noise noise-plot flow crossings

venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest matplotlib
	touch $@

test: venv
	@status=0; \
	$(MAKE) --no-print-directory layout || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

pytest: venv
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# signoff sim exits 1 when a row printed no figure, so the plot is drawn whenever the bench wrote its
# per-edge log, and the exit code is passed on afterwards.
sim: venv layout
	@mkdir -p build/plots
	@status=0; \
	signoff sim signoff/biar.toml loop --corner $(PLOT_CORNER) || status=$$?; \
	if [ -f $(LOOP_RUNS)/$(PLOT_CORNER)/loop_edges.csv ]; then \
	  $(PYTHON) benches/plot_lock.py $(LOOP_RUNS) $(PLOT_CORNER) build/plots/lock_$(PLOT_CORNER).png || exit 1; \
	else \
	  echo "the loop bench wrote no per-edge log, so there is nothing to plot"; \
	fi; \
	[ $$status -eq 0 ] || echo "signoff sim exited $$status: a row printed no figure, or the bench failed"; \
	exit $$status

tuning: venv layout
	@mkdir -p build/plots
	@status=0; \
	signoff sim signoff/biar.toml tuning --corner $(PLOT_CORNER) || status=$$?; \
	$(PYTHON) benches/plot_tuning.py $(TUNING_RUNS) $(PLOT_CORNER) build/plots/tuning_$(PLOT_CORNER).png || exit 1; \
	exit $$status

plots: sim tuning
	cp build/plots/lock_$(PLOT_CORNER).png build/plots/tuning_$(PLOT_CORNER).png doc/

# The whole transistor loop from a 1 ns displacement in one run, at the typical corner. It takes
# about 40 CPU-minutes, so its configuration gives signoff three times the usual patience.
loop-long: venv layout
	@mkdir -p build
	@printf '%s\n' 'include = "signoff/biar.toml"' 'patience = 3' '' '[[bench]]' \
	  'name = "loop_long"' \
	  'cell = ["pfd", "cp", "lf", "ring", "comparator", "divider", "bias", "phbuf"]' \
	  'command = "python3 benches/loop.py long"' 'minutes = 90' > build/loop_long.toml
	signoff sim build/loop_long.toml loop_long --corner typ
	@echo "per-edge log: $(LONG_RUN)/long_edges.csv"

# The model bench at the slow corner with its noise budget, then the plot of its phase noise. The
# plot is drawn whenever the budget wrote its table, whatever signoff sim returned.
noise: venv layout
	@status=0; \
	signoff sim signoff/biar.toml model --corner slow -j 3 || status=$$?; \
	$(MAKE) --no-print-directory noise-plot || exit 1; \
	exit $$status

noise-plot: venv
	$(PYTHON) benches/plot_noise.py $(NOISE_RUN) doc/phase_noise.png

# Each block's short bench once at every crossing of the specification's ranges, in scratch
# configurations under build/crossings, with the results in build/crossings/results.csv
CROSSINGS_JOBS ?= 4
crossings: venv layout
	$(PYTHON) benches/crossings.py build/crossings --jobs $(CROSSINGS_JOBS)

# Magic exits 0 even when the script stops on a Tcl error, so its log is searched as well. Magic
# writes rppd without EXTBlock, which the kit's devices carry, so it is added to the GDS afterwards.
layout: gds build/extracted/ring_merged.spice

gds: $(LAYOUT_DIR)/ring.gds

$(LAYOUT_DIR)/ring.gds: layout/ring.tcl layout/gds_extblock.py
	@command -v magic >/dev/null || { echo "missing tool: magic"; exit 1; }
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/ring.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@if grep -n "Error parsing\|^Error\|invalid command name" $(LAYOUT_DIR)/magic.log; then \
	  echo "Magic stopped on an error, see $(LAYOUT_DIR)/magic.log"; rm -f $@; exit 1; fi
	@for view in ring.gds ring.lef; do \
	  [ -s $(LAYOUT_DIR)/$$view ] || { echo "layout/ring.tcl wrote no $(LAYOUT_DIR)/$$view"; rm -f $@; exit 1; }; \
	done
	@[ -n "$(KLAYOUT_PYTHON)" ] || { echo "no Python with KLayout's module: set PYTHON_EXE"; rm -f $@; exit 1; }
	$(KLAYOUT_PYTHON) layout/gds_extblock.py $@ || { rm -f $@; exit 1; }
	@echo "built $(LAYOUT_DIR)/ring.gds and ring.lef"

# Magic extracts every finger as its own device, which doubles the benches' CPU, so the netlist
# that they simulate has each set of parallel fingers as one device with m. signoff's extract writes
# the project's netlist where a configuration names one, so Magic's own comes from a configuration
# that names none.
build/extracted/ring.spice: $(LAYOUT_DIR)/ring.gds spice/ring.spice layout/extract.toml
	signoff extract layout/extract.toml ring || { rm -f $@; exit 1; }

build/extracted/ring_merged.spice: build/extracted/ring.spice layout/merge_devices.py
	python3 layout/merge_devices.py $< $@ || { rm -f $@; exit 1; }

# A picture of the drawn ring for the README
layout-plot: layout
	@[ -n "$(KLAYOUT_PYTHON)" ] || { echo "no Python with KLayout's module: set PYTHON_EXE"; exit 1; }
	$(KLAYOUT_PYTHON) benches/plot_layout.py $(LAYOUT_DIR)/ring.gds doc/ring_layout.png

# The control logic through the stock OpenROAD flow into build/flow, with no LVS (see doc/flow.rst)
flow:
	bash flow/run.sh build/flow
