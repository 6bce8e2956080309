# ---------------------------------------------------------------------------
# Makefile                wakefd build, simulation and checks
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tools sim test check

# the schematic rows need no generated files yet
all: tools

tools:
	@command -v ngspice >/dev/null || { echo "ngspice not found"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff not found"; exit 1; }
	@$(PYTHON) -c "import numpy" || { echo "numpy not found for $(PYTHON)"; exit 1; }

sim: all
	$(SIGNOFF) sim signoff/wakefd.toml settle --corner tt

test:
	$(PYTHON) -m pytest -q tests

check: all test
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending
