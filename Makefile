# Rolvane

CONFIG := signoff/rolvane.toml
CROSSINGS := crossings/rolvane_crossings.toml
PYTHON ?= python3
JOBS ?= 3
OUT ?= build

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

# crossings, each bench once per corner
CROSSING_CORNERS := ss_hot ff_hot_low_supply ss_cold_res_low ff_hot_res_high
CROSSING_BENCHES := compliance startup noise supply match dc trim
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),crossing-$(corner)-$(bench)))

.PHONY: typical test signoff crossings clean $(CROSSING_RUNS)

# the generator at tt: eight currents, supply current and noise
typical:
	signoff sim $(CONFIG) dc noise --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

crossings: $(CROSSING_RUNS)

# The corner names hold underscores only, so the last dash parts corner from bench.
$(CROSSING_RUNS): crossing-%:
	mkdir -p $(OUT)/crossings
	signoff sim $(CROSSINGS) $(lastword $(subst -, ,$*)) --corner $(patsubst %-$(lastword $(subst -, ,$*)),%,$*) \
		-j $(JOBS) --out $(OUT)/crossings/$* | tee $(OUT)/crossings/$*.log

clean:
	rm -rf build
