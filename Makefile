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

# Put the venv first, so that the bench commands that signoff starts as python3 find numpy.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv test signoff pytest pending sim tuning plots loop-long

venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest matplotlib
	touch $@

test: venv
	@status=0; \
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
sim: venv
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

tuning: venv
	@mkdir -p build/plots
	@status=0; \
	signoff sim signoff/biar.toml tuning --corner $(PLOT_CORNER) || status=$$?; \
	$(PYTHON) benches/plot_tuning.py $(TUNING_RUNS) $(PLOT_CORNER) build/plots/tuning_$(PLOT_CORNER).png || exit 1; \
	exit $$status

plots: sim tuning
	cp build/plots/lock_$(PLOT_CORNER).png build/plots/tuning_$(PLOT_CORNER).png doc/

# The whole transistor loop from a 1 ns displacement in one run, at the typical corner. It takes
# about 40 CPU-minutes, so its configuration gives signoff three times the usual patience.
loop-long: venv
	@mkdir -p build
	@printf '%s\n' 'include = "signoff/biar.toml"' 'patience = 3' '' '[[bench]]' \
	  'name = "loop_long"' \
	  'cell = ["pfd", "cp", "lf", "ring", "comparator", "divider", "bias", "phbuf"]' \
	  'command = "python3 benches/loop.py long"' 'minutes = 90' > build/loop_long.toml
	signoff sim build/loop_long.toml loop_long --corner typ
	@echo "per-edge log: $(LONG_RUN)/long_edges.csv"
