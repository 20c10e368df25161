# dn_finger_dropped on the extracted pump

The planted fault `tests/faults/dn_finger_dropped.patch` was applied to a copy of the project as committed in c5c61f7, where the replica switches are sized from the designed unit counts, so the patch changes MN1 alone. In the copy:

    .venv/bin/python blocks/pump_mirrors.py --out build
    .venv/bin/python blocks/charge_pump.py --out build
    signoff run signoff/fll_pump.toml --only drc,lvs
    signoff extract signoff/fll_pump.toml charge_pump

The schematic lists MN1 as 7 units of two fingers and one device of one finger of half the unit's width (15 fingers of 16). DRC and LVS passed on all three cells, so the fault is invisible to both.

`benches/updn.sp` on the extracted netlist at typical, with the bench's IBIAS source and its code search:

| figure | good layout (run 2026-12-19-pump-extracted) | fault |
|---|---|---|
| trim_code | 7 | 9 |
| pump_current_ua | 9.951 | 10.071 |
| up_ua | 9.954 | 10.394 |
| dn_ua | 9.948 | 9.748 |
| mismatch_pct | 0.425 | 6.772 |

The 6.77 % against the 3 % row matches a hand estimate of one finger in 16 (6.25 %) on top of the good layout's 0.42 %. Its [[fault]] entry (fails = "spec:updn_mismatch") waits for fll_pump, where the row can pass on the good design. `tests/test_faults.py` checks that the patch takes exactly one MN1 finger from the schematic and leaves the replicas alone.

The patch was applied again to a copy of commit 9583358, whose pump is extracted with resistance, and run the same way: DRC and LVS passed, and updn at typical gave code 9, 9.985 uA, UP 10.315 uA, DN 9.656 uA and a mismatch of 6.95 %, against 0.69 % at code 8 on the good layout (run 2026-12-19-pump-extracted-rc).
