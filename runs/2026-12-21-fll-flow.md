# fll_pump signed off with every bench

The first sign-off of fll_pump with all five of its benches, on signoff's extraction of fll_pump with wire resistance.

## Commands

The run was made in a copy of the work tree as it stood just before commit 218eb6d, beside the shared folder, with the project's virtual environment linked in:

    rsync -a --exclude build --exclude .venv /work/main/ /work/scratch-full/
    cd /work/scratch-full && make layouts
    taskset -c 2-7 signoff run signoff/fll_pump.toml

At that time `signoff/fll_pump.toml` had one scope that held the supply, ripple, pulse, updn and startup benches, the reference's bench and the three faults, as the flow scope of today does. The decks differ from those committed with this record in five places, each made after the run on what it showed:

- The trim search held every code to half the mean step of codes 0 to 15. The legs' mismatch makes a step differ from the mean by about a tenth, so sample 26 of the updn Monte Carlo row, whose target lay halfway between codes 6 and 7, failed the search in all three of its runs, and so did the pulse run at slow_cold. The search now holds only an end code to half of its own step, and fails when any step lies more than half a mean step off the mean (design review H9).
- The pulse bench's femtocoulomb tolerances applied to the whole deck, and the trim search's sweep stopped short at slow_hot. They now apply to the transient alone.
- The start-up bench held VCTRL at 0.6 V from t = 0; it now ramps with the supply (design review H4).
- The updn bench did not yet print the curve lines of the datasheet's plot.
- A DC sweep point may now take 200 Newton iterations from the one before (itl2, 50 before). On the mended layout's extraction the sweep with DN on at slow_n_fast_p stopped at one code, where gmin stepping, source stepping and the transient operating point all failed; with 200 the same deck ran through and read the same code and mismatch as this run (code 7, 1.95288 %).

The layout of the run's copy also failed drc on fll_pump, at the ends of the Metal3 straps (M3.b, 12 notches of 0.19 um between via pads) and at the guard ring's tap (M3.d). Both are mended in `blocks/fll_pump.py`, which moved no wire by more than 0.2 um. `signoff run signoff/fll_pump.toml --only drc,lvs,rebuilt` on the committed layout passes on all five cells, fll_pump measures 88,334 um2, and `make antenna` finds nothing on it.

## Figures

Every figure below is from the run's logs, `build/signoff/fll_pump/spec/BENCH/CORNER/run.log`, and from `post.log` for the start-up settling time.

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| trim code (updn) | 7 | 10 | 10 | 4 | 3 | 7 | 7 |
| pump current (uA) | 10.0437 | 10.0944 | 10.0026 | 10.103 | 9.93362 | 10.1459 | 10.0567 |
| UP/DN mismatch (%) | 0.542 | 2.228 | 0.529 | 0.590 | 0.562 | 1.953 | 0.589 |
| current at codes 7 and 8 against 10 uA (%) | 1.931 | -5.795 | -6.772 | 12.735 | 14.474 | 2.93 | 2.05 |
| ripple (mV) | 2.5005 | 1.59553 | 1.55736 | 3.11991 | 3.33357 | 2.16682 | 2.09333 |
| pulse gain (%) | 80.949 | failed | failed | 85.3338 | 93.7522 | 75.1084 | 81.9348 |
| lone 200 ps pulse, UP / DN (fC) | 1.664 / 1.106 | | | 1.775 / 1.360 | 1.751 / 1.332 | 1.718 / 1.191 | 1.649 / 1.128 |
| supply (uA) | 36.2749 | 35.4231 | 35.1763 | 37.8092 | 37.4148 | 36.1634 | 36.3292 |
| start-up settling (us) | 10.875 | 11.7337 | 12.8088 | 10.075 | 10.125 | 10.7893 | 10.375 |
| reference tempco (ppm/C) | 16.51 | 15.65 | 15.65 | 4.66 | 4.66 | 20.75 | 22.12 |
| reference line (%/V) | 0.215 | 1.157 | 0.767 | 2.032 | 0.293 | 2.056 | 4.978 |

The supply of each state is in the datasheet (fll_pump, Supply), read from the bench's pins lines. The supply bench and the ripple bench found the same code as updn at every corner.

## Runs made again

- Pulse at slow_hot and slow_cold, with the committed decks: `signoff sim signoff/fll_pump.toml pulse --corner slow_hot --samples 0 -D scope=flow`, and the same at slow_cold. slow_hot gave code 10, gain 117.02 %, equal-width charge 1.617 fC and lone 200 ps pulses of 1.414 and 0.656 fC. slow_cold gave code 10, gain 120.95 %, 1.952 fC, and 1.579 and 0.863 fC.
- Sample 26 of the updn Monte Carlo row: the run's own decks (`typical_vctrl_*_sample_26/run.sp`), with the search's check replaced by the committed one and run by ngspice in their folders. Each found code 6, with a signed mismatch of 0.347 % at VCTRL 0.4 V, -0.125 % at 0.6 V and -0.275 % at 0.8 V.

## Monte Carlo

Forty samples at typical, each trimmed on its own, sample 26 from the runs made again:

| VCTRL | mean (%) | sigma (%) | 3 sigma about the mean (%) | codes |
|---|---|---|---|---|
| 0.4 V | 0.508 | 0.469 | 1.915 | 6 to 8 |
| 0.6 V | 0.146 | 0.453 | 1.505 | 6 to 8 |
| 0.8 V | 0.015 | 0.450 | 1.365 | 6 to 8 |

Of the forty start-up samples at slow_cold, 31 settled within 11.38 to 11.87 us and 9 gave signoff no value. In two the trim search's DC sweep stopped short of 32 points. In others an operating point failed every method ngspice has ("Transient op failed, timestep too small"), the currents the search found did not rise with the code (in sample 29 code 0 gave 16.26 uA and code 15 11.34 uA, so it chose code 15), or the DC current at the chosen code missed the end of the transient by more than 1 % (sample 28: 9.77 against 9.89 uA). At -40 C the sweep falls back to gmin stepping at almost every code (design review H1), and in these samples it landed on points that are not the running reference. With the present search the non-rising samples would fail the search itself. The start-up transients that were measured all settled well inside 20 us.

## Layout

Before the reference's ground was given a strap of its own, both grounds met at a bar along the guard ring's lower side, about 6 ohm from the pump's VSS pin. A deck of the ripple bench's sources on that extraction, at typical with code 0 and no trim search, showed VCTRL moving by 13.9 mV at every pulse edge, with IBIAS moving with it, and 2.5 mV once the pump's own VSS pin became the star point. On the second extraction the same deck read the voltage across one filter unit (X16) as moving by 0.24 mV while its bottom plate moved by 1.2 mV. These decks were written for this record and are not kept.

## Bench times

Single runs, six at a time on cores 2 to 7, from each run's deck to its log:

| bench | corners (core-minutes) | Monte Carlo runs (core-minutes) |
|---|---|---|
| supply | 21.3 | |
| ripple | 18.8 | |
| pulse | 33.4 | |
| updn | 18.9 | 120 runs, 94.2 |
| startup | 18.3 | 40 runs, 209.3 |
| reference | 2.6 | |

## Faults

| fault | result |
|---|---|
| guard_ring_removed | caught by lvs on charge_pump |
| dn_finger_dropped | caught by spec:updn_mismatch, 6.73 to 7.67 % at the seven corners, worst at slow_n_fast_p |
| startup_disabled | not caught. Every start-up run of the copy ended dead (17.7 nA against a DC current of 10.03 uA at typical), but the project's measure exited with an error, so signoff saw no value instead of a failing one. The measure now gives the run's length, 40 us, as the settling time of a run that ends away from its DC current, so the row fails on a value; not yet run as a fault |

## Faults with the committed decks

The flow scope's faults were planted again in a copy of commit cffb2b5, with `taskset -c 2-7 signoff run signoff/fll_pump.toml -D scope=flow --only faults`. The fault copies ran, but signoff's clean run of the same rows went on to every Monte Carlo sample of the updn bench, and the run was stopped after 32 minutes, before signoff judged the faults. The copies' runs gave:

| fault | runs of its row in the fault's copy |
|---|---|
| dn_finger_dropped | updn_mismatch 6.81 % at typical and 6.73 to 7.67 % at the other corners, so every corner fails the 3 % row |
| startup_disabled | settle_us = 40 at typical, fast_hot, slow_n_fast_p and fast_n_slow_p, where the start-up measure now gives the run's length; no value at fast_cold and slow_cold, where the search found currents that jump up and down by seven to ten mean steps from code to code and failed, nor at slow_hot, where one operating point failed every method in ngspice |

Whether signoff counts startup_disabled as caught with three corners giving no value is not known from this run.

## Not run

The flow scope as committed, with the decks' five changes and the start-up measure's, has not been run whole.
