# Rolvane

CONFIG := signoff/rolvane.toml
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)

.PHONY: typical test layout signoff clean

# the generator at tt: eight currents, supply current and noise
typical:
	signoff sim $(CONFIG) dc noise --corner tt

test:
	$(PYTHON) -m pytest -q tests

# drawn cells, from the Python that has the klayout module
layout:
	$(PYTHON_EXE) layout/core.py build/gds

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
