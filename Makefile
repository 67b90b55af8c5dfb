SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: check test signoff stage residue clkgen switches headroom

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# whole stage at typical; its bench is not built yet, so this fails plainly
stage:
	$(SIGNOFF) sim signoff/motra.toml stage --corner $(CORNER)

residue:
	$(SIGNOFF) sim signoff/motra.toml residue_path --corner $(CORNER)
