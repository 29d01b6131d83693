# Rolvane

CONFIG := signoff/rolvane.toml
CROSSINGS := crossings/rolvane_crossings.toml
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
JOBS ?= 3
OUT ?= build

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

# crossings, each bench once per corner
CROSSING_CORNERS := ss_hot ff_hot_low_supply ss_cold_res_low ff_hot_res_high
CROSSING_BENCHES := compliance startup noise supply match dc trim
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),crossing-$(corner)-$(bench)))

# mismatch at tt, fixed seed
SEED := 1
SAMPLES := 200
# Every compliance sample sweeps 291 operating points, each through gmin
# stepping, at about 3 minutes a sample, so 50 samples take an hour on 3 cores.
COMPLIANCE_SAMPLES := 50
MISMATCH_RUNS := mismatch-trim mismatch-supply mismatch-startup mismatch-compliance

.PHONY: typical test layout signoff crossings mismatch clean $(CROSSING_RUNS) $(MISMATCH_RUNS)

# the generator at tt: eight currents, supply current and noise
typical: $(GDS)
	@mkdir -p build
	signoff sim $(CONFIG) dc noise --corner tt --out build/typical > build/typical.log || { cat build/typical.log; exit 1; }
	@$(PYTHON) -m rolvane.typical build/typical.log

test:
	$(PYTHON) -m pytest -q tests

# drawn cells, from the Python that has the klayout module
GDS := build/gds/rolvane_array.gds build/gds/rolvane_casbias.gds

layout:
	$(PYTHON_EXE) layout/core.py build/gds

# the benches simulate the extracted cells, so the runs below need the GDS
$(GDS) &: layout/core.py layout/placement.py
	$(PYTHON_EXE) layout/core.py build/gds

signoff:
	signoff run $(CONFIG)

crossings: $(CROSSING_RUNS)

# The corner names hold underscores only, so the last dash parts corner from bench.
$(CROSSING_RUNS): crossing-%: $(GDS)
	mkdir -p $(OUT)/crossings
	signoff sim $(CROSSINGS) $(lastword $(subst -, ,$*)) --corner $(patsubst %-$(lastword $(subst -, ,$*)),%,$*) \
		-j $(JOBS) --out $(OUT)/crossings/$* | tee $(OUT)/crossings/$*.log

mismatch: $(MISMATCH_RUNS)

mismatch-trim mismatch-supply mismatch-startup: mismatch-%: $(GDS)
	mkdir -p $(OUT)/mismatch
	signoff sim $(CONFIG) $* --corner tt --samples $(SAMPLES) --seed $(SEED) -j $(JOBS) \
		--out $(OUT)/mismatch/$* | tee $(OUT)/mismatch/$*.log
	$(PYTHON) -m rolvane.mismatch $(OUT)/mismatch/$* $* --samples $(SAMPLES) | tee $(OUT)/mismatch/$*.rst

# The compliance row is judged at 1.62 V, so its samples are too.
mismatch-compliance: $(GDS)
	mkdir -p $(OUT)/mismatch
	signoff sim $(CONFIG) compliance --corner tt --at vdd=1.62 --samples $(COMPLIANCE_SAMPLES) --seed $(SEED) \
		-j $(JOBS) --out $(OUT)/mismatch/compliance | tee $(OUT)/mismatch/compliance.log
	$(PYTHON) -m rolvane.mismatch $(OUT)/mismatch/compliance compliance --samples $(COMPLIANCE_SAMPLES) \
		| tee $(OUT)/mismatch/compliance.rst

clean:
	rm -rf build
