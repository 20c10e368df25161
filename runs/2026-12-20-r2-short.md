# Reference tempco with R2 at 56 segments

We ran `benches/reference.sp` at typical on two schematic netlists of current_reference: the one written from the kept sizes (R2 = 58 segments for each of R2A and R2B), and the one written from a copy of `iseo_trim/` and `blocks/` with `tests/faults/r2_short.patch` applied (56 segments each, counted in the netlist). The runs used the project's runner and `reference_benches.reference_figures`, at commit e4e660a with the benches' uncommitted gate-current lines in the work tree.

| netlist | tempco ppm/C | line %/V | IBIAS at 0.95 V, uA | IBIAS at 1.32 V, uA |
|---|---|---|---|---|
| kept sizes | 36.6 | 0.77 | 2.532 | 2.525 |
| r2_short | 84.9 | 0.76 | 2.585 | 2.578 |

The specification's tempco row allows 50 ppm/C. The shorter R2 raises IBIAS by about 2 % and moves the ratio R2/R1 away from the value that flattens the current, and the test `test_r2_short_fails_the_tempco` reads the same figure. The review's draw gave 27.5 and 75.5 ppm/C for the same change; we did not run its deck.
