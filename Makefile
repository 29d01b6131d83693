# Rolvane

CONFIG := signoff/rolvane.toml
CROSSINGS := crossings/rolvane_crossings.toml
STARTUP_CROSSINGS := crossings/rolvane_startup_crossings.toml
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
JOBS ?= 3
OUT ?= build

# Every bench simulates the drawn cells, and every deck of the configuration
# loads the compiled model, so the runs need both.
CELLS := rolvane_ref rolvane_startup rolvane_trim rolvane_casbias rolvane_filter rolvane_array rolvane_source
GDS := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
OSDI := build/rolvane.osdi

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

# crossings, each bench once per corner
CROSSING_CORNERS := ss_hot ff_hot_low_supply ss_cold_res_low ff_hot_res_high
CROSSING_BENCHES := compliance startup noise supply match dc trim headroom loop startup_hold range_settle
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),crossing-$(corner)-$(bench)))

# The start-up's hold node against the sense device's leakage is worst with
# one device type slow and the other fast.
# The 1 uA range's legs are off against the pull-up's and the transmission
# gate's leakage, so the range ratio (dc) runs there too.
LEAKAGE_CORNERS := sf_hot fs_hot
CROSSING_RUNS += $(foreach corner,$(LEAKAGE_CORNERS),crossing-$(corner)-startup crossing-$(corner)-startup_hold crossing-$(corner)-dc)

# The PMOS cascode bias shares its room between the mirror devices and the
# sink under it, and one device type slow against the other fast moves that
# room most, so headroom and the loop run at sf and fs at both supply ends.
SKEWED_CORNERS := sf_hot fs_hot sf_hot_low_supply fs_hot_low_supply
CROSSING_RUNS += $(foreach corner,$(SKEWED_CORNERS),crossing-$(corner)-headroom crossing-$(corner)-loop)

# mismatch at tt, fixed seed
SEED := 1
SAMPLES := 200
MISMATCH_RUNS := mismatch-trim mismatch-supply mismatch-startup mismatch-compliance

.PHONY: typical test layout pictures model model-defaults model-noise signoff crossings crossing-codes mismatch datasheet range-switch trim-temperature trim-rc clean $(CROSSING_RUNS) $(MISMATCH_RUNS)

# the generator at tt: eight currents, supply current and noise
typical: $(GDS) $(OSDI)
	@mkdir -p build
	signoff sim $(CONFIG) dc noise --corner tt --out build/typical > build/typical.log || { cat build/typical.log; exit 1; }
	@$(PYTHON) -m rolvane.typical build/typical.log

# The junction test extracts every drawn cell.
test: $(GDS)
	$(PYTHON) -m pytest -q tests

# drawn cells, from the Python that has the klayout module
layout:
	$(PYTHON_EXE) layout/core.py build/gds

# the benches simulate the extracted cells, so the runs below need the GDS
$(GDS) &: $(wildcard layout/*.py)
	$(PYTHON_EXE) layout/core.py build/gds

# a picture of every drawn cell in doc/layout/
pictures: $(GDS)
	$(PYTHON_EXE) doc/render_layout.py

# Verilog-A model, compiled by OpenVAF
model: $(OSDI)

$(OSDI): model/rolvane.va
	@mkdir -p build
	openvaf model/rolvane.va -o $(OSDI)

signoff: $(GDS) $(OSDI)
	signoff run $(CONFIG)

crossings: $(CROSSING_RUNS) crossing-codes

# The rows taken at code 16 (the function rows and the range ratio) once at
# the codes either side, at the three corners.
crossing-codes: $(GDS) $(OSDI)
	mkdir -p $(OUT)/crossings
	signoff sim $(CONFIG) dc --corner tt,ss_cold,ff_hot --at code=15,17 -j $(JOBS) --out $(OUT)/crossings/codes \
		| tee $(OUT)/crossings/codes.log

# The corner names hold underscores only, so the last dash parts corner from bench.
# The start-up cell's own bench runs from its own configuration. Only the match
# bench runs its mismatch samples: the other rows with samples repeat a row
# of the nominal devices, which is what a crossing checks, and run at tt in
# CI and in make mismatch.
$(CROSSING_RUNS): crossing-%: $(GDS) $(OSDI)
	mkdir -p $(OUT)/crossings
	signoff sim $(if $(filter startup_hold,$(lastword $(subst -, ,$*))),$(STARTUP_CROSSINGS),$(CROSSINGS)) $(lastword $(subst -, ,$*)) --corner $(patsubst %-$(lastword $(subst -, ,$*)),%,$*) \
		$(if $(filter match,$(lastword $(subst -, ,$*))),,--samples 0) -j $(JOBS) --out $(OUT)/crossings/$* | tee $(OUT)/crossings/$*.log

mismatch: $(MISMATCH_RUNS)

mismatch-trim mismatch-supply: mismatch-%: $(GDS) $(OSDI)
	mkdir -p $(OUT)/mismatch
	signoff sim $(CONFIG) $* --corner tt --samples $(SAMPLES) --seed $(SEED) -j $(JOBS) \
		--out $(OUT)/mismatch/$* | tee $(OUT)/mismatch/$*.log
	$(PYTHON) -m rolvane.mismatch $(OUT)/mismatch/$* $* --samples $(SAMPLES) | tee $(OUT)/mismatch/$*.rst

# The start-up must land in the running state in every sample at both ends of
# the temperature range too.
mismatch-startup: $(GDS) $(OSDI)
	mkdir -p $(OUT)/mismatch
	signoff sim $(CONFIG) startup --corner tt --at temp=-20,27,85 --samples $(SAMPLES) --seed $(SEED) \
		-j $(JOBS) --out $(OUT)/mismatch/startup | tee $(OUT)/mismatch/startup.log
	$(PYTHON) -m rolvane.mismatch $(OUT)/mismatch/startup startup --samples $(SAMPLES) | tee $(OUT)/mismatch/startup.rst

# The compliance row is judged at 1.62 V, so its samples are too.
mismatch-compliance: $(GDS) $(OSDI)
	mkdir -p $(OUT)/mismatch
	signoff sim $(CONFIG) compliance --corner tt --at vdd=1.62 --samples $(SAMPLES) --seed $(SEED) \
		-j $(JOBS) --out $(OUT)/mismatch/compliance | tee $(OUT)/mismatch/compliance.log
	$(PYTHON) -m rolvane.mismatch $(OUT)/mismatch/compliance compliance --samples $(SAMPLES) \
		| tee $(OUT)/mismatch/compliance.rst

# datasheet curves, outside CI
CURVES := doc/plots/curves.toml
SHEET := $(OUT)/datasheet
CORNERS := tt,ss_cold,ff_hot

# The plots are stamped with the commit that the runs were made on.
datasheet: $(GDS) $(OSDI)
	mkdir -p $(SHEET)
	git describe --always --dirty --abbrev=7 > $(SHEET)/commit
	signoff sim $(CURVES) curve_output curve_source_output curve_noise curve_supply_current --corner $(CORNERS) -j $(JOBS) \
		--out $(SHEET)/corners | tee $(SHEET)/corners.log
	signoff sim $(CURVES) curve_trim --corner $(CORNERS) --at temp=27 --at vdd=1.8 -j $(JOBS) \
		--out $(SHEET)/trim | tee $(SHEET)/trim.log
	signoff sim $(CURVES) curve_codes curve_gm curve_model_noise --corner tt -j $(JOBS) --out $(SHEET)/typical \
		| tee $(SHEET)/typical.log
	signoff sim $(CURVES) curve_startup --corner ss_cold -j $(JOBS) --out $(SHEET)/startup | tee $(SHEET)/startup.log
	signoff sim $(CURVES) match --corner tt --samples 50 -j $(JOBS) --out $(SHEET)/match | tee $(SHEET)/match.log
	$(PYTHON) doc/plots/plot.py $(SHEET) doc/plots

# RANGE switched while running, each way, trimmed, outside CI
# signoff sim empties its --out folder, so the commit is taken before the
# run and moved in after it.
RANGE_SWITCH := $(OUT)/range_switch

range-switch: $(GDS) $(OSDI)
	mkdir -p $(OUT)
	git describe --always --dirty --abbrev=7 > $(RANGE_SWITCH).commit
	signoff sim $(CURVES) curve_range_switch --corner $(CORNERS) -j $(JOBS) --out $(RANGE_SWITCH) \
		| tee $(RANGE_SWITCH).log
	mv $(RANGE_SWITCH).commit $(RANGE_SWITCH)/commit
	$(PYTHON) -m rolvane.range_switch $(RANGE_SWITCH) | tee $(RANGE_SWITCH).rst
	$(PYTHON) doc/plots/plot.py --range-switch $(RANGE_SWITCH) doc/plots

# trim codes against temperature on the model, fitted at each corner's process
trim-temperature: $(GDS) $(OSDI)
	mkdir -p $(OUT)/trim_temperature
	signoff sim $(CURVES) trim_temperature --corner $(CORNERS) --at temp=27 --at vdd=1.8 -j $(JOBS) \
		--out $(OUT)/trim_temperature | tee $(OUT)/trim_temperature.log
	for corner in tt ss_cold ff_hot; do \
		echo "$$corner"; \
		$(PYTHON) -m rolvane.trim_temperature table $(OUT)/trim_temperature/spec/trim_temperature/$${corner}_temp_27.0_vdd_1.8/trim_temperature.txt; \
	done | tee $(OUT)/trim_temperature.rst

# The trim alone on an RC extraction, outside CI: a copy of its configuration
# with parasitics = "rc" under build/ (its paths stay relative to the root).
# Sign-off keeps "c", because Magic's resistance extraction counts the
# res_high_po heads' contact resistance that the kit model already holds.
TRIM_RC := $(OUT)/trim_rc

trim-rc: $(GDS)
	mkdir -p $(TRIM_RC)
	git describe --always --dirty --abbrev=7 > $(TRIM_RC)/commit
	sed 's/^parasitics = "c"$$/parasitics = "rc"/' signoff/rolvane_trim.toml > $(TRIM_RC)/rolvane_trim_rc.toml
	grep -q '^parasitics = "rc"$$' $(TRIM_RC)/rolvane_trim_rc.toml
	signoff sim $(TRIM_RC)/rolvane_trim_rc.toml trim_alone --corner $(CORNERS) -j $(JOBS) --out $(TRIM_RC)/run \
		| tee $(TRIM_RC)/run.log

# Verilog-A defaults from one tt run of the model and noise benches and of the
# transistors' noise at three fixed codes, then the model's two benches once
# more on the defaults just written
# The commit is taken before the run, because writing the defaults leaves the
# tree dirty. The first run exits non-zero whenever the old defaults miss their
# rows, which is the usual case here, so rolvane.model checks every run folder
# itself before it writes anything.
MODEL_DEFAULTS := $(OUT)/model_defaults

model-defaults: $(GDS) $(OSDI)
	rm -rf $(MODEL_DEFAULTS)
	mkdir -p $(MODEL_DEFAULTS)
	git describe --always --dirty --abbrev=7 > $(MODEL_DEFAULTS)/commit
	signoff sim $(CURVES) model noise noise_codes --corner tt -j $(JOBS) --out $(MODEL_DEFAULTS)/run \
		| tee $(MODEL_DEFAULTS)/run.log || echo "signoff sim exited with $$?, the run folders are checked next"
	$(PYTHON) -m rolvane.model defaults $(MODEL_DEFAULTS)/run/spec/model/tt_temp_27/fit.json model/rolvane.va \
		--noise $(MODEL_DEFAULTS)/run/spec/noise/tt --codes $(MODEL_DEFAULTS)/run/spec/noise_codes/tt \
		--run "make model-defaults (signoff sim $(CURVES) model noise noise_codes --corner tt) on commit $$(cat $(MODEL_DEFAULTS)/commit)"
	$(MAKE) model
	signoff sim $(CONFIG) model model_noise_codes --corner tt -j $(JOBS) --out $(MODEL_DEFAULTS)/check \
		| tee $(MODEL_DEFAULTS)/check.log

# model noise against the transistors at each corner, trimmed and at three
# fixed codes, the model fitted there and its noise parameters from tt
model-noise: $(GDS) $(OSDI)
	mkdir -p $(OUT)
	signoff sim $(CURVES) noise noise_codes model_noise --corner $(CORNERS) -j $(JOBS) --out $(OUT)/model_noise \
		| tee $(OUT)/model_noise.log
	$(PYTHON) -m rolvane.model noise-table $(OUT)/model_noise | tee $(OUT)/model_noise.rst

clean:
	rm -rf build
