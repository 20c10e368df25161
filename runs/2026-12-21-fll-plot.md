# Datasheet plot of fll_pump

The plot of UP and DN current against VCTRL in the datasheet (`doc/fll_pump_updn.png`), from the committed decks and the committed layout:

    make layouts
    signoff extract signoff/fll_pump.toml fll_pump
    taskset -c 0,1 .venv/bin/python blocks/fll_plot.py --out build/flow/fll_plot --workers 2

Each run is `benches/fll/updn.sp` on the extracted fll_pump at one corner, trimmed by its own search. The runs gave the figures of run 2026-12-21-fll-flow to the last digit but one:

| corner | code | pump current (uA) | UP/DN mismatch (%) |
|---|---|---|---|
| typical | 7 | 10.0437 | 0.5423 |
| slow_cold | 10 | 10.0944 | 2.2280 |
| slow_hot | 10 | 10.0026 | 0.5289 |
| fast_cold | 4 | 10.103 | 0.5899 |
| fast_hot | 3 | 9.93362 | 0.5615 |
| slow_n_fast_p | 7 | 10.1459 | 1.9529 |
| fast_n_slow_p | 7 | 10.0567 | 0.5892 |

A first try of the plot stopped at slow_n_fast_p, where the search's sweep with DN on stopped at one code with the default of 50 Newton iterations a sweep point; the committed search allows 200.
