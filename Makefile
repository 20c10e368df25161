VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff run signoff/fll_pump.toml
REPORT := build/signoff/fll_pump-ci/report.json
FLOW_REPORT := build/signoff/fll_pump-flow/report.json
FLOW_CORNERS := typical,slow_cold,slow_hot,fast_cold,fast_hot,slow_n_fast_p,fast_n_slow_p

.PHONY: all layouts views extracted benches flow test pytest antenna signoff trimcodes clean

all: layouts signoff

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q $$(python3 tools/requirements.py dev sizing plots)
	touch $@

layouts: $(VENV)/installed
	$(PYTHON) blocks/pump_mirrors.py --out build
	$(PYTHON) blocks/charge_pump.py --out build
	$(PYTHON) blocks/current_reference.py --out build
	$(PYTHON) blocks/fll_pump.py --out build

# The package is not installed into the venv. Scripts and tests import it from the
# work tree, so a patched copy of the project runs its own code.

# Copy the built schematic netlists and placement reports over the committed ones.
views: layouts
	cp build/views/*.spice build/views/*.placement.txt views/

# One extraction of each cell a job, for pytest and the benches alike. signoff run extracts
# again for its own checks.
extracted: layouts
	signoff extract signoff/fll_pump.toml charge_pump current_reference

# Two workers, one ngspice thread each. A test module stays on one worker, so a module's
# fixtures run once. test_pump_pulses.py is named first, because its extracted charge run is the
# longest test and should start while the other worker takes the rest.
pytest: extracted
	$(PYTHON) -m pytest -q -n 2 --dist loadfile tests/test_pump_pulses.py \
		$(filter-out tests/test_pump_pulses.py,$(sort $(wildcard tests/test_*.py)))

# The pump benches at typical with the project's own runner, on the schematic and on the extracted
# netlists with the bench's IBIAS source. signoff runs the same decks on fll_pump, so this is no
# longer part of make test.
benches: extracted
	$(PYTHON) blocks/pump_extracted.py --corners typical --samples 0 \
		--extracted-benches updn,ripple,supply,pulse,acquisition --out build/extracted_benches
	$(PYTHON) blocks/reference_benches.py --netlist build/extracted/current_reference.spice \
		--corners typical --out build/reference_extracted

# The rest of the characterisation, out of CI, whose figures are kept in runs/: the pump on the
# schematic with its operating points and 20 ns pulses, both blocks on the schematic and the
# extracted netlists at every corner, the Monte Carlo runs, the pump's power-up and the margins
# of its PARK buffer's loop.
flow: extracted
	$(PYTHON) blocks/pump_benches.py --corners $(FLOW_CORNERS) --out build/flow/pump_benches
	$(PYTHON) blocks/pump_extracted.py --corners all --samples 40 --out build/flow/pump_extracted
	$(PYTHON) blocks/reference_benches.py --out build/flow/reference_schematic
	$(PYTHON) blocks/reference_benches.py --netlist build/extracted/current_reference.spice \
		--samples 40 --out build/flow/reference_extracted
	$(PYTHON) blocks/pump_powerup.py --states 00,10,01,11 --out build/flow/powerup
	$(PYTHON) blocks/pump_loop.py --out build/flow/loop
	signoff extract signoff/fll_pump.toml fll_pump
	$(PYTHON) blocks/fll_plot.py --out build/flow/fll_plot
	signoff run signoff/fll_pump.toml -D scope=flow
	$(PYTHON) -m iseo_trim.trimtable table $(FLOW_REPORT) --doc doc/fll_pump.md
	$(PYTHON) -m iseo_trim.trimtable check $(FLOW_REPORT) --doc doc/fll_pump.md

# The kit's antenna deck on every cell of the library; signoff's drc leaves antennas out.
antenna: layouts
	$(PYTHON) -m iseo_trim.antenna signoff/fll_pump.toml --out build/antenna

signoff: layouts
	$(SIGNOFF)

# The trim codes of a sign-off run against the datasheet's table and the trim flow's limits. It
# stays out of make test: at slow_cold a ripple run's first operating point sometimes lands on the
# reference's near-dead state, and that corner then has no code (run 2026-12-21-ci-two-cores).
trimcodes:
	$(PYTHON) -m iseo_trim.trimtable codes $(REPORT) --doc doc/fll_pump.md

test: pytest antenna signoff

clean:
	rm -rf build
