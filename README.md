# iseo-trim

iseo-trim is a Python library of analog layout primitives for IHP SG13G2, written on klayout.db. It places matched devices by gradient-aware common-centroid patterns, draws guard rings, dummies and diffusion breaks, and writes each block's schematic netlist from the same description as its layout. The library is proved on the source-switched charge pump of a crystal-less FLL and on the npn13G2 current reference that biases it through a 4-bit trim.

The first cells are the pump's two current-source mirrors:

| cell | contents |
|---|---|
| pump_nmos_mirror | MN0, MN1, MN2 (2, 8 and 4 units) in one common-centroid array, cascodes MNC0 to MNC2, dummies, ptap ring |
| pump_pmos_mirror | MP0, MP1 (4 and 8 units) in one common-centroid array, dummies, n-well tied only by its ntap ring |

The unit sizes, unit counts and pattern seed are in `blocks/charge_pump.sizes.toml`. Placement reports and schematic netlists of both cells are committed under `views/`.

## Set-up and use

On a fresh machine two commands do everything:

    make        # installs what is missing into .venv, builds every layout and netlist, runs the sign-off
    make test   # pytest, then the same sign-off

`make views` copies the built netlists and placement reports over the committed ones after a change of sizes or generator.

## Sign-off

The project is signed off by `signoff`, a tool installed on the machine (it is not a Python package and is not installed by `make`). `make` and `make test` run `signoff run signoff/fll_pump.toml`. It runs the kit's KLayout DRC deck, LVS with Magic and Netgen, parasitic extraction, the benches on the extracted netlists over the specification's corners, the checks of committed views and the planted faults.

Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. The specification is `signoff/fll_pump.limits.toml`, a locked copy that is never edited.

## Dependencies

| dependency | used for | installed by |
|---|---|---|
| KLayout Python module (klayout) | drawing, the kit's PCells | `make`, from PyPI into .venv |
| NumPy | the kit's PCell code | `make`, from PyPI into .venv |
| psutil | the kit's PCell library reads the process chain with it | `make`, from PyPI into .venv |
| pytest | tests | `make`, from PyPI into .venv |
| spicelib, Optuna, SciPy | sizing flow | declared as the `sizing` extra; `make` installs them once the sizing flow is in the tree |
| ngspice, Magic, Netgen, KLayout | simulation, extraction and rule decks, run by `signoff` | on the machine |
| IHP SG13G2 kit | PCells, models and decks | on the machine under `$PDK_ROOT` |
| GNU make, patch | build, planted faults | `.ci/run`, with apt-get where missing |

## Repository

| path | contents |
|---|---|
| iseo_trim/ | the library |
| blocks/ | block descriptions, layout scripts and sizes files |
| signoff/ | sign-off configuration, locked limits, pending list |
| views/ | generated schematic netlists and placement reports |
| doc/ | design review and datasheets |
| runs/ | short reports of runs, each named by its run |
| tests/ | pytest files, cases/ (own inputs), fixtures/ (from elsewhere), faults/ (patches) |
