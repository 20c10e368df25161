Trim flow
=========

The pump current is trimmed by the reference's 4-bit DAC, which mirrors the core current into the output as B + code units. The code is chosen at each corner on the extracted netlists, and B is fixed after extraction.

Acceptance of a round
---------------------

A round of sizing, layout and extraction is kept only when its extracted trim codes meet both conditions:

- the typical corner lands on code 7 or 8,
- every corner lies from code 2 to code 13, so two codes of margin remain at either end.

The same condition is held on the codes that signoff's benches find. ``make flow`` runs the flow scope of the sign-off, writes the per-corner trim table into the datasheet (``python -m iseo_trim.trimtable table``) from the updn bench's runs, which signoff keeps beside its report.json, and then checks it (``check``): the table must equal the run, typical must sit on code 7 or 8, every corner on codes 2 to 13, and every Monte Carlo sample on codes 1 to 14. ``make trimcodes`` runs ``python -m iseo_trim.trimtable codes`` on the CI scope's sign-off, which compares the codes that the ripple bench found at each corner with the datasheet's table and applies the same limits. It is not part of CI yet: at slow_cold a ripple run's first operating point sometimes lands on the reference's near-dead state, and that corner then has no code, so the check would fail a job at random (``todo:check:trim_centre``).

The pump's own gain
-------------------

The trim range also carries the pump's own gain spread, the current at the nominal IBIAS against four times IBIAS. An input cascode that runs out of headroom at fast_hot moved it by 4.1 % in the first sizing (design review V5), which is close to two codes. The pump's sizing therefore aims to hold it within half a code (1.1 %) at every corner. Sizing run 2026-12-19-sizing-3 met that at every corner but fast_hot, where it reads 2.5 %, and that case stands in ``signoff/pending`` as ``todo:miss:pump_gain``. With B = 26 half a code is 1.49 % at typical (run 2026-12-21-trim-range), so the aim of 1.1 % is now tighter than the trim's own rounding. The updn bench prints the figure as ``gain_error_pct``, and the pump's datasheet gives it per corner.
