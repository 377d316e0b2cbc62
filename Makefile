# Pixel readout channel

SHELL := bash

CONFIG := signoff/pixel.toml
BENCHES := hits recovery rise noise loop threshold leakage power startup comparator bias follower

.PHONY: sim check layout model lock clean

# run every bench once at the typical corner
sim:
	@for bench in $(BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# the whole sign-off, every corner and mismatch sample
check:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@echo "== signoff run $(CONFIG)"
	@mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/check.log
	@tail -n 1 build/check.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "check: no SIGNOFF PASS or OPEN verdict" >&2; exit 1; }

layout:
	@echo "layout: the channel is not drawn yet (see signoff/pending)" >&2
	@exit 1

model:
	@echo "model: the Python model is not built yet (see signoff/pending)" >&2
	@exit 1

lock:
	signoff lock

clean:
	rm -rf build
