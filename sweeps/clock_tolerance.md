# Clock tolerance

Written by sweeps/clock_tolerance.py (`make clock_tolerance`) from commit 4c00849. The whole-circuit calibration at tt,
with the layout keys of signoff/lumquad.toml, and the reference clock's duty (high time over the period)
or both of its edges moved. A negative shift is an early clock.

| case | duty % | shift ns | code | ideal | code error | f0 kHz | Q | cycles | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tt | 50 | +0 | 29 | 29 | 0 | 316.75 | 0.9977 | 48 | within one code |
| duty_49_00 | 49 | +0 | 31 | 29 | 2 | 323.14 | 0.9776 | 48 | MISSED |
| duty_49_50 | 49.5 | +0 | 30 | 29 | 1 | 319.97 | 0.9875 | 48 | within one code |
| duty_49_75 | 49.75 | +0 | 29 | 29 | 0 | 316.75 | 0.9977 | 48 | within one code |
| duty_50_25 | 50.25 | +0 | 29 | 29 | 0 | 316.75 | 0.9977 | 48 | within one code |
| duty_50_50 | 50.5 | +0 | 28 | 29 | 1 | 313.47 | 1.0084 | 48 | within one code |
| duty_51_00 | 51 | +0 | 28 | 29 | 1 | 313.47 | 1.0084 | 48 | within one code |
| early_10ns | 50 | -10 | 30 | 29 | 1 | 319.97 | 0.9875 | 48 | within one code |
| early_5ns | 50 | -5 | 30 | 29 | 1 | 319.97 | 0.9875 | 48 | within one code |
| early_2ns | 50 | -2 | 29 | 29 | 0 | 316.75 | 0.9977 | 48 | within one code |
| late_2ns | 50 | +2 | 29 | 29 | 0 | 316.75 | 0.9977 | 48 | within one code |
| late_5ns | 50 | +5 | 29 | 29 | 0 | 316.75 | 0.9977 | 48 | within one code |
| late_10ns | 50 | +10 | 28 | 29 | 1 | 313.47 | 1.0084 | 48 | within one code |

Cases outside one code or failed: 1.
