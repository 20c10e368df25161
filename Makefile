VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff run signoff/fll_pump.toml

.PHONY: all layouts views test pytest signoff clean

all: layouts signoff

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q $$(python3 tools/requirements.py dev)
	touch $@

layouts: $(VENV)/installed
	$(PYTHON) blocks/pump_mirrors.py --out build

# The package is not installed into the venv. Scripts and tests import it from the
# work tree, so a patched copy of the project runs its own code.

# Copy the built schematic netlists and placement reports over the committed ones.
views: layouts
	cp build/views/*.spice build/views/*.placement.txt views/

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

signoff: layouts
	$(SIGNOFF)

test: pytest signoff

clean:
	rm -rf build
