# iseo-trim

iseo-trim is a Python library of analog layout primitives for IHP SG13G2, written on klayout.db. It places matched devices by gradient-aware common-centroid patterns, draws guard rings, dummies and diffusion breaks, and writes each block's schematic netlist from the same description as its layout. The library is proved on the charge pump of a crystal-less FLL, whose matched sources are steered, and on the npn13G2 current reference that biases it through a 4-bit trim.

The cells so far are the pump's two current-source mirrors, the whole pump, the current reference and fll_pump, the two wired together, each laid out and signed off:

| cell | contents | views |
|---|---|---|
| pump_nmos_mirror | MN0, MN1, MN2 (2, 8 and 4 units) in one common-centroid array, cascodes MNC0 to MNC2, dummies, ptap ring | layout, schematic |
| pump_pmos_mirror | MP0, MP1 (4 and 8 units) in one common-centroid array, cascodes MPC0 and MPC1, dummies, n-well tied only by its ntap ring | layout, schematic |
| charge_pump | both mirrors, steering switch pairs, the PARK buffer, cascode bias, UP and DN drivers, each in its own tap ring; the cap_cmim loop filter, decoupling and Miller arrays drawn over them | layout, schematic |
| current_reference | Banba core on npn13G2 (Q1 amid Q2's eight units) and interdigitated rppd segments, NMOS-input amplifier, start-up released on Q1's base-emitter voltage, 4-bit trim DAC in one common-centroid PMOS array with the core | layout, schematic |
| fll_pump | current_reference (mirrored) and charge_pump side by side, IBIAS on one straight strap, the reference in a ptap guard ring, the reference's supplies strapped to the pump's own pins | layout, schematic |

The library's primitives are in `iseo_trim/`: common-centroid placement (`placement`), mirrors (`mirror`), rows of devices in a tap ring (`rows`), the interdigitated switch pair (`pair`), cap_cmim arrays with a dummy ring (`caparray`), npn13G2 arrays (`hbtarray`), rppd segment arrays (`resarray`), guard rings, and routing with a channel of one Metal4 track a net (`route`). The three arrays share their input checks and report pieces (`arrays`). `antenna` runs the kit's antenna deck on every cell, because signoff's drc leaves antennas out. `layoutcheck` reads a built GDS and checks that a mirror's array is centred in its ring and that the reference's row, HBT and resistor arrays are centred between their ring and their wiring, that every unit has its drain on the centre strip, and that every tap ring reaches its rail's pin through metal.

The unit sizes, unit counts and pattern seed are in `blocks/charge_pump.sizes.toml`, which the sizing flow writes, and in `blocks/current_reference.sizes.toml`. Placement reports and schematic netlists are committed under `views/`. The datasheets are `doc/fll_pump.md`, `doc/charge_pump.md` and `doc/current_reference.md`.

## Benches and sizing

The pump benches are plain ngspice decks under `benches/`. The measuring part of updn, ripple, supply and pulse is in a shared body (`benches/NAME.inc`), included by two decks: `benches/NAME.sp` drives the pump's IBIAS from a bench source that stands in for the reference's trim DAC, 2.5 uA x (B + code) / (B + 7.5) with B = 26 (`benches/trim_search.inc`), and `benches/fll/NAME.sp` runs fll_pump and sets its TRIM0 to TRIM3 (`benches/trim_codes.inc`). Both search the 16 codes for the one whose mean of UP and DN at VCTRL = 0.6 V is nearest 10 uA. `blocks/size_pump.py` sizes the pump on the schematic over the seven corners of the specification with Optuna and runs the 40-sample Monte Carlo at typical. `make benches` runs the pump decks at typical with the project's own runner, on the schematic and on the extracted netlists. `make flow` runs the rest out of CI: the pump benches on the schematic with their operating points, both blocks on the schematic and the extracted netlists at every corner, the Monte Carlo runs, the sign-off's flow scope and the datasheet's trim table and plot; their figures are kept in `runs/`. `blocks/pump_segments.py` splits the long matched devices into segments in series and measures the charge a pulse passes, to show where the kit's quasi-static models stop holding.

The reference benches are `benches/reference*.sp`: IBIAS over temperature and supply at code 8, the start-up from a 10 us supply ramp against the DC point, IBIAS at every code, and the response to a current step on the gate line. `blocks/reference_benches.py` runs them at every corner on the schematic or on the extracted netlist, with the start-up Monte Carlo at slow_cold, and `iseo_trim/refmeasure.py` holds their measures. signoff runs `benches/reference.sp` itself for the reference's tempco and line rows.

## Set-up and use

On a fresh machine two commands do everything:

    make        # installs what is missing into .venv, builds every layout and netlist, runs the sign-off
    make test   # pytest, the antenna deck, then the same sign-off

`make views` copies the built netlists and placement reports over the committed ones after a change of sizes or generator.

## Sign-off

The project is signed off by `signoff`, a tool installed on the machine (it is not a Python package and is not installed by `make`). `make` and `make test` run `signoff run signoff/fll_pump.toml`. It runs the kit's KLayout DRC deck, LVS with Magic and Netgen, parasitic extraction, the benches on the extracted netlists over the specification's corners, the checks of committed views and the planted faults.

The configuration has two scopes. The default, `ci`, holds the ripple bench on fll_pump and the reference's own bench. The scope `flow` (`signoff run signoff/fll_pump.toml -D scope=flow`, part of `make flow`) adds the supply, pulse, updn and startup benches and the two faults that the updn and startup rows catch. The updn and startup rows hold 40 Monte Carlo samples each, and on the extracted fll_pump those benches take over two hours of one core, past the CI job's budget of 100 core-minutes. In the `ci` scope their rows stand in `signoff/pending` with the figures of the last flow run. `make trimcodes` checks that the trim code that the ripple bench found at each corner is the one of the datasheet's trim table and that the codes sit where the trim flow accepts them. It is not part of `make test`, because at slow_cold a ripple run's first operating point sometimes lands on the reference's near-dead state, which leaves that corner without a code.

Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. The specification is `signoff/fll_pump.limits.toml`, a locked copy that is never edited.

## Dependencies

| dependency | used for | installed by |
|---|---|---|
| KLayout Python module (klayout) | drawing, the kit's PCells | `make`, from PyPI into .venv |
| NumPy | the kit's PCell code | `make`, from PyPI into .venv |
| psutil | the kit's PCell library reads the process chain with it | `make`, from PyPI into .venv |
| pytest, pytest-xdist | tests, on two workers | `make`, from PyPI into .venv |
| spicelib, Optuna | batch ngspice runs and the sizing search | `make`, from PyPI into .venv (the `sizing` extra) |
| Matplotlib | the datasheet's plot | `make`, from PyPI into .venv (the `plots` extra) |
| ngspice, Magic, Netgen, KLayout | simulation, extraction and rule decks, run by `signoff` | on the machine |
| IHP SG13G2 kit | PCells, models and decks | on the machine under `$PDK_ROOT` |
| GNU make, patch | build, planted faults | `.ci/run`, with apt-get where missing |

## Repository

| path | contents |
|---|---|
| iseo_trim/ | the library |
| blocks/ | block descriptions, layout scripts and sizes files |
| signoff/ | sign-off configuration, locked limits, pending list |
| benches/ | ngspice decks of the pump and reference benches, their shared bodies and the two trim searches; fll/ holds the decks on fll_pump |
| views/ | generated schematic netlists and placement reports |
| doc/ | design review and datasheets |
| runs/ | short reports of runs, each named by its run |
| tests/ | pytest files, cases/ (own inputs), fixtures/ (from elsewhere), faults/ (patches) |
