# Pixel readout channel

SHELL := bash

CONFIG := signoff/pixel.toml
DRAWN := follower csa bias feedback comparator phase_gen injection pixel_channel
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
BENCHES := hits recovery config rise noise loop threshold leakage power startup comparator bias follower logic_cells
GDS := build/gds/pixel_channel.gds
LOGIC := build/logic/pixel_logic.spice
SWEEPS := build/characterise/swept

# a target whose recipe fails leaves no file behind, so that the next make
# builds and checks it again
.DELETE_ON_ERROR:

.PHONY: sim check test crossings characterise layout plots model logic flow lock clean

# run every bench once at the typical corner, stopping at the first failure
sim: $(GDS) $(LOGIC)
	@for bench in $(BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim $(CONFIG) $$bench --corner tt --out build/sim/$$bench || { echo "sim: bench $$bench failed" >&2; exit 1; }; \
	done

# the whole sign-off of every configuration, every corner and mismatch sample
check: test layout flow
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  signoff run $$config > build/check.$$name.log 2>&1; \
	  cat build/check.$$name.log; \
	  tail -n 1 build/check.$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "check: $$config has no SIGNOFF PASS or OPEN verdict" >&2; status=1; }; \
	done; \
	exit $$status

# RTL bench of the pixel logic in Icarus, failing on any failure
logic:
	tb/run.sh --strict

# route the pixel logic into build/flow and refresh build/logic/pixel_logic.v and .spice
flow:
	flow/run.sh --update

$(LOGIC): rtl/pixel_logic.sv $(wildcard flow/*)
	flow/run.sh --update

# each block's bench at the crossing corners, outside CI
crossings: $(GDS) $(LOGIC)
	crossings/run.sh

# GDS of every drawn block into build/gds, then the wide-metal space rules
# that the kit's DRC deck reports nothing for (layout/wide_space.py)
# The kit's PCells write a fixed file name into the temporary folder, so each
# build takes a folder of its own to avoid a race with a parallel build.
define draw
@mkdir -p build/gds
@tmp=$$(mktemp -d) && BLOCKS="$(DRAWN)" TMPDIR=$$tmp klayout -zz -r layout/build.py; status=$$?; rm -rf $$tmp; exit $$status
@GDS="$(DRAWN:%=build/gds/%.gds)" klayout -zz -r layout/wide_space.py
endef

layout:
	$(draw)

$(GDS): $(wildcard layout/*.py)
	$(draw)

# datasheet curves from the characterisation runs, and the drawn channel
# Points that failed are recorded in the results and left out of the curves,
# so a characterisation with failed points still lets the plots be drawn.
# The plots fail on any run that they need and that left no results.
plots: $(GDS) $(SWEEPS)
	GDS=$(GDS) PNG=doc/pixel_channel_layout.png WIDTH=700 klayout -zz -r layout/plot.py
	python3 characterise/plots.py

$(SWEEPS): | $(GDS) $(LOGIC)
	python3 characterise/run.py || echo "plots: drawing from a characterisation with failed points"

# the Python model at the typical corner, through sign-off on the extracted channel
model: $(GDS)
	signoff sim $(CONFIG) model --corner tt --out build/model/tt

# S-curve fitter and model tests
test:
	python3 -m pytest -q tests

# characterisation sweeps for the datasheet, recorded in doc/characterisation.csv
characterise: $(GDS) $(LOGIC)
	python3 characterise/run.py

lock:
	signoff lock

clean:
	rm -rf build
