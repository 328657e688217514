# Clock tolerance

Written by sweeps/clock_tolerance.py (`make clock_tolerance`) from commit 77a1e5a; the cases after duty_49_50 resumed from a969cf1, which changes only this script. The whole-circuit calibration at tt,
with the layout keys of signoff/lumquad.toml, and the reference clock's duty (high time over the period)
or both of its edges moved. A negative shift is an early clock.

| case | duty % | shift ns | code | ideal | code error | f0 kHz | Q | cycles | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tt | 50 | +0 | 30 | 30 | 0 | 317.2354 | 0.9808 | 48 | within one code |
| duty_49_00 | 49 | +0 | 31 | 30 | 1 | 320.3444 | 0.9711 | 48 | within one code |
| duty_49_50 | 49.5 | +0 | 31 | 30 | 1 | 320.3444 | 0.9711 | 48 | within one code |
| duty_49_75 | 49.75 | +0 | 30 | 30 | 0 | 317.2354 | 0.9808 | 48 | within one code |
| duty_50_25 | 50.25 | +0 | 30 | 30 | 0 | 317.2354 | 0.9808 | 48 | within one code |
| duty_50_50 | 50.5 | +0 | 29 | 30 | 1 | 314.0746 | 0.9909 | 48 | within one code |
| duty_51_00 | 51 | +0 | 29 | 30 | 1 | 314.0746 | 0.9909 | 48 | within one code |
| early_10ns | 50 | -10 | 31 | 30 | 1 | 320.3444 | 0.9711 | 48 | within one code |
| early_5ns | 50 | -5 | 31 | 30 | 1 | 320.3444 | 0.9711 | 48 | within one code |
| early_2ns | 50 | -2 | 31 | 30 | 1 | 320.3444 | 0.9711 | 48 | within one code |
| late_2ns | 50 | +2 | 30 | 30 | 0 | 317.2354 | 0.9808 | 48 | within one code |
| late_5ns | 50 | +5 | 30 | 30 | 0 | 317.2354 | 0.9808 | 48 | within one code |
| late_10ns | 50 | +10 | 29 | 30 | 1 | 314.0746 | 0.9909 | 48 | within one code |

Cases outside one code or failed: 0.
