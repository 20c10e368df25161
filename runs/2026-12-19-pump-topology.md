# Topology runs of the charge_pump schematic

These runs chose the pump's topology before the sizing run. Each used the project's runner (`iseo_trim.sim.batch`) on the schematic written by `blocks/charge_pump.py` from the sizes file of that step, with the benches of this commit or the earlier form of them named below, at the corners given. Mirror units were the first cut (NMOS 3/4 um, PMOS 6/4 um). The netlists of the steps were not kept, so each step is described by what it changed.

| step | change | bench, corner | figure |
|---|---|---|---|
| 1 | cascode bias from a PMOS leg mirrored off PBIAS, 2 um switches, one park level | updn, slow_cold | 0.001 uA at every code, IBIAS node at 4.85 V |
| 2 | cascode bias from MN3, a copy of IBIAS without a cascode (finding S1) | updn, all seven | 9.89 to 10.09 uA after trim, mismatch 0.65 to 2.03 % |
| 2 | same | ripple, all seven | 0.15 to 0.67 mV |
| 2 | same | charge, typical, 200 ps | UP 0.01 fC and DN 0.56 fC a pulse, of the 2 fC that 10 uA gives |
| 3 | 64 um source switches, larger drivers, gate-line decoupling, one park level near 0.61 V | charge, typical | UP 1.2 fC, DN 2.0 fC |
| 3 | same | ripple, typical and fast_hot | 3.0 and 3.5 mV (finding S2) |
| 3b | park levels moved to within 0.15 V of the on-state sources | operating, fast_hot | 22 nA through the parked sources (finding S3) |
| 4 | PMOS cascodes MPC0 and MPC1, PCAS from MNQ and MPQ | ripple, all seven | 0.10 to 0.19 mV |
| 4 | same | updn, all seven | mismatch 0.65 to 0.97 % |
| 4 | same | charge, typical, slow_cold, fast_hot | UP 0.07, 0.003 and 0.97 fC; DN 2.05, 2.18 and 1.55 fC (finding S4) |
| 4a | step 4 with wider PMOS cascodes, shorter PMOS units, or 16 units of PBIAS decoupling | charge, typical | UP 0.09 to 0.17 fC |
| 4b | step 4 with a second park level for the PMOS side at the PBIAS level | charge, fast_hot | UP 19 fC a period, from the parked MP1 |

Step 4 is the topology that the sizing run starts from. The charge figures of steps 2 to 3 came from an earlier form of the charge bench that integrated i(vc) with a measure. Compared at typical with a 2 ns pulse, that form read 5.5 fC where VCTRL floating on the loop filter gave 4.6 fC, so the bench now integrates the current with FQ and CQ and reads within 3 % of the floating step. Those step figures are therefore good to about half a fC.
