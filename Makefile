# ------------------------------------------------------------------------------
# Makefile   Build, test and sign off RAPTIL
# ------------------------------------------------------------------------------

PYTHON  ?= python3
KITS    := sky130
CONFIGS := signoff/sky130_primitives.toml
SETUP   := build/.setup

.PHONY: all build test signoff figures datasheet setup clean

all: build

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: $(SETUP)

$(SETUP): requirements.txt .ci/setup
	bash .ci/setup
	mkdir -p build && touch $@

# ------------------------------------------------------------------------------
# Layouts, netlists and decks
# ------------------------------------------------------------------------------

build: $(SETUP)
	@for kit in $(KITS); do $(PYTHON) -m raptil.build --kit $$kit || exit 1; done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config || status=1; \
	    echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

figures:
	$(PYTHON) -m raptil.analysis.mismatch build/signoff/sky130_primitives/spec/values.csv

# Tables for doc/, from the last full sign-off run of the configuration
datasheet:
	$(PYTHON) -m raptil.datasheet sky130_primitives mim_tile > doc/generated/sky130_mim_tile.rst
	$(PYTHON) -m raptil.datasheet sky130_primitives guard_ring > doc/generated/sky130_guard_ring.rst

clean:
	rm -rf build
