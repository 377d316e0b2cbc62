# Pixel readout channel

SHELL := bash

CONFIG := signoff/pixel.toml
DRAWN := follower csa bias feedback comparator phase_gen pixel_channel
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
BENCHES := hits recovery rise noise loop threshold leakage power startup comparator bias follower

.PHONY: sim check crossings layout plots model lock clean

# run every bench once at the typical corner
sim:
	@for bench in $(BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# the whole sign-off of every configuration, every corner and mismatch sample
check: layout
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

# each block's bench at the crossing corners, outside CI
crossings:
	crossings/run.sh

# GDS of every drawn block into build/gds
layout:
	@mkdir -p build/gds
	BLOCKS="$(DRAWN)" klayout -zz -r layout/build.py

# picture of the drawn channel for the documents
plots: layout
	GDS=build/gds/pixel_channel.gds PNG=doc/pixel_channel_layout.png WIDTH=700 klayout -zz -r layout/plot.py

model:
	@echo "model: the Python model is not built yet (see signoff/pending)" >&2
	@exit 1

lock:
	signoff lock

clean:
	rm -rf build
