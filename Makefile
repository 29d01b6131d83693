# Rolvane

CONFIG := signoff/rolvane.toml
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)

.PHONY: typical test layout signoff clean

# the generator at tt: eight currents, supply current and noise
typical:
	@mkdir -p build
	signoff sim $(CONFIG) dc noise --corner tt --out build/typical > build/typical.log || { cat build/typical.log; exit 1; }
	@$(PYTHON) -m rolvane.typical build/typical.log

test:
	$(PYTHON) -m pytest -q tests

# drawn cells, from the Python that has the klayout module
layout:
	$(PYTHON_EXE) layout/core.py build/gds

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
