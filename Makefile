# Biar
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIMS := build/signoff/biar.sim

.PHONY: test signoff pytest pending sim tuning plots

test: signoff pytest pending

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

sim:
	signoff sim signoff/biar.toml loop --corner typ
	$(PYTHON) benches/plot_lock.py $(SIMS).loop/spec/loop/typ/loop.txt doc/lock_typ.png

tuning:
	signoff sim signoff/biar.toml tuning --corner typ
	$(PYTHON) benches/plot_tuning.py $(SIMS).tuning/spec/tuning doc/tuning_typ.png

plots: sim tuning
