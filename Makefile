# ------------------------------------------------------------------------------
# Makefile   Build, test and sign off RAPTIL
# ------------------------------------------------------------------------------

PYTHON  ?= python3
KITS    := sky130
CONFIGS := signoff/sky130_primitives.toml signoff/sky130_slice.toml
SETUP   := build/.setup

.PHONY: all build test signoff check-layout floorplan figures datasheet mirror-sweep comparator-figures setup clean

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

check-layout: build
	$(PYTHON) -m raptil.layout_check build/sky130/gds/sar_slice.gds

# Picture of the built slice for the datasheet
floorplan: build
	$(PYTHON) -m raptil.floorplan build/sky130/gds/sar_slice.gds doc/generated/sky130_slice_floorplan.png

figures:
	$(PYTHON) -m raptil.analysis.mismatch build/signoff/sky130_primitives/spec/values.csv

# Tables and plots for doc/, from the last full sign-off run of the configuration
DATASHEET_PARTS := mim_tile guard_ring pair mirror switch
SLICE_PARTS     := cdac ref_buffer

datasheet:
	@for part in $(DATASHEET_PARTS); do \
	    $(PYTHON) -m raptil.datasheet sky130_primitives $$part > doc/generated/sky130_$$part.rst.new \
	        && mv doc/generated/sky130_$$part.rst.new doc/generated/sky130_$$part.rst || exit 1; \
	done
	@for part in $(SLICE_PARTS); do \
	    $(PYTHON) -m raptil.datasheet sky130_slice $$part > doc/generated/sky130_$$part.rst.new \
	        && mv doc/generated/sky130_$$part.rst.new doc/generated/sky130_$$part.rst || exit 1; \
	done
	$(PYTHON) -m raptil.plots sky130_primitives pair_sigma doc/generated/sky130_pair_sigma.png
	$(PYTHON) -m raptil.plots sky130_primitives mirror_sweep doc/generated/sky130_mirror_sweep.png
	@for plot in buffer_loop buffer_psrr buffer_step; do \
	    $(PYTHON) -m raptil.plots sky130_slice $$plot doc/generated/sky130_$$plot.png || exit 1; \
	done

# Long form of the mirror bench for the datasheet, not run in CI. The sweep
# goes below the output's compliance on purpose, so signoff sim reports the
# row missed there; the plot step fails instead if any point left no record.
MIRROR_VOUT := 0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1,1.2,1.3,1.4,1.5

mirror-sweep: build
	-signoff sim signoff/sky130_primitives.toml mirror --at vout=$(MIRROR_VOUT)

# Comparator tables and plots from signoff sim of its three benches, so that
# they can be refreshed without a whole run of the slice configuration
COMPARATOR_BENCHES := comparator_offset comparator_noise comparator_noise_calibration

comparator-figures: build
	@for bench in $(COMPARATOR_BENCHES); do \
	    signoff sim signoff/sky130_slice.toml $$bench || exit 1; \
	done
	$(PYTHON) -m raptil.datasheet sky130_slice comparator > doc/generated/sky130_comparator.rst.new \
	    && mv doc/generated/sky130_comparator.rst.new doc/generated/sky130_comparator.rst
	$(PYTHON) -m raptil.plots sky130_slice comparator_offset doc/generated/sky130_comparator_offset.png
	$(PYTHON) -m raptil.plots sky130_slice comparator_probit doc/generated/sky130_comparator_probit.png

clean:
	rm -rf build
