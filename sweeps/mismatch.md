# Calibration on mismatch samples

Written by sweeps/mismatch.py (`make mismatch`) from commit 0e580e1: samples 1 to 8 at each
corner, with the offsets of the same samples. The comparator sees bp - bpn less its own offset, so a
pass is pushed by bpxn - vos_cmp.

| corner | sample | bpxn mV | vos_cmp mV | push mV | code | ideal | f0 kHz | Q | cycles | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.65 | 1.24 | -0.59 | 30 | 30 | 317.2558 | 1.0168 | 48 | locked within 1 code |
| tt | 2 | -1.05 | 1.28 | -2.33 | 34 | 34 | 316.6225 | 1.0106 | 48 | locked within 1 code |
| tt | 3 | -3.69 | 2.71 | -6.39 | 30 | 30 | 316.7206 | 1.0235 | 48 | locked within 1 code |
| tt | 4 | -0.59 | 0.67 | -1.26 | 32 | 32 | 318.9775 | 0.9772 | 48 | locked within 1 code |
| tt | 5 | -0.95 | 0.46 | -1.41 | 30 | 29 | 320.2108 | 1.0060 | 48 | locked within 1 code |
| tt | 6 | -0.05 | 0.58 | -0.63 | 29 | 29 | 317.8407 | 1.0132 | 48 | locked within 1 code |
| tt | 7 | 2.77 | 0.29 | 2.48 | 28 | 27 | 321.5007 | 0.9915 | 48 | locked within 1 code |
| tt | 8 | 4.58 | -0.20 | 4.78 | 27 | 27 | 319.0272 | 1.0251 | 48 | locked within 1 code |
| hot_crossing | 1 | 0.67 | 1.31 | -0.64 | 65 | 64 | 319.8902 | 0.7844 | 48 | locked within 1 code |
| hot_crossing | 2 | -1.11 | 1.37 | -2.49 | 72 | 73 | 317.2181 | 0.7840 | 48 | locked within 1 code |
| hot_crossing | 3 | -3.78 | 2.82 | -6.60 | 64 | 64 | 317.9138 | 0.7923 | 48 | locked within 1 code |
| hot_crossing | 4 | -0.67 | 0.60 | -1.27 | 66 | 66 | 318.6013 | 0.7642 | 48 | locked within 1 code |
| hot_crossing | 5 | -1.03 | 0.42 | -1.45 | 62 | 62 | 318.7332 | 0.7877 | 48 | locked within 1 code |
| hot_crossing | 6 | 0.01 | 0.59 | -0.58 | 63 | 62 | 319.5775 | 0.7835 | 48 | locked within 1 code |
| hot_crossing | 7 | 2.78 | 0.28 | 2.50 | 60 | 59 | 320.7795 | 0.7726 | 48 | locked within 1 code |
| hot_crossing | 8 | 4.70 | -0.24 | 4.94 | 59 | 57 | 321.1061 | 0.7909 | 48 | MISSED |
| cold_crossing | 1 | 0.80 | 1.18 | -0.38 | 11 | 11 | 319.1535 | 1.3385 | 48 | locked within 1 code |
| cold_crossing | 2 | -0.81 | 1.26 | -2.06 | 14 | 14 | 320.6763 | 1.3229 | 48 | locked within 1 code |
| cold_crossing | 3 | -3.71 | 2.58 | -6.29 | 12 | 11 | 324.4030 | 1.3247 | 48 | locked within 1 code |
| cold_crossing | 4 | -0.60 | 0.66 | -1.26 | 12 | 12 | 318.2417 | 1.2846 | 48 | locked within 1 code |
| cold_crossing | 5 | -0.87 | 0.48 | -1.35 | 11 | 10 | 321.0066 | 1.3230 | 48 | locked within 1 code |
| cold_crossing | 6 | -0.17 | 0.53 | -0.70 | 10 | 10 | 319.0718 | 1.3342 | 48 | locked within 1 code |
| cold_crossing | 7 | 2.97 | 0.23 | 2.74 | 10 | 9 | 323.8489 | 1.3042 | 48 | locked within 1 code |
| cold_crossing | 8 | 4.46 | -0.26 | 4.72 | 10 | 9 | 322.3008 | 1.3480 | 48 | locked within 1 code |

Samples missed: 1.
