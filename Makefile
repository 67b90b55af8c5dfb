SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: check test layout signoff stage centres pamp trim clkgen bias budget headroom mismatch crossings

check: test layout signoff
	@echo "== signoff/pending"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

# the drawn amplifier core, build/layout/motra_pamp_core.gds
layout:
	$(PYTHON) layout/pamp_core.py

# The configurations run side by side, each into its own log; both logs are
# printed, and the target fails when either run fails.
signoff:
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# the whole stage at one corner, printing its figures
stage:
	$(SIGNOFF) sim signoff/motra.toml stage --corner $(CORNER)

# the whole stage on held inputs at each code region's centre
centres:
	$(SIGNOFF) sim signoff/motra.toml centres --corner $(CORNER)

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

# ten fixed-seed mismatch samples of the residue path at tt (outside CI)
mismatch:
	$(SIGNOFF) sim benches/mismatch.toml pamp --corner tt -j 3 --out build/signoff/mismatch

CROSSINGS := ss_cold_1v98 ff_hot_1v62 ss_cold_rc_low ff_hot_rc_high

# block benches at the four crossing corners (outside CI); thresholds once,
# without mismatch. A failed bench does not stop the others, and the target
# fails at the end.
crossings:
	@status=0; for corner in $(CROSSINGS); do \
	  for bench in clkgen bias strongarm sampler pamp; do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --out build/signoff/crossings_$${bench}_$$corner || status=1; \
	  done; \
	  $(SIGNOFF) sim benches/crossings.toml thresholds --corner $$corner --samples 0 --out build/signoff/crossings_thresholds_$$corner || status=1; \
	done; exit $$status
