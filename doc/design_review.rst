Design review
=============

Findings R1 to R7 come from the first review of the plan, which recomputed its budgets against the kit's model files and ran a short transient on the kit's tt models for R3. T1 comes from a second review, made by reading the plan and the specification. Nothing was simulated for T1. S1 to S5 were found while the pump schematic was built and simulated on the kit's models, each by the bench named in its row. V1 to V6 come from a review of the first sizing of the pump schematic by a reviewer who had no part in it, who worked concrete cases through it with the project's runner. The figures of their failing cases are from the reviewer's own decks, which the project does not keep, except where a run is named. L1 to L9 come from a review of the pump's first layout (commit cad2498) by a reviewer who had no part in it. The reviewer read the code and the placement report, and ran short cases on copies of the extracted netlist with elements removed or lumped resistances added; those decks are not kept, and their figures are marked as the reviewer's. W1 to W7 come from a review of the current reference's schematic, before MCP, MCG and the longer MSI were added, by a reviewer who had no part in it. The reviewer read the block description and the benches and ran cases of their own on the kit's models (supply dips, a 1 ms ramp, a current step on VG, the gate line forced); those decks are not kept, and their figures are marked as the reviewer's. P1 to P4 come from a review of the reference's first layout by a reviewer who had no part in it, who read the code and the placement report and ran the project's benches on copies of the extracted netlist with coupling moved to ground or resistors shorted; those copies are not kept. P5 was found by a CI run on a clean clone (run 2026-12-20-ci-two-cores). A1, D1 and the rewritten P5 come from a review of main at c83a119 by a reviewer who had no part in it, who ran the kit's antenna deck on every cell, drew four buildable faults at random (seed 20261220) and built each with its views, and studied the pump's operating points; the review's own decks are not kept, and its figures are marked as the review's. A2 was found by a two-core CI trial of this work. F1 to F4 come from the review of the steered pump that changed the plan, whose reviewer worked a schematic prototype of their own. G1 to G12 come from a review of the steered pump's schematic before its layout, by a reviewer who had no part in it, who read the block description and the benches and ran them and decks of their own on the schematic at the seven corners; those decks are not kept, and their figures are marked as the review's. H1 to H9 come from a review of fll_pump and the widened trim range (commit 218eb6d) by a reviewer who had no part in it, who read the diff, the block and bench code and run 2026-12-21-trim-range, ran signoff's DRC and LVS on the five cells, the fll_pump benches on signoff's extraction of fll_pump at typical, slow_cold and the fast corners, the updn bench at tt with the supply and the temperature moved, the start-up bench and a deck of the search's currents on a copy built with ``tests/faults/startup_disabled.patch``, and solved the extracted VSS and VDD resistor networks; those decks are not kept, and their figures are marked as the review's. The fix and covered-by columns name the project's runs and tests on the kept sizes. The table gives the fix taken for each and what covers it. Where the covering part is not built yet, the entry names that part and its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - UP/DN is set by MN2/MN1 and MP1/MP0. With 4 um2 of gate in MN2 the kit's 3.9 mV um gives 2.2 mV of threshold spread, about 2.4 % of current at gm/I of 11 /V, so the 40-sample 3 sigma reads 7 to 9 % against 4 %.
     - high
     - NMOS units of at least 12 um2, PMOS bias leg of 4 units at 5 uA, random budget recomputed from the kit's coefficients with the switch drops, 40-sample run at typical after schematic sizing.
     - The layout script refuses an NMOS unit under 12 um2 (``test_nmos_unit_under_the_matching_floor_is_refused``). The row mismatch_3sigma and the schematic Monte Carlo run of the sizing flow, both pending (``fll_pump:spec:mismatch_3sigma``).
   * - R2
     - In an interleaved row neighbouring fingers share diffusion, so MN1's switched source joins MN0's always-on source and DN never turns off. LVS fails at the first build.
     - high
     - A unit is two fingers around their own drain on an island of its own. The row generator knows each diffusion's net and refuses to abut two nets. Centroids come from drawn finger positions.
     - ``test_abutting_two_nets_is_refused`` and the placement reports under ``views/``. LVS of pump_nmos_mirror and pump_pmos_mirror in every sign-off run.
   * - R3
     - A source node that floats while its switch is open is charged from VCTRL by its current source. A 100 um2 DN source passed 29 fC per 200 ps pulse instead of 2 fC, 2.9 mV on 10 pF.
     - high
     - Each source switch has a park switch on the opposite phase that holds the node at a cut-off voltage from a decoupled park bias. Cascodes are small. The ripple budget is kept as charge per pulse and side (at most 9 fC), and the ripple bench needs its last two periods to agree.
     - The ripple row at every corner and the charge per pulse against its hand value, both pending (``fll_pump:spec:ripple``, ``todo:bench:ripple``). The cascodes of pump_nmos_mirror are 2 to 8 um wide at 0.5 um.
   * - R4
     - signoff spreads its runs over the cores it sees. A job of 25 minutes on 8 cores takes about 100 minutes on 2, past the 60-minute limit.
     - high
     - The whole job is budgeted at 100 core-minutes, timed under ``taskset -c 0,1`` at most 45 minutes, and the sign-off runs once a job.
     - The two-core timing of the whole CI job in ``runs/``, renewed when benches or corners are added.
   * - R5
     - The sizing loop builds from the committed sizes and writes new ones only at the end, so a round that moves B rebuilds the old layout and commits a B that was never extracted.
     - high
     - The sizes file is written after schematic sizing and after every change, before each rebuild. Each round keeps its sizes and codes together, and the extracted device sizes are checked against them.
     - The flow test of the sizing flow, pending (``todo:table:trim``). LVS already holds every drawn device size to the netlist written from the same sizes file, within 1 %.
   * - R6
     - At slow_cold the Banba core leaves the amplifier under 1 mV until the branch current is about 55 % of final, so a start-up released early can park the core at 45 %. DN then settles at 4.5 uA and the settling row passes, as does a dead core.
     - high
     - Start-up released on Q1's emitter voltage. The measure fails unless the final current is within 1 % of the DC current at the same code and inside the untrimmed range. A fault that cuts the start-up branch must fail the row.
     - reference_startup, reference_startup_mc and the fault startup_disabled, all pending (``todo:cell:current_reference``, ``todo:bench:startup``, ``todo:fault:startup_disabled``).
   * - R7
     - R2/R1 of 7.4 ignores rppd's 170 ppm/K, so the current falls about 1.9 % from -40 to 85 C and an extreme corner lands on the last code that the margin allows.
     - medium
     - R2/R1 set from the rppd model with its contacts (about 7.9 to 8.3) and confirmed by the reference bench before layout. B of about 38, two codes of margin at every corner.
     - reference_tempco and the per-corner trim table, pending (``todo:bench:reference``, ``todo:table:trim``).
   * - T1
     - The trim flow tests only the typical code. Extraction can leave fast_cold at +14 %, which needs code 1, and the loop still ends as successful. A typical code of 5 after the third round is kept too. No row limits trim_code, and the trim table and report.json hold the same wrong codes.
     - high
     - The project's check reads the codes of signoff's runs, which signoff keeps beside its report.json, and fails unless typical is 7 or 8, every corner lies from 2 to 13 and every Monte Carlo sample from 1 to 14. Step 3 of the flow uses the same condition, and a round that misses it is not kept.
     - ``table`` and ``check`` of ``python -m iseo_trim.trimtable`` in ``make flow``, and ``codes`` on the CI scope's run in ``make trimcodes``, which is not part of CI yet (``todo:check:trim_centre``); ``tests/test_trimtable.py``. The rule is written into ``doc/trim_flow.rst``.
   * - S1
     - A cascode bias mirrored from the PMOS bias leg has a state with no current. The leg is MN2 under MNC2, whose gate is that bias, so at slow_cold the updn bench found 0.001 uA at every code, with IBIAS pushed above VDD.
     - high
     - MN3 copies IBIAS without a cascode into a PMOS diode (PB3), which feeds the NMOS cascode bias, the PMOS cascode bias and the park level. With no cascode current IBIAS rises and turns MN3 on.
     - updn at the seven corners in every trial of the sizing run, ``make benches`` at typical in CI, and ``make flow`` at every corner.
   * - S2
     - Without a PMOS cascode MP1's channel charge is drawn from VCTRL when its source switch closes. With source switches fast enough to pass the pulse, the ripple bench read 3.0 mV at typical and 3.5 mV at fast_hot against the 2 mV row.
     - high
     - MPC0 and MPC1 cascode the PMOS mirror, as the plan allows when they fit above VCTRL = 0.8 V at 1.14 V. They fit: at slow_cold and VCTRL = 0.6 V the operating bench gives MP1 0.21 V across it against 0.18 V of saturation (run 2026-12-19-pump-benches), and the updn sweep to 0.8 V holds.
     - ripple at the seven corners in the sizing run and in ``make benches``. The 0.4 to 0.8 V sweep of updn covers the headroom.
   * - S3
     - A park level that leaves a parked current source less than about 0.25 V short of its on-state gate-source voltage lets it conduct at the hot corners. Levels set that way passed 22 nA through the parked sources at fast_hot (run 2026-12-19-pump-topology, step 3b), which is 22 fC a period on VCTRL.
     - high
     - One park level, VPARK, from a long NMOS diode (MNP) near 0.6 V, with its own cmim decoupling. On the sized schematic it sits 0.22 to 0.39 V above the NMOS gate line and between 0.10 V above and 0.21 V below the PMOS one, and the parked sources pass at most 0.28 nA (leak_na, run 2026-12-19-pump-benches).
     - The charge rows (9 fC a pulse and side) at every corner in the sizing objective, and leak_na in the datasheet.
   * - S4
     - A 200 ps pulse passes less than the 2 fC that 10 uA gives, and not the same on both sides. The long current sources form their channels from their own cascode nodes when their source switches close, and those nodes recover only through the sources' own current. On the sized schematic UP passes 0.71 to 9.7 fC and DN 1.5 to 1.7 fC over the corners (run 2026-12-19-pump-benches). In lock the loop answers with one pulse wider than the other, by up to 490 ps at fast_hot.
     - medium
     - None yet. The ripple row and the plan's 9 fC budget hold with this, and no row measures the pump's gain for short pulses. Before sizing, wider PMOS cascodes, shorter PMOS units and more gate-line decoupling moved the UP charge by under 0.1 fC (run 2026-12-19-pump-topology). The figures stand in the datasheet for the FLL's loop study.
     - q_up_fc and q_dn_fc of the charge bench at every corner in ``doc/charge_pump.md``.
   * - S5
     - With DN off, the node between MN1 and MNC1 is held only by currents below ngspice's tolerance. The first operating point of a DC analysis left it at 1.9 V and read 4 % too little UP current at the first sweep point.
     - low
     - Every DC sweep of the benches starts one step early and drops that point.
     - The trim search and the updn sweep, and ``tests/test_trim_search.py``.
   * - V1
     - The ripple bench holds UP and DN at 200 ps, which is not lock when the two sides pass different charges. On the first sizing, at slow_hot and VCTRL = 0.8 V, a 200 ps UP pulse passes about a third of a DN pulse's charge, so lock needs UP at 575 ps, and VCTRL then moves 2.25 mV peak to peak in a period.
     - high
     - The ripple bench now also widens the weaker side until VCTRL stops drifting and prints that ripple as ripple_lock_mv. The row's own figure stays the 200 ps one that the plan defines. The third sizing run (2026-12-19-sizing-3) brought the lock ripple at slow_hot and 0.8 V to 1.66 mV, and at 0.6 V it is at most 0.12 mV (runs 2026-12-19-lock-ripple and 2026-12-19-pump-benches). The cause, V2 and V3, stays.
     - ``tests/test_pump_pulses.py::test_ripple_in_lock_at_the_top_of_the_range``, and ripple_lock_mv in ``doc/charge_pump.md``.
   * - V2
     - Switching the sources kicks the mirror gate lines through Cgs, and the diodes bring them back only over about 200 ns. With VCTRL held at 0.6 V, 20 ns pulses of the first sizing passed 125 fC on UP and 109 fC on DN at typical, of the 200 fC that 10 uA gives. On the sized pump they pass 106 to 145 fC on UP and 108 to 120 fC on DN, up to 19 % apart at slow_hot (run 2026-12-19-pump-benches). updn measures at DC and cannot see this.
     - high
     - None in this schematic. Decoupling that holds the gate lines would have to be far larger than the pump's area allows, and a 1 uF test capacitor that held them let MN1's channel charge through to VCTRL instead. Keeping the sources always on and steering their current is an architecture change, and it needs the same review before it is drawn.
     - ``tests/test_pump_pulses.py::test_long_pulses_pass_matched_charge``, a listed miss, and the charge bench at 20 ns in ``doc/charge_pump.md``.
   * - V3
     - The kit's MOS models are quasi-static, and the matched devices are 5 to 11 um long with an fT near 10 MHz. With each of them split into four segments in series, a 200 ps pulse of the sized pump passes 0.08 fC on UP and 0.003 fC on DN instead of 1.47 and 1.70 fC (run 2026-12-19-segments), so the figures of every 200 ps bench lie outside the model's range. The kit's non-quasi-static variant did not start a transient of this pump.
     - high
     - None in this schematic. The source-switched pump with long current sources has a dead zone longer than its pulses. ``blocks/pump_segments.py`` writes the segmented pump and measures it, so any new pump can be held to it.
     - ``tests/test_pump_pulses.py::test_short_pulse_passes_charge_with_segmented_sources``, a listed miss, and the segment study in ``doc/charge_pump.md``.
   * - V4
     - The charge bench read the third period after the operating point. The parked node between MN1 and its cascode takes about five pulses to reach its level, so at slow_cold it read 0.12 fC for DN where the settled pulse passes 1.66 fC. At ngspice's default tolerances a charge could be off by 1.4 fC.
     - medium
     - The bench runs nine periods, reads the last, fails unless the last two agree within 0.05 fC and 0.5 %, and runs at reltol 1e-4.
     - The charge bench at every corner in the sizing run, and ``tests/test_charge.py``.
   * - V5
     - NCAS sat so high that the input cascode MNC0 was in triode (10 mV across it against 250 mV of saturation at fast_hot). MN0 then ran at 0.25 V while MN1 ran at 0.43 V, and the pump's gain moved by 4.1 % over the corners, which the trim has to absorb on top of the reference's own spread.
     - medium
     - updn now prints gain_error_pct, the pump's current at the nominal IBIAS against 10 uA, and the sizing runs aim to hold it within half a code (1.1 %) at every corner, with the cascode sizes and NCAS searched. The third run reached 0.48 to 0.70 % at six corners and 2.5 % at fast_hot, where MNC0 still has 17 mV across it against 166 mV of saturation: with V(IBIAS) at 0.24 V there is no room for both MN0 and MNC0 to saturate.
     - gain_error in the margins of sizing runs 2026-12-19-sizing-2 and -3, ``tests/test_pump_figures.py::test_gain_error_within_half_a_code_at_fast_hot`` (a listed miss), and mnc0_vds in the operating bench.
   * - V6
     - S3 claimed VPARK below the PMOS gate line at every corner. It sits 16 mV above it at slow_cold and 71 mV above at slow_hot. The drivers also overlap each source switch with its park switch on one edge, so one shared VPARK swings to 0.86 V after an UP pulse and 0.42 V after a DN pulse at typical.
     - low
     - S3 is corrected. The parked current stays under 0.3 nA at every corner. The overlap is left until the pump's next topology, since V2 and V3 change the switches anyway.
     - leak_na of the operating bench at every corner in ``doc/charge_pump.md``.
   * - L1
     - The wiring loads the node between each long source and its cascode: 204 fF on DN1 and 136 fF on UP1 on the first layout, because the cascode rows stood at the far end of each mirror from the spines and every matched row carries a drain track across the array. A 200 ps pulse then passes under 0.1 fC on DN at six corners and 0.01 to 3.1 fC on UP (run 2026-12-19-pump-extracted). The charge figures are judged against the 9 fC budget of excess charge, so the collapse did not show as a move, and the ripple row passes all the more easily.
     - high
     - The cascode rows now stand at the spine end of each array, which takes DN1 to 142 fF and UP1 to 107 fF. The rest is the drain tracks of units that the common-centroid pattern spreads over 229 um. A cascode finger inside each unit, on the unit's own drain strip, or the always-on sources that V3 asks for would remove it. Neither is in this layout.
     - ``tests/test_pump_pulses.py::test_short_pulse_passes_charge_after_extraction``, a listed miss (``todo:miss:dead_zone``), and the charge rows of ``doc/charge_pump.md``.
   * - L2
     - The extraction held capacitance only, while the rails were single 0.3 um Metal4 tracks shared by the drivers, the mirrors and the loop filter's plate, with each ring tied at one point. The reviewer's lumped resistances gave 0.92 to 1.36 mV of ripple against 0.11 to 0.31 mV without them. signoff's resistance extraction then gave 1.07 to 1.23 mV on the first layout at typical, fast_cold and slow_hot (run 2026-12-19-pump-rails).
     - high
     - charge_pump is now extracted with resistance (``parasitics = "rc"``). The drivers run on rails of their own to the pins, with a 36 um2 gate capacitor (MDC) between them beside the inverters, and sit in a guard ring of their own. The rails are 1.5 um wide and every ring is tapped at points no more than 30 um apart. The typical ripple went from 1.11 to 0.55 mV. A separate return of the loop filter's plate to the pin made it 3.64 mV and was not kept. With the rails' resistance set to zero in the netlist the ripple is 0.19 mV, so the rails still carry most of what is left.
     - The benches on the resistance extraction, in CI at typical (``make benches``) and in run 2026-12-19-pump-extracted-rc at seven corners (``make flow``), and run 2026-12-19-pump-rails.
   * - L3
     - VCTRL ran beside PBIAS for about 320 um in the mirrors' cascode rows (55 fF). PBIAS swings 51 mV in a period, about 2.8 fC on the loop filter, and taking out that one capacitance took the typical ripple from 0.23 to 0.08 mV in the reviewer's run.
     - medium
     - With the cascode rows at the spine end the run is short and the coupling 12.6 fF.
     - Run 2026-12-19-pump-coupling and the ripple on the resistance extraction.
   * - L4
     - The source wiring is the same for SN1, SN2 and SN0 while the switches are scaled 32, 16 and 8 fingers to their currents, so the wiring undoes the replica switches. The reviewer's lumped resistances (75 to 78 ohm a net) raised the mismatch from 0.40 to 0.74 % to 0.59 to 0.86 % and the trim code by one at every corner.
     - medium
     - None yet. The resistance extraction shows it: at typical the mismatch is 0.68 % and the code 8, against 0.42 % and 7 without resistance. It stays well inside the 3 % row. Tracks scaled to their current need track widths by net in the mirror's rows, which the library does not draw yet.
     - updn on the resistance extraction (``make benches`` and run 2026-12-19-pump-extracted-rc), and the trim-centre check (``todo:check:trim_centre``).
   * - L5
     - A ptap ring tied only through the substrate passes LVS, since every ptap ring shares it. Each ring was tied at one point, the far end of the NMOS mirror's ring about 60 ohm from its tie. The drivers' own rings were not a guard ring apart from them.
     - medium
     - Every ring is tapped along its side that faces a channel, at points no more than 30 um apart. A ptap guard ring of its own surrounds both driver cells. ``layoutcheck.untied_rings`` reads the GDS and finds a ring whose metal does not reach its rail's pin.
     - ``tests/test_pump_layout.py`` with the planted fault ``tests/faults/nmos_mirror_untied.patch``, which passes DRC and LVS.
   * - L6
     - The PMOS mirror's 3 x 4 pattern is not balanced by row (MP0 has 1, 2 and 1 units, MP1 3, 2 and 3), and its rows stand 2.55, 8.55 and 14.55 um from the well's edge. A row shift of 2 mV at the bottom row gives about 0.2 % of UP/DN error. The kit's models have no well-proximity term, so no extraction shows it.
     - low
     - None. A 4 x 3 grid would balance the rows and add about 10 um to the pump's height.
     - The gradient study, pending (``todo:study:gradient``).
   * - L7
     - The cover of the matched devices by the capacitor arrays is balanced by coincidence: each NMOS device has the same count of units in each row, and the PMOS ones in each column. TopMetal1 over them is not balanced (MN2 0.735 against 0.715 for MN0 and MN1). A new unit length or pitch would break the balance without a sign.
     - low
     - None yet.
     - Not covered. A check of each device's cover from the GDS belongs with the gradient study (``todo:study:gradient``).
   * - L8
     - The ports lay under the arrays, on Metal4 inside the outline, so the level above would have to reach UP and DN under the Metal5 sheet.
     - low
     - Each port's track runs out to the nearer side of the outline, where its pin is.
     - ``tests/test_pump_layout.py::test_every_pin_lies_on_the_outline``.
   * - L9
     - The extracted table had no resistance, compares quasi-static artefacts (the reviewer's schematic transient takes DN1 to 2.73 V and UP1 to -3.88 V during a 200 ps pulse), and the two Monte Carlo runs draw different numbers, since the extraction lists each finger as its own device. The kept decks name the live extracted netlist.
     - medium
     - The resistance is now extracted. The charge figures stand with V3 as artefacts of the models. The datasheet says the two Monte Carlo sigmas cannot be told apart with 40 samples. Each run record names the commit whose ``signoff extract`` writes its netlist, since extraction output is not committed.
     - The run records under ``runs/`` and ``doc/charge_pump.md``.
   * - W1
     - At slow_cold the nominal code is 11 to 12, and IBIAS has a sigma of about 3 % over local mismatch. A sample whose code-8 current is under 2.15 uA cannot be trimmed to within half a code of 2.5 uA. The reviewer's hand sum needs about 37 % of range for the corners and 3 sigma, against 33 %.
     - high
     - None yet. A split run puts 1.95 % of the sigma on the MOS devices (1.23 % on MPA against MPB) and 1.69 % on the npn13G2 pair. The kit draws the saturation current of each npn13G2 instance with a 10 % sigma whatever its size, so Q1 alone gives about 2 mV of VBE spread, and only more Q1 units or a wider trim range help there. Both change the plan.
     - The start-up Monte Carlo of ``blocks/reference_benches.py`` at slow_cold fails such samples (run 2026-12-20-reference-schematic). Listed miss ``todo:miss:trim_range_mismatch``.
   * - W2
     - The start-up measure failed a sample that started correctly and trims to -0.7 % at code 15, because its range demanded that code 15 reach 2.5 uA exactly.
     - medium
     - The untrimmed range now ends half a code beyond codes 0 and 15, as the pump's trim search counts a target in range. A sample outside it still cannot meet the pump-current row.
     - ``tests/test_reference.py::test_untrimmed_range_ends_half_a_code_past_codes_0_and_15``.
   * - W3
     - With trapezoidal integration at reltol 1e-4, IBIAS read 1.3 % low after a supply dip at slow_cold with every node unchanged (the reviewer's deck), and a 1 ms ramp stopped with "timestep too small".
     - medium
     - The tempco, line and code benches are now operating points, found from a guess near the running core at -40 C and checked for a supply at its value. The start-up and step benches use gear integration, since on the extracted netlist with wire resistance the trapezoidal rule made IBIAS alternate between two values some 5 % apart at every step. The gate capacitor MCP on SP took the "timestep too small" stops of the first schematic out of the supply ramps. The start-up bench compares its end value with the DC point in every run.
     - The DC comparison of the start-up measure at every corner and sample (runs 2026-12-20-reference-schematic and 2026-12-20-reference-extracted-rc). The dip and the slow ramp are not benches of the project.
   * - W4
     - MSI pulls VG to VSS with full drive until the supply is near 0.8 V. On the reviewer's 1 ms ramp IBIAS peaked at 29.5 uA at fast_cold, and a dip to 0.6 V at slow_cold held it at 5.69 uA.
     - medium
     - MSI lengthened from 16 to 80 um. Its pull is then comparable with what the amplifier can return once the core runs.
     - The peak IBIAS of the start-up bench at every corner (``peak_ua`` in run 2026-12-20-reference-schematic). No slow-ramp or brown-out bench yet.
   * - W5
     - The start-up branch draws 1.1 to 2.3 uA while the core runs (Q3 and the sink MSR), so the reference draws up to 8.3 uA against the 6.5 uA of the plan's budget.
     - low
     - None. The budget in ``doc/current_reference.md`` is restated. The supply row has 40 uA.
     - The supply row, once fll_pump exists (``fll_pump:spec:supply_current``).
   * - W6
     - MSI leaked 2.3 nA from VG at fast_hot, which raised IBIAS by 0.3 %.
     - low
     - MSI lengthened from 16 to 80 um (see W4).
     - The code-8 current at fast_hot in run 2026-12-20-reference-schematic.
   * - W7
     - A 20 nA step drawn out of VG overshot by 27 to 29 % at the cold corners, about 40 degrees of phase margin.
     - low
     - MCG, a PMOS gate capacitor from VG to VDD, sets the dominant pole. It is 48/16 um since the layout review (P1).
     - ``benches/reference_step.sp`` at every corner (``overshoot_pct`` in run 2026-12-20-reference-schematic) and ``tests/test_reference.py::test_step_overshoot_matches_its_waveform``.
   * - P1
     - On the extracted netlist the 20 nA step on VG overshot by 15.9 % at typical and about 30 % at the cold corners, against under 0.01 % on the schematic with MCG at 16/16 um. Moving the coupling between signal nets to ground or shorting the wire resistors left it at 16 to 17 %, so the wiring capacitance to the rails and the extracted device parasitics are the cause.
     - high
     - MCG widened from 16 to 48 um. A trial with extra capacitance on VG put the overshoot at the cold corners near 5 % with 4 pF more.
     - ``overshoot_pct`` of ``benches/reference_step.sp`` at every corner on the extracted netlist (run 2026-12-20-reference-extracted-rc).
   * - P2
     - IBIAS is 0.55 % lower at every code after extraction. The MB sources sit 0.36 mV and the MT3 sources 0.26 mV below VDD, against 0.20 mV on the schematic, and the rppd chains gain 51 to 86 ohm at each link.
     - low
     - None. The shift is common to every code and is trimmed out, at the cost of about a quarter code of range. The datasheet no longer says that every unit sees the same drop after layout.
     - The code-8 current on the schematic and after extraction in ``doc/current_reference.md`` (runs 2026-12-20-reference-schematic and 2026-12-20-reference-extracted-rc).
   * - P3
     - Magic extracts no resistance in the wires to an npn13G2, so nothing checks the emitter returns of Q1 and Q2 against ΔVBE.
     - low
     - None. From its sheet resistance, Q1's Metal2 emitter bus (1.555 um wide, about 23 um long, 0.103 ohm a square) carries 0.4 uA and drops under 1 uV, against 55 mV of ΔVBE. The estimate is in the datasheet.
     - Not covered by a check.
   * - P4
     - The placement report gave the resistor array's outline in the frame before its quarter turn.
     - low
     - The report says that the array is drawn as shown and then turned.
     - ``views/current_reference.placement.txt``, held by the rebuilt check.
   * - P5
     - In a CI run on a clean clone the extracted charge_pump's supply bench at slow_cold read 45.4 uA where another extraction gave 19.7 uA, and the ripple bench found no operating point (run 2026-12-20-ci-two-cores). It was not a second state of the pump. Without ``rshunt`` the operating point depends on the names Magic gives the pieces of VDD and VSS. On one extraction the supply bench's point with both sides off failed gmin and source stepping, and ngspice took the end of a transient as the operating point. That point drew 20.9 uA from VDD and left 0.80 uA in VUP, which drives only gates, while the bench still printed 19.7 uA from another state. On the same extraction the charge bench fell back at four operating points and printed 6.5 fC a pulse against -0.1 fC. Another extraction of the same layout converged by source stepping (run 2026-12-20-pump-powerup).
     - high
     - The runner fails a run whose log shows the transient fallback, or in which a source that the bench declares gate-only carries more than 10 nA at an operating point. The pump benches declare VUP and VDN and the reference benches their TRIM sources, and each prints their currents at every operating point. The limit is 10 nA and not 1 nA, because the kit's gate leakage of the UP and DN inverters reaches 1.09 nA at fast_hot on the schematic, and the broken point carried 600 to 800 nA (run 2026-12-20-pump-powerup). The pump benches keep ``rshunt=1e12``, with which no operating point needed the fallback. Power-up transients with VDD ramps of 1 and 100 us and IBIAS switched on 10 us late, at slow_cold, typical and fast_hot, in all four UP/DN states, end within 0.3 nA of the supply bench's operating point on the schematic and on two extractions, so no second state was found (run 2026-12-20-pump-powerup).
     - ``tests/test_sim.py`` (the fallback lines and a real fallback log, 11 and 9 nA in both orders, a negative, a garbled and a missing reading). Every pump and reference bench run through the runner, in CI at typical. The power-up bench is a flow run (``make flow``).
   * - A1
     - signoff's drc leaves antennas out, and the review's run of the kit's antenna deck found 80 Ant.b markers (Metal2 to TopMetal2) on current_reference at c83a119, all on the gates of the trim inverters MIN0 to MIN3 and MIP0 to MIP3, with metal-to-gate ratios of 376 to 759 against the kit's 200. Inside the cell each TRIM net reaches only those gates. Run 2026-12-20-antenna found the same 80 markers, at 372 to 759.
     - high
     - A dpantenna (0.78 x 0.78 um) from each TRIM input to VDD, DT0 to DT3, in a tab of the PMOS logic's n-well and in the schematic netlist. Larger gates would not fit the logic rows, and a jump to a higher metal does not help because the kit's deck adds up every metal level. The n+ dantenna to VSS stalled the start-up transient at fast_hot (run 2026-12-20-antenna).
     - ``make antenna`` in ``make test`` runs the kit's antenna deck on every cell and fails on a marker, a KLayout error, or a missing, garbled or incomplete report (``tests/test_antenna.py``). LVS of current_reference with the diodes in every sign-off run.
   * - A2
     - With the antenna diodes in current_reference, signoff's reference bench on the extracted netlist at fast_n_slow_p failed gmin and source stepping at 60 C in a two-core CI trial, and ngspice's transient operating point then ran for more than 10 minutes. The same deck without the four diode lines converged (run 2026-12-20-reference-gmin).
     - high
     - The four reference decks set gmin to 1e-15 S. More gmin or source steps and more iterations did not help. With it every operating point converged at the seven corners, on the schematic and the extracted netlist, and IBIAS moved by at most 0.04 % against the deck without diodes.
     - signoff's reference bench at seven corners in every CI run, the project's reference runs at typical in CI with the runner's fallback check, and run 2026-12-20-reference-gmin at seven corners.
   * - D1
     - A random draw of buildable faults (seed 20261220) found R2A and R2B at 56 segments each instead of 58. The schematic and the layout build and LVS agrees, since both come from the same sizes, while the tempco at typical rose from 27.5 to 75.5 ppm/C in the review's run. The row reference_tempco is a stretch row, which gates nothing, so no check bounded it.
     - medium
     - The tempco row is met at every corner (run 2026-12-20-signoff-reference), so a project test now holds it on the schematic at typical to the specification's 50 ppm/C. The fault is kept as ``tests/faults/r2_short.patch``. The line row is not met at every corner and is not held yet.
     - ``tests/test_reference.py::test_tempco_meets_its_row`` and ``test_r2_short_fails_the_tempco``, which applies the patch to a copy and rebuilds its schematic; run 2026-12-20-r2-short gives the figures.
   * - F1
     - With UP on and DN parked, DN's 10 uA leaves through PARK, so the buffer must supply it from VDD. The plan's budget counted IBIAS twice and this current not at all. A class-A buffer able to source 10 uA fails the 40 uA row.
     - high
     - The PARK buffer has a class-AB output and 1.37 to 1.88 uA of quiescent current in the pump at VCTRL 0.6 V (run 2026-12-20-steered-schematic), 1.20 to 1.99 uA standalone over 0.4 to 0.8 V (run 2026-12-20-park-buffer). The VPARK branch is gone. The supply bench reads all four states at VCTRL 0.4, 0.6 and 0.8 V, and the state with UP on and DN parked is the worst, as planned. The reference's start-up branch keeps its current, because the budget closes without it (doc/charge_pump.md, Supply).
     - The supply bench at every corner in runs 2026-12-20-steered-schematic and 2026-12-20-steered-extracted: UP on and DN parked draws 30.4 to 31.8 uA with the bench's IBIAS, about 37.6 uA with the reference at most, against 40 uA. The pin check below.
   * - F2
     - A buffer that cannot hold PARK passes every row: with a 1.25 uA tail PARK fell to 8 mV with UP on, yet updn, pulse gain, ripple and supply passed, because DN simply stopped.
     - high
     - ``iseo_trim/supplypins.py`` checks the supply bench's four states at the pins at VCTRL 0.4, 0.6 and 0.8 V: UP on and DN parked must draw the DN current more than both on, and DN on and UP parked what both on draws, each within 10 % of the DN current. The acquisition bench holds one side on for 900 ns of each 1 us and prints the PARK error, the IBIAS-line disturbance and the held side's swing.
     - ``tests/test_supplypins.py``, whose simulation case with the five-transistor buffer of 1.25 uA tail fails the check (-86 to -99 %) while the pump's own buffer passes; ``tests/test_pulse_bench.py`` on the acquisition bench. The sizing flow holds the pin check at every corner (run 2026-12-20-steered-sizing).
   * - F3
     - On the first design's extracted netlist the charge bench took 9.5 core-minutes, so the pulse, ripple and updn rows at seven corners and the Monte Carlo runs would not fit CI's 100 core-minutes.
     - high
     - The pulse bench runs both width cases and the lone pulses in one 2.8 us transient. Every bench was timed on the extracted steered pump on one core (run 2026-12-20-steered-extracted). CI runs the extracted pump at typical only, and the seven corners and Monte Carlo runs are flow runs.
     - The two-core CI record in runs/2026-12-20-ci-two-cores.md, renewed for this change: 19.6 to 21 minutes and 29 to 31 core-minutes.
   * - F4
     - gain_pct is Q(250, 200) - Q(200, 250), so a charge per pulse that does not depend on width cancels and the pulse row cannot see it.
     - medium
     - The pulse bench prints equal_width_fc, the mean of its two cases, and the lone pulses of each side at 100, 200, 500 ps and 2 ns.
     - ``tests/test_pulse_bench.py``: equal_width_fc held to 9 fC, compared with the charge bench at 225 ps within 0.3 fC, the lone 200 ps pulses with the charge bench within 0.1 fC and with I x 200 ps within 10 %.
   * - G1
     - The buffer's loop had 3.1 dB of gain margin at slow_cold with UP on and DN parked, and 30 deg of phase margin with both parked; PARK rang at about 20 MHz for 400 ns after UP turned on (review's decks).
     - high
     - The buffer was resized (second sizing), and a second Miller capacitor CXB from BX to PARK was added next to CMB, 3 and 2 units of 6 um. On the schematic the loop has 59.2 to 67.7 deg and 13.8 to 16.0 dB at the seven corners (run 2026-12-20-steered-schematic), and after extraction 48.7 to 56.0 deg and 10.7 to 12.6 dB (run 2026-12-20-steered-extracted).
     - benches/loop.sp with ``blocks/pump_loop.py`` (three load states, three VCTRL levels); ``tests/test_pump_loop.py`` holds 45 deg and 10 dB at typical on the schematic; the seven corners in ``make flow``.
   * - G2
     - PARK was 72 mV off VCTRL at slow_hot 100 ns after a held side (the acquisition bench's park_edge_mv), against the project's own 20 mV.
     - medium
     - Not met. The resized buffer recovers faster, but the Miller capacitance that G1 needs slows it again: 12.5 to 52.5 mV on the schematic (run 2026-12-20-steered-schematic) and 28 to 71 mV after extraction (run 2026-12-20-steered-extracted). The edge moves a steered drain node of about 20 fF by that much, about 1 fC against the 9,000 fC of the held period.
     - ``tests/test_pulse_bench.py::test_park_recovers_before_the_next_edge_at_typical``, a listed miss, and the row ``todo:miss:park_recovery`` in ``signoff/pending``.
   * - G3
     - The IBIAS line moved 0.55 % at slow_cold, VCTRL 0.4 V, for about 20 ns after UP turned on, while PARK was at its low.
     - medium
     - The resized buffer rings less. On the extracted netlist every edge kicks the line by 4 to 7 mV for about 1 ns while the held current stays put, so the bench reads the line outside the 20 ns after each edge and prints the kick on its own (ibias_spike_mv). The move is 0.04 to 0.11 % on the schematic and 0.28 to 0.45 % after extraction.
     - The acquisition bench, held to 0.5 % in ``tests/test_pulse_bench.py`` at typical on the schematic, and at every corner in runs 2026-12-20-steered-schematic and 2026-12-20-steered-extracted.
   * - G4
     - The acquisition bench did not read the held current, which drifted 0.38 to 0.63 % over the period, the very symptom of F2.
     - medium
     - The bench prints held_swing_pct, the held side's current from 20 ns after its edge to 50 ns before its end, against its DC current.
     - ``tests/test_pulse_bench.py`` holds it to 0.5 % at typical on the schematic, where it is 0.08 to 0.14 % at the seven corners. After extraction it is 0.47 to 1.09 %, a listed miss (``todo:miss:held_swing``).
   * - G5
     - With 100 mV inserted at MB1's gate every check still passed, while the lone 200 ps pulses moved to 2.92 and 1.44 fC.
     - medium
     - The acquisition bench prints park_dc_mv, the PARK error at its three operating points, and the sizing flow and the tests hold it to 20 mV.
     - ``tests/test_pulse_bench.py::test_a_park_offset_of_100_mv_is_past_the_hold``, with PARK held 100 mV above VCTRL by a case file.
   * - G6
     - The pin check's 10 % window is partly taken by the buffer's own idle output current, which falls when UP is parked; a buffer idling at 1.1 uA or more would fail although the plan allows 2 uA.
     - low
     - None. The kept buffer's worst reading is within the window at every corner (runs 2026-12-20-steered-schematic and 2026-12-20-steered-extracted), and the weak buffer reads -86 % or worse.
     - ``tests/test_supplypins.py``.
   * - G7
     - benches/powerup.sp read VPARK, which the steered pump does not have.
     - low
     - It reads PARK now. The first design's power-up figures stay in run 2026-12-20-pump-powerup.
     - ``make flow`` (``blocks/pump_powerup.py``).
   * - G8
     - The buffer's tail MBT had 126 mV across it against a vdsat of 122 mV at slow_cold, VCTRL 0.4 V.
     - low
     - None checked yet. The second sizing's tail is 1.4/11 um and carries 0.24 to 0.30 uA, less than before; its headroom was not read again.
     - Not covered by a check.
   * - G9
     - MPC1 and MNC1 run below vdsat at the ends of the range (MPC1 45 against 177 mV at slow_hot, 0.8 V), and the UP switch drops 30 mV at 0.8 V, slow_cold.
     - low
     - None. updn stays within 0.61 % on the schematic; the margins are printed by operating_steered.sp.
     - updn at every corner and the Monte Carlo at 0.4 and 0.8 V.
   * - G10
     - operating_steered.sp reads the switch drops only at the headroom ends, while at the other ends the switches sit in weak inversion (MPS drops 307 mV at 0.4 V).
     - low
     - None yet; the pulse bench's lone 100 ps pulses show what those drops cost.
     - Not covered by a check.
   * - G11
     - The equal-width test allows 9 fC against 0.51 fC measured, and the lone pulses were compared only with the charge bench.
     - low
     - The lone 200 ps pulses are also held to I x 200 ps within 10 % on the schematic.
     - ``tests/test_pulse_bench.py::test_lone_pulses_against_current_times_width``.
   * - G12
     - The sizes file's header named sizing run 2026-12-19-sizing-3, although the design, steering and buffer tables were added later.
     - low
     - The sizing flow ran on the steered pump and wrote the file (run 2026-12-20-steered-sizing).
     - The header of ``blocks/charge_pump.sizes.toml``.
   * - H1
     - At slow_cold each of the trim search's two code sweeps falls back to gmin stepping at 31 of its 32 points, against once at typical. One run on the extracted fll_pump takes 372 s for updn, 367 s for startup and 402 s for ripple at slow_cold, and 178 s for supply at fast_cold, against 26 to 40 s for updn, ripple, supply and startup and 144 s for pulse at typical (review's runs). The row reference_startup_mc alone is 40 slow_cold start-up runs and mismatch_3sigma 120 updn runs, against 100 core-minutes for the whole CI job. Neither a shunt of 1 Gohm on every node nor a gmin of 1e-12 S cut the gmin steppings (review's decks).
     - high
     - The sign-off has two scopes. The CI scope holds ripple on fll_pump; the flow scope adds supply, pulse, updn, startup and the faults dn_finger_dropped and startup_disabled (run 2026-12-21-fll-flow: updn took 113 core-minutes and startup 227, with their Monte Carlo rows). The rows of the flow scope stand in ``signoff/pending`` for the CI scope with the flow's figures. A faster search was not tried.
     - The two-core CI record (run 2026-12-21-ci-two-cores) and ``make flow``.
   * - H2
     - With B = 26 half a code is 1.52 % of the pump current at code 7 (typical) and 1.72 % at code 3 (fast_hot), against 1.09 % and 1.22 % with B = 38. A chip is trimmed once: at tt with code 7 the pump current is 10.044 uA at 27 C, 10.103 uA at -40 C and 10.063 uA at 85 C (review's runs), so a chip trimmed at 27 C near the upper edge of its half code reaches +2.1 % at -40 C.
     - medium
     - None. Four bits cannot give both the range of B = 26 and half a code under 1.4 %. The datasheet states the step and what a chip trimmed at one temperature keeps.
     - Not covered; the row pump_current holds each corner with its own code.
   * - H3
     - The reference's datasheet said that the pump and the reference together stay far inside the 40 uA row. On fll_pump the supply bench gives 37.81 uA at fast_cold with UP on and DN parked.
     - low
     - The sentence now gives the fll_pump figure (run 2026-12-21-fll-flow).
     - The row supply_current at every corner, in the CI scope.
   * - H4
     - The start-up bench held VCTRL at 0.6 V from t = 0 while VDD started at 0 V, so 11.0 uA (slow_cold) and 44.6 uA (typical) flowed from VC into the unpowered pump at the first sample. The settle figure was not changed by it, and the dead reference still failed (review's runs).
     - low
     - VC ramps with the supply up to 0.6 V (``benches/fll/startup.sp``).
     - The fault startup_disabled in the flow scope.
   * - H5
     - The ptap ring round the reference is tied to VSS at one point, through one cut a level, onto the Metal4 stub that also carries the reference's ground over its last 8.8 um to the VSS pin, about 0.6 ohm. Substrate current that the ring takes from the pump's edges flows in the reference's ground there; the extraction has no substrate resistance, so no bench sees it.
     - low
     - None yet.
     - Not covered.
   * - H6
     - The VSS pin is a Metal4 box in the gap between the cells, at the pump's own VSS pin, not on the outline. A chip that ties VSS elsewhere, to the guard ring or the reference's strap, puts the pump's edge currents into the reference's ground, and LVS passes it. With VSS at its pin, the drivers' sources share 0.14 ohm with the reference's devices and 0.11 ohm with the loop filter's plates (review's solve of the extracted network).
     - low
     - The datasheet states that the pin is the block's only VSS connection.
     - Not covered.
   * - H7
     - Run 2026-12-21-trim-range places the fast corners on code 4 from IBIAS alone. The fll_pump benches choose the code on the pump's own current, which adds the pump's mirror error (listed miss pump_gain), so fast_hot lands on code 3.
     - low
     - None needed: every corner is on codes 3 to 10 and every sample of the flow run on 6 to 12 (run 2026-12-21-fll-flow).
     - ``make flow`` writes and checks the trim table; ``make trimcodes`` checks the CI run's codes.
   * - H8
     - The ripple row fails on fll_pump at typical, 2.526 mV against 2.0 mV (1.610 mV at slow_cold). Ten periods give the same figure as the four of the short form within 0.01 % (review's runs).
     - high
     - Not fixed. On fll_pump VCTRL moves with the loop filter's ground and with the drop in its own wiring at each pulse edge (doc/fll_pump.md, Rows).
     - The row ripple, pending as ``fll_pump:spec:ripple``.
   * - H9
     - The trim search took half a code as the mean step and never checked that the currents rise evenly. On the copy with the start-up injector cut, at slow_cold the core sat at half current at every even code and ran at every odd one, and the search chose code 9 with trim_ok = 1 (review's deck of the search's currents).
     - medium
     - Every step of the mean current must lie within half a mean step of the mean step, or the search fails. Only an end code is held to half of its own step, since the nearest code within the range is within half its own step already; sample 26 of the Monte Carlo run had failed on the mean step.
     - ``tests/test_trim_search.py::test_uneven_codes_fail_the_search`` and ``test_uneven_steps_within_the_range_pass``.
   * - J1
     - With sg13g2_buf_8 drive extracted fll_pump's pulse gain exceeds 125 % at slow_cold and slow_hot. With sg13g2_buf_2 slow_cold has a dead zone (cases not kept).
     - medium
     - The datasheets state the drive and pulse conditions.
     - Not covered. Benches use ideal edges.
