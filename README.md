# lumquad

lumquad is a self-calibrating band-pass biquad for the low-IF channel of a narrowband sub-GHz receiver on
SKY130. It centres at 318 kHz with Q near 1 and runs from 1.62 to 1.98 V over -40 to 85 C. The filter is
the single-active-element universal biquad of "A Novel Mix-Mode Universal Filter Employing a Single Active
Element and Minimum Number of Passive Components" (Faseehuddin et al., section 3.1): one dual-X current
conveyor with a differential-input OTA (DXCCDITA), two grounded MIM capacitors and one poly resistor. At
start-up a two-pass successive-approximation search sets the OTA's tail current, and so f0, against a
318 kHz tone. The first pass decides on rising clock edges and the second on falling ones, and the code is
their combination in 1/gm, so the comparator's offset and the BP-XN offset cancel.

```
  v3 (tone) --C1--+-- zn1 -------------(-)
                  |                   [ OTA  gm(code) ]------+-- xp ------------------> bp
  v1 (vss) --C2---+-- y   -------------(+)                   |
                  |                                          |
                  +--[ DXCCII  V(xp) = V(y), V(xn) = 2 vcm - V(y),        ]
                     [         I(zp1) = I(xp) into y, I(zn1) = I(xn)      ]-- xn --+--> bpn
                                                                                   R1
  iref 5 uA --> bias mirror --> conveyor, OTA, 7-bit tail DAC               v2 (vcm)

  clk --> search logic --> cmp_clk --> 21 ns RC delay --> StrongARM (bp against bpn) --> cmp_q
                      \--> code[6:0] --> tail DAC          locked
```

f0 = sqrt(gm/(C1 C2 R1)) and Q = sqrt(C2/(gm C1 R1)), with R1 = 10 kOhm, C1 = C2 = 50 pF and gm = 100 uS at
the typical code.

## Results

All figures below are from one `signoff run signoff/lumquad.toml` (the run that `.ci/run` makes), on
the schematic netlists with estimated wire loads; no block is drawn yet, so no figure is extracted. The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C,
low R and C).

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| locked code against the ideal code (LSB) | at most 1, tt | 0 (26 against 26) | 2 (33 against 35) | 1 (17 against 16) |
| calibrated f0 (kHz) | 302.1 to 333.9 | 317.9 | 312.6 | 320.3 |
| Q at the calibrated code | 0.7 to 1.4 | 0.99 | 0.84 | 1.21 |
| lock time (clock cycles) | at most 60 | 48 | 48 | 48 |
| supply rejection at 318 kHz (dB) | at least 30 (stretch 40) | 38.7 | 37.8 | 38.9 |
| THD, 20 mVpp at f0 (%) | at most 1 | 0.052 | 0.035 | 0.21 |
| output noise, 10 kHz to 3 MHz (uV rms) | at most 80 | 54.1 | 44.5 | 65.1 |
| analog power (mW) | at most 0.4, tt | 0.265 | | |
| phase margin, xp / xn loop (deg) | at least 45 | 65.0 / 69.0 | 70.0 / 73.4 | 61.0 / 67.2 |
| start-up settling (us) | at most 20 | 0.47 | 1.97 | 0.29 |
| search logic testbench failures, unknown outputs | 0, 0 | 0, 0 | | |

The noise figure comes from .noise with the comparator stopped, as it is after lock. The rows of the
model (agreement with the transistors, f0 across mismatch) and of the search logic's OpenROAD flow are
not built yet and stand in `signoff/pending`, with the layouts of the conveyor and the OTA. The code
error at ss_cold is not a limit; it comes from the comparator clock delay, which is set for tt (see
`doc/notes.rst`).

`.ci/run` took 1152 s on 8 cores in a clean clone with an empty HOME, for the run that gave the table;
the planted fault (comparator inputs swapped) took 582 s of it and was caught by the code-error row.

## Commands

| command | what it does |
|---|---|
| `make calibrate` | installs the Python packages and runs the whole-circuit calibration at the typical corner, printing the locked code, f0 and Q |
| `make test` | runs the measurement tests, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs what CI needs and calls `make test`.

The project needs `signoff`, the sign-off command installed on the development machines, together with
ngspice 45, Icarus Verilog 13 and the SKY130 PDK under `$PDK_ROOT`. The last line of `signoff run` gives
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list of open items in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: `dxccii`, `ota`, `tail_dac`, `bias_mirror`, `strongarm`, and the core `lumquad_core` |
| `rtl/` | `lumquad_cal.sv`, the start-up search |
| `benches/` | ngspice decks and the command benches that `signoff/lumquad.toml` registers |
| `measure/` | f0 and Q from an AC sweep, THD, lock cycles and settling, in Python |
| `tests/` | tests of the measurements, and the planted faults |
| `doc/` | design review table and design notes |

The blocks are hand-written SPICE, except `spice/tail_dac.spice` (a base sink and 127 repeated unit
cells) and the 16 replica unit cells between markers in `spice/bias_mirror.spice`, which `spice/tail_dac.py`
writes. `python3 spice/tail_dac.py --check` fails when either is out of date, and the unit tests run it.
