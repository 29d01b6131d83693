# Rolvane

CONFIG := signoff/rolvane.toml
PYTHON ?= python3

.PHONY: typical test signoff clean

# the generator at tt: eight currents, supply current and noise
typical:
	signoff sim $(CONFIG) dc noise --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
