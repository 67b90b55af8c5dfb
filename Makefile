SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: check test signoff stage pamp trim clkgen bias budget headroom

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# the whole stage at one corner, printing its figures
stage:
	$(SIGNOFF) sim signoff/motra.toml stage --corner $(CORNER)

pamp:
	$(SIGNOFF) sim signoff/motra_pamp.toml pamp --corner $(CORNER)

trim:
	$(SIGNOFF) sim signoff/motra.toml trim --corner $(CORNER)

clkgen:
	$(SIGNOFF) sim signoff/motra.toml clkgen --corner $(CORNER)

bias:
	$(SIGNOFF) sim signoff/motra.toml bias --corner $(CORNER)

budget:
	$(PYTHON) benches/gate_budget.py

# peak device voltages, gate extremes and junctions of the amplifier and its bootstraps (outside CI)
headroom:
	$(SIGNOFF) sim signoff/motra.toml headroom --corner $(CORNER) --out build/signoff/headroom_$(CORNER)
