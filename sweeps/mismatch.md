# Calibration on mismatch samples

Written by sweeps/mismatch.py (`make mismatch`) from commit cac13d8: samples 1 to 8 at each
corner, with the offsets of the same samples. The comparator sees bp - bpn less its own offset, so a
pass is pushed by bpxn - vos_cmp.

| corner | sample | bpxn mV | vos_cmp mV | push mV | code | ideal | f0 kHz | Q | cycles | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | -0.36 | 1.24 | -1.61 | 30 | 31 | 316.2127 | 0.9992 | 48 | locked within 1 code |
| tt | 2 | -1.08 | 1.28 | -2.36 | 33 | 33 | 319.3836 | 0.9872 | 48 | locked within 1 code |
| tt | 3 | 2.46 | 2.71 | -0.25 | 31 | 31 | 317.6237 | 0.9779 | 48 | locked within 1 code |
| tt | 4 | -0.91 | 0.67 | -1.57 | 30 | 31 | 316.3180 | 1.0091 | 48 | locked within 1 code |
| tt | 5 | -0.80 | 0.46 | -1.26 | 28 | 29 | 315.7611 | 1.0086 | 48 | locked within 1 code |
| tt | 6 | -0.60 | 0.58 | -1.18 | 30 | 31 | 314.3482 | 0.9928 | 48 | locked within 1 code |
| tt | 7 | 0.13 | 0.29 | -0.16 | 29 | 29 | 318.7104 | 0.9800 | 48 | locked within 1 code |
| tt | 8 | 0.96 | -0.20 | 1.15 | 27 | 27 | 318.2091 | 1.0272 | 48 | locked within 1 code |
| hot_crossing | 1 | -0.37 | 1.31 | -1.68 | 64 | 64 | 317.3632 | 0.7741 | 48 | locked within 1 code |
| hot_crossing | 2 | -1.19 | 1.37 | -2.56 | 67 | 68 | 315.9906 | 0.7763 | 48 | locked within 1 code |
| hot_crossing | 3 | 2.36 | 2.82 | -0.47 | 65 | 65 | 317.6453 | 0.7617 | 48 | locked within 1 code |
| hot_crossing | 4 | -0.99 | 0.60 | -1.60 | 63 | 64 | 315.8798 | 0.7858 | 48 | locked within 1 code |
| hot_crossing | 5 | -0.96 | 0.42 | -1.39 | 59 | 60 | 316.2571 | 0.7842 | 48 | locked within 1 code |
| hot_crossing | 6 | -0.61 | 0.59 | -1.21 | 65 | 66 | 316.3822 | 0.7677 | 48 | locked within 1 code |
| hot_crossing | 7 | 0.08 | 0.28 | -0.20 | 61 | 61 | 317.1723 | 0.7671 | 48 | locked within 1 code |
| hot_crossing | 8 | 1.10 | -0.24 | 1.34 | 57 | 57 | 317.2793 | 0.8003 | 48 | locked within 1 code |
| cold_crossing | 1 | -0.33 | 1.18 | -1.51 | 11 | 11 | 318.4027 | 1.3171 | 48 | locked within 1 code |
| cold_crossing | 2 | -0.76 | 1.26 | -2.02 | 13 | 13 | 319.8629 | 1.3036 | 48 | locked within 1 code |
| cold_crossing | 3 | 2.58 | 2.58 | 0.00 | 12 | 11 | 321.3927 | 1.2776 | 48 | locked within 1 code |
| cold_crossing | 4 | -0.75 | 0.66 | -1.41 | 12 | 11 | 322.3571 | 1.3089 | 48 | locked within 1 code |
| cold_crossing | 5 | -0.55 | 0.48 | -1.04 | 11 | 10 | 323.5869 | 1.2995 | 48 | locked within 1 code |
| cold_crossing | 6 | -0.61 | 0.53 | -1.15 | 12 | 11 | 324.1483 | 1.2721 | 48 | locked within 1 code |
| cold_crossing | 7 | 0.51 | 0.23 | 0.28 | 10 | 10 | 317.3886 | 1.2998 | 48 | locked within 1 code |
| cold_crossing | 8 | 0.74 | -0.26 | 1.01 | 10 | 10 | 320.7938 | 1.3503 | 48 | locked within 1 code |

Samples missed: 0.
