# Calibration on mismatch samples

Written by `python3 sweeps/mismatch.py 3 --report` (`make mismatch` runs 8 samples) from
the runs of commit 77a1e5a: samples 1 to 3 at each corner, with the offsets of the same samples.
The comparator sees bp - bpn less its own offset, so a pass is pushed by bpxn - vos_cmp.

| corner | sample | bpxn mV | vos_cmp mV | push mV | code | ideal | f0 kHz | Q | cycles | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.60 | 1.24 | -0.64 | 30 | 30 | 316.8644 | 0.9617 | 48 | locked within 1 code, Q inside its row |
| tt | 2 | 2.05 | 1.28 | 0.76 | 32 | 32 | 319.3987 | 0.9997 | 48 | locked within 1 code, Q inside its row |
| tt | 3 | -1.40 | 2.71 | -4.10 | 28 | 28 | 317.4900 | 1.0143 | 48 | locked within 1 code, Q inside its row |
| hot_crossing | 1 | 0.47 | 1.31 | -0.84 | 63 | 64 | 315.6586 | 0.7531 | 48 | locked within 1 code, Q inside its row |
| hot_crossing | 2 | 1.97 | 1.37 | 0.60 | 67 | 67 | 318.3630 | 0.7763 | 48 | locked within 1 code, Q inside its row |
| hot_crossing | 3 | -1.55 | 2.82 | -4.37 | 59 | 59 | 317.1617 | 0.7917 | 48 | locked within 1 code, Q inside its row |
| cold_crossing | 1 | 0.84 | 1.18 | -0.33 | 11 | 11 | 320.4073 | 1.2549 | 48 | locked within 1 code, Q inside its row |
| cold_crossing | 2 | 2.35 | 1.26 | 1.10 | 12 | 11 | 324.4887 | 1.3186 | 48 | locked within 1 code, Q inside its row |
| cold_crossing | 3 | -1.03 | 2.58 | -3.61 | 11 | 10 | 323.9300 | 1.3088 | 48 | locked within 1 code, Q inside its row |
| ss_cold_rc_low | 1 | 0.44 | 1.06 | -0.61 | 10 | 9 | 322.7550 | 1.3326 | 48 | locked within 1 code, Q inside its row |
| ss_cold_rc_low | 2 | 1.90 | 1.10 | 0.80 | 10 | 9 | 321.3789 | 1.4049 | 48 | MISSED: Q |
| ss_cold_rc_low | 3 | -1.58 | 2.40 | -3.98 | 9 | 9 | 320.9601 | 1.4253 | 48 | MISSED: Q |
| ff_hot_rc_high | 1 | 1.12 | 1.32 | -0.21 | 71 | 70 | 318.8553 | 0.6894 | 48 | MISSED: Q |
| ff_hot_rc_high | 2 | 2.67 | 1.42 | 1.25 | 76 | 73 | 322.3926 | 0.7144 | 48 | MISSED: code |
| ff_hot_rc_high | 3 | -0.80 | 2.92 | -3.72 | 66 | 66 | 318.0061 | 0.7247 | 48 | locked within 1 code, Q inside its row |

Samples missed: 4.
