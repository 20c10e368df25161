# Antenna deck on the library, and antenna diodes on the trim inputs

Command, from the project's root, after `make layouts`:

    taskset -c 0,1 .venv/bin/python -m iseo_trim.antenna signoff/fll_pump.toml --out build/antenna

It runs the kit's antenna deck (rule_decks/antenna.drc) in KLayout 0.30.8 in batch on each cell of the library. The runs were made in a copy of the working tree, on commit 65cb18f with edits of other work in progress that were not yet committed (among them npn13G2 parameters in the reference's netlist and the benches' gate-current check).

## Before the diodes

| cell | markers |
|---|---|
| pump_nmos_mirror | none |
| pump_pmos_mirror | none |
| charge_pump | none |
| current_reference | 80: Ant.b_Metal2 8, Ant.b_Metal3 8, Ant.b_Metal4, Ant.b_Metal5, Ant.b_TopMetal1 and Ant.b_TopMetal2 16 each |

Every marker lies on a gate of MIN0 to MIN3 or MIP0 to MIP3. The cumulative metal-to-gate ratios are 372.2 to 758.6 against the kit's 200. The NMOS gates reach up to 758.6, because each carries a Metal2 gate track across the NMOS logic row before the net joins the PMOS gate. The PMOS gates reach 384.0 to 409.2.

## Diodes tried

With the kit's dantenna from each TRIM input to VSS, the deck found nothing and signoff's drc and lvs passed. The start-up bench at fast_hot then stalled near 0.74 us and was stopped after 25 minutes, while the same deck without the diodes finished in 2.6 s. A deck of two dantenna on ideal sources, one of them ramping from 0 to 1.26 V in 10 us, also stalls at 85 C and finishes at 27 C. The same deck with dpantenna to a ramping VDD finishes at -40, 27, 85 and 125 C. The trim inputs therefore carry dpantenna (0.78 x 0.78 um) to VDD, in a tab of the PMOS logic's n-well.

## With dpantenna

| check | result |
|---|---|
| antenna deck | all four cells clean, 31 rules each |
| `signoff run signoff/fll_pump.toml --only drc,lvs` | drc and lvs pass on all four cells |
| `signoff run signoff/fll_pump.toml --only rebuilt` | pass, after the two views of current_reference were copied from the build |
| `blocks/reference_benches.py --samples 0 --workers 2` on the schematic | every figure at the seven corners as in run 2026-12-20-reference-schematic, but worst_step_lsb at fast_n_slow_p (0.0006885 against 0.0006884) |
| the same at typical and fast_hot on `signoff extract`'s netlist | as in run 2026-12-20-reference-extracted-rc, to its printed digits |

The largest current in a trim source at an operating point of these benches was 0.086 nA.

## Time

| command under `taskset -c 0,1` | wall time |
|---|---|
| `make antenna`, with its `make layouts` | 28.0 and 29.4 s |
| the deck alone, four cells | 20.8 s |
| the deck alone, one cell | 4.9 to 6.0 s |
| `tests/test_antenna.py::test_kit_deck_on_nmos_mirror` | 5.1 to 6.1 s |

Other jobs kept the machine's load average at 3 to 7 during these runs.
