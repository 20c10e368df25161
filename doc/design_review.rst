Design review
=============

Findings R1 to R7 come from the first review of the plan, which recomputed its budgets against the kit's model files and ran a short transient on the kit's tt models for R3. T1 comes from a second review, made by reading the plan and the specification. Nothing was simulated for T1, and this project has not simulated it yet because the trim flow is not built. The table gives the fix taken for each and what covers it. Where the covering part is not built yet, the entry names that part and its row in ``signoff/pending``.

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
     - A project test reads the extracted codes in signoff's report.json and fails unless typical is 7 or 8 and every corner lies from 2 to 13. Step 3 of the flow uses the same condition, and a round that misses it is not kept.
     - The trim-centre test, pending (``todo:check:trim_centre``). The rule is written into the flow's description in ``doc/trim_flow.rst``.
