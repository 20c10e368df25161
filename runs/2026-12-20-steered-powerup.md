# Power-up of the steered pump

Command: `python blocks/pump_powerup.py --states 00,10,01,11 --ramps 1u,100u --corners slow_cold,typical,fast_hot --workers 6`, run on 2026-12-20 under `taskset -c 2-7` in a copy of the work tree at commit b357a63, on the schematic netlist and on signoff's extracted netlist of the same copy. VDD ramps from 0 in 1 or 100 us with UP and DN following it to their state, IBIAS steps on 10 us after the ramp, VCTRL is held at 0.6 V, and each run ends at 40 us. The table compares the end of each run with the operating point of the same sources and with the supply bench's operating point for that state, and names the bias node (IBIAS, PBIAS, NCAS, PCAS or PARK) furthest from its DC level. The table was written by that script and is copied unchanged.

Every run ends within 0.001 uA of both operating points and with every bias node and PARK within 0.05 uV of DC, so the PARK buffer starts with the pump and no second state was found in these cases.

| netlist | corner | VDD ramp | UP DN | code | end of run (uA) | DC, same deck (uA) | DC, supply bench (uA) | change over the last 5 us (uA) | bias node furthest from DC (uV) |
|---|---|---|---|---|---|---|---|---|---|
| schematic | slow_cold | 1us | 00 | 7 | 20.610 | 20.610 | 20.610 | -0.000 | ibias +0.0 |
| schematic | slow_cold | 1us | 10 | 7 | 30.363 | 30.363 | 30.363 | -0.000 | ibias +0.0 |
| schematic | slow_cold | 1us | 01 | 7 | 20.408 | 20.408 | 20.408 | -0.000 | ibias +0.0 |
| schematic | slow_cold | 1us | 11 | 7 | 20.652 | 20.652 | 20.652 | -0.000 | ibias +0.0 |
| schematic | slow_cold | 100us | 00 | 7 | 20.610 | 20.610 | 20.610 | -0.000 | ibias +0.0 |
| schematic | slow_cold | 100us | 10 | 7 | 30.363 | 30.363 | 30.363 | -0.000 | ibias +0.0 |
| schematic | slow_cold | 100us | 01 | 7 | 20.408 | 20.408 | 20.408 | -0.000 | ibias +0.0 |
| schematic | slow_cold | 100us | 11 | 7 | 20.652 | 20.652 | 20.652 | +0.000 | ibias +0.0 |
| schematic | typical | 1us | 00 | 7 | 20.831 | 20.831 | 20.831 | +0.000 | ibias +0.0 |
| schematic | typical | 1us | 10 | 7 | 30.508 | 30.508 | 30.508 | -0.000 | ibias +0.0 |
| schematic | typical | 1us | 01 | 7 | 20.450 | 20.450 | 20.450 | -0.000 | ibias +0.0 |
| schematic | typical | 1us | 11 | 7 | 20.840 | 20.840 | 20.840 | +0.000 | ibias +0.0 |
| schematic | typical | 100us | 00 | 7 | 20.831 | 20.831 | 20.831 | -0.000 | ibias +0.0 |
| schematic | typical | 100us | 10 | 7 | 30.508 | 30.508 | 30.508 | -0.000 | ibias +0.0 |
| schematic | typical | 100us | 01 | 7 | 20.450 | 20.450 | 20.450 | +0.000 | ibias +0.0 |
| schematic | typical | 100us | 11 | 7 | 20.840 | 20.840 | 20.840 | -0.000 | ibias +0.0 |
| schematic | fast_hot | 1us | 00 | 7 | 21.873 | 21.873 | 21.873 | +0.000 | ibias +0.0 |
| schematic | fast_hot | 1us | 10 | 7 | 31.704 | 31.704 | 31.704 | +0.000 | ibias +0.0 |
| schematic | fast_hot | 1us | 01 | 7 | 21.260 | 21.260 | 21.260 | -0.000 | ibias +0.0 |
| schematic | fast_hot | 1us | 11 | 7 | 21.917 | 21.917 | 21.917 | +0.000 | ibias +0.0 |
| schematic | fast_hot | 100us | 00 | 7 | 21.873 | 21.873 | 21.873 | +0.000 | ibias +0.0 |
| schematic | fast_hot | 100us | 10 | 7 | 31.704 | 31.704 | 31.704 | +0.000 | ibias +0.0 |
| schematic | fast_hot | 100us | 01 | 7 | 21.260 | 21.260 | 21.260 | -0.000 | ibias +0.0 |
| schematic | fast_hot | 100us | 11 | 7 | 21.917 | 21.917 | 21.917 | -0.000 | ibias +0.0 |
| extracted | slow_cold | 1us | 00 | 7 | 20.608 | 20.608 | 20.608 | +0.000 | ibias +0.0 |
| extracted | slow_cold | 1us | 10 | 7 | 30.351 | 30.351 | 30.351 | +0.000 | ibias +0.0 |
| extracted | slow_cold | 1us | 01 | 7 | 20.406 | 20.406 | 20.406 | +0.000 | ibias +0.0 |
| extracted | slow_cold | 1us | 11 | 7 | 20.652 | 20.652 | 20.652 | +0.000 | ibias +0.0 |
| extracted | slow_cold | 100us | 00 | 7 | 20.608 | 20.608 | 20.608 | +0.000 | ibias +0.0 |
| extracted | slow_cold | 100us | 10 | 7 | 30.351 | 30.351 | 30.351 | +0.000 | ibias +0.0 |
| extracted | slow_cold | 100us | 01 | 7 | 20.406 | 20.406 | 20.406 | +0.000 | ibias +0.0 |
| extracted | slow_cold | 100us | 11 | 7 | 20.652 | 20.652 | 20.652 | +0.000 | ibias +0.0 |
| extracted | typical | 1us | 00 | 7 | 20.835 | 20.835 | 20.835 | -0.000 | ibias +0.0 |
| extracted | typical | 1us | 10 | 7 | 30.511 | 30.511 | 30.511 | +0.000 | ibias +0.0 |
| extracted | typical | 1us | 01 | 7 | 20.453 | 20.453 | 20.453 | -0.000 | ibias +0.0 |
| extracted | typical | 1us | 11 | 7 | 20.846 | 20.846 | 20.846 | +0.000 | ibias +0.0 |
| extracted | typical | 100us | 00 | 7 | 20.835 | 20.835 | 20.835 | -0.000 | ibias +0.0 |
| extracted | typical | 100us | 10 | 7 | 30.511 | 30.511 | 30.511 | +0.000 | ibias +0.0 |
| extracted | typical | 100us | 01 | 7 | 20.453 | 20.453 | 20.453 | -0.000 | ibias +0.0 |
| extracted | typical | 100us | 11 | 7 | 20.846 | 20.846 | 20.846 | +0.000 | ibias +0.0 |
| extracted | fast_hot | 1us | 00 | 7 | 21.876 | 21.876 | 21.876 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 1us | 10 | 7 | 31.707 | 31.707 | 31.707 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 1us | 01 | 7 | 21.262 | 21.262 | 21.262 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 1us | 11 | 7 | 21.921 | 21.921 | 21.921 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 100us | 00 | 7 | 21.876 | 21.876 | 21.876 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 100us | 10 | 7 | 31.707 | 31.707 | 31.707 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 100us | 01 | 7 | 21.262 | 21.262 | 21.262 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 100us | 11 | 7 | 21.921 | 21.921 | 21.921 | -0.000 | ibias +0.0 |
