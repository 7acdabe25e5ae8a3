# hogdband: `make` runs every bench at typical (tt, 2.5 V, 27 C) and prints the results
# table; `make check` runs the tests, then the whole sign-off, then the pending list.
PYTHON  ?= python3
VENV    := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG  := signoff/hogdband.toml
BENCHES := sparam noise stage_input stage_gain power imbalance
TYP     := --corner tt --at vdd=2.5 --at temp=27

.PHONY: all results check test signoff venv
all: results

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# One bench after another, each in its own run folder; the tables are joined.
results: venv
	@mkdir -p build
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b $(TYP) > build/sim.$$b.log 2>&1 || { cat build/sim.$$b.log; exit 1; }; done
	@echo "Results at typical (tt, 2.5 V, 27 C), schematic; runs in build/signoff/hogdband.sim.BENCH/"
	@head -2 build/signoff/hogdband.sim.sparam/spec/table.md
	@for b in $(BENCHES); do tail -n +3 build/signoff/hogdband.sim.$$b/spec/table.md; done

test: venv
	$(VENV)/bin/python -m pytest -q

signoff: venv
	signoff run $(CONFIG); status=$$?; echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff
