VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff run signoff/fll_pump.toml

.PHONY: all layouts views benches test pytest antenna signoff clean

all: layouts signoff

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q $$(python3 tools/requirements.py dev sizing)
	touch $@

layouts: $(VENV)/installed
	$(PYTHON) blocks/pump_mirrors.py --out build
	$(PYTHON) blocks/charge_pump.py --out build
	$(PYTHON) blocks/current_reference.py --out build

# The package is not installed into the venv. Scripts and tests import it from the
# work tree, so a patched copy of the project runs its own code.

# Copy the built schematic netlists and placement reports over the committed ones.
views: layouts
	cp build/views/*.spice build/views/*.placement.txt views/

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# Short form of the pump and reference benches, three corners, on the schematic and on signoff's
# extracted netlist. signoff cannot hold the pump rows yet: each of them is about fll_pump, which
# is not built. The reference's extracted netlist carries wire resistance, and its start-up and step
# transients take minutes, so it runs at typical here; signoff's own reference bench runs every corner.
benches: layouts
	$(PYTHON) blocks/pump_benches.py --corners typical,slow_cold,fast_hot --out build/benches
	signoff extract signoff/fll_pump.toml charge_pump
	$(PYTHON) blocks/pump_extracted.py --corners typical,slow_cold,fast_hot --samples 0 --out build/extracted_benches
	$(PYTHON) blocks/reference_benches.py --corners typical,slow_cold,fast_hot --out build/reference_benches
	signoff extract signoff/fll_pump.toml current_reference
	$(PYTHON) blocks/reference_benches.py --netlist build/extracted/current_reference.spice \
		--corners typical --out build/reference_extracted

# The kit's antenna deck on every cell of the library; signoff's drc leaves antennas out.
antenna: layouts
	$(PYTHON) -m iseo_trim.antenna signoff/fll_pump.toml --out build/antenna

signoff: layouts
	$(SIGNOFF)

test: pytest antenna benches signoff

clean:
	rm -rf build
