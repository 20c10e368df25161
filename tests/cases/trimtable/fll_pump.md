# fll_pump

The pump current is trimmed at each corner.

## Trim

<!-- trim table begin -->
Generated from signoff's run by `python -m iseo_trim.trimtable table`. Do not edit it by hand.

| corner | code | pump current (uA) | UP (uA) | DN (uA) | largest UP/DN mismatch (%) |
|---|---|---|---|---|---|
| typical | 8 | 9.996 | 10.012 | 9.981 | 0.84 |
| slow_cold | 12 | 10.002 | 9.957 | 10.046 | 2.23 |
| slow_hot | 12 | 10.037 | 10.071 | 10.003 | 1.52 |
| fast_cold | 3 | 9.956 | 9.934 | 9.977 | 0.97 |
| fast_hot | 3 | 10.091 | 10.102 | 10.079 | 1.31 |
| slow_n_fast_p | 8 | 10.021 | 9.991 | 10.052 | 1.88 |
| fast_n_slow_p | 7 | 10.008 | 10.047 | 9.968 | 1.46 |

| bench | corner | Monte Carlo runs | runs without a code | lowest code | highest code |
|---|---|---|---|---|---|
| updn | typical | 4 | 0 | 7 | 9 |
| startup | slow_cold | 2 | 0 | 11 | 13 |
<!-- trim table end -->

The codes lie from 2 to 13.
