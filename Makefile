# ==============================================================================
# Makefile  Simulation and sign-off of the distributed amplifier
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim check test signoff pending crossings clean

# typical corner, while designing
sim:
	signoff sim signoff/taper_amp.toml sparam function --corner tt --samples 0

# tests, then sign-off on every configuration
check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# corner crossings, outside CI
crossings:
	signoff sim crossings/taper_amp_crossings.toml bias sparam noise function enable startup --samples 0 \
	  --corner ss_hot_res_bcs,ff_hot_low_supply,ss_cold_high_supply,tt_passives_wcs,tt_passives_bcs,ff_cold_res_wcs

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
