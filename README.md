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

  clk --> search logic --> cmp_clk --> clock delay cell --> StrongARM (bp against bpn) --> cmp_q
                      \--> code[6:0] --> tail DAC          locked
```

f0 = sqrt(gm/(C1 C2 R1)) and Q = sqrt(C2/(gm C1 R1)), with R1 = 10 kOhm, C1 = C2 = 50 pF and gm = 100 uS at
the typical code. R1 is drawn 3 % high, at 10.3 kOhm, to centre Q between the ends of the kit's R C spread.

## Results

Every figure below is from the `.ci/run` of commit 7ec3231 in a clean clone with an empty HOME
(`signoff run` on `signoff/lumquad.toml`, `signoff/dxccii.toml` and `signoff/ota.toml`). The conveyor
(`dxccii`) and the OTA are drawn and simulated from their capacitance-only extraction; the conveyor's
compensation and bias filters, the passives, the DAC, the bias mirror, the comparator and the clock delay
are schematic. The model rows use the Verilog-A model with parameters read at that corner from short
transistor benches on the same netlists. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Mismatch rows are the standard deviation of 30
fixed-seed samples, except f0 across mismatch and the DAC midscale step, which give the range of the 30 samples. The
datasheet, [doc/datasheet.rst](doc/datasheet.rst), has the full table, the figures and the calibration
interface.

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| locked code against the ideal code (LSB) | at most 1, tt | 0 | 1 | 1 | extracted conveyor and OTA |
| calibrated f0 (kHz) | 302.1 to 333.9 | 317.2 | 316.1 | 320.5 | extracted conveyor and OTA |
| calibrated f0 across mismatch, 30 samples (kHz) | 302.1 to 333.9 | 316.5 to 321.3 | 315.5 to 319.3 | 318.6 to 324.0 | model, parameters from extracted conveyor and OTA |
| model's calibrated f0 against the transistors' (%) | at most 3 (project: 1.5) | 0.53 | 0.31 | 0.37 | model against extracted conveyor and OTA |
| Q at the calibrated code | 0.7 to 1.4 (project: 0.707 to 1.386) | 0.98 | 0.79 | 1.26 | extracted conveyor and OTA |
| lock time (clock cycles) | at most 60 | 48 | 48 | 48 | extracted conveyor and OTA |
| supply rejection at 318 kHz (dB) | at least 30, stretch 40 (project: 42) | 43.5 | 42.5 | 44.0 | extracted conveyor and OTA |
| THD on bp, 20 mVpp at f0 (%) | at most 1 | 0.17 | 0.047 | 0.46 | extracted conveyor and OTA |
| output noise, 10 kHz to 3 MHz (uV rms) | at most 80 | 52.6 | 41.3 | 65.9 | extracted conveyor and OTA |
| analog power (mW) | at most 0.4, tt | 0.283 | | | extracted conveyor and OTA |
| phase margin, xp / xn loop (deg) | at least 45 | 57.2 / 49.6 | 62.9 / 47.8 | 52.4 / 53.8 | extracted conveyor and OTA |
| start-up settling, slower of ramp and second state (us) | at most 20 | 8.07 | 6.04 | 8.28 | extracted conveyor and OTA |
| trimmed f0, OTA configuration (kHz) | 302.1 to 333.9 | 320.4 | 318.8 | 320.6 | extracted OTA |
| DAC tail current span, code 127 over code 0 | at least 10 | 11.73 | 11.45 | 11.95 | extracted OTA, schematic DAC |
| DAC midscale step 63 to 64, 30 samples (LSB) | above -0.9 (project) | -0.49 to +0.67 | -0.55 to +0.75 | -0.45 to +0.62 | extracted OTA, schematic DAC |
| xp follower offset (mV) | at most 1.5 | 1.40 | 1.40 | 1.43 | extracted conveyor |
| xn loop offset (mV) | at most 1.5 | 1.16 | 1.18 | 1.15 | extracted conveyor |
| ZN1 copy error (uA) | at most 0.1 | 0.067 | 0.084 | 0.058 | extracted conveyor |
| ZP1 / ZN1 copy gain, relative | at most 0.03 | 0.024 / 0.005 | 0.029 / 0.007 | 0.021 / 0.004 | extracted conveyor |
| comparator offset (mV) | at most 2 | 1.24 | 1.17 | 1.26 | schematic comparator |
| BP-XN offset at the trimmed code (mV) | at most 3 | 1.96 | 2.24 | 1.85 | extracted conveyor and OTA |
| search logic testbench failures, unknown outputs | 0, 0 | 0, 0 | | | RTL, with the model filter |
| worst slack, slow / fast library (ns, 5 % derate) | at least 0 | 0.544 / 0.162 | | | routed logic, sky130hd |
| routing, antenna and DRC violations | 0 | 0 | | | routed logic, sky130hd |

Rows marked "project" are the project's own margins of release 2 (`q_margin`, `psrr_margin`,
`model_agreement_margin`, `dac_midscale_dnl` in `signoff/lumquad.toml`), which gate CI like the others. The
noise figure comes from .noise with the comparator stopped, as it is after lock. The drawn cells pass DRC
(KLayout and Magic) and LVS; the conveyor is 18,585 um2 and the OTA 858 um2. The search logic routes to
1,485 cells (9,615 um2 of cells, fill excluded). All four planted faults are caught: the comparator inputs
swapped in the core (code-error row), the DAC's base device drawn ten times too wide (DAC span row, a
parameter of the model's gm law), the second pass of the search deciding with the first pass's sense
(logic testbench) and a drain of the OTA quad strapped to the mirror track (LVS).

`signoff/pending` is empty. The records outside CI come from the same circuit:

- `sweeps/crossings.md` (`make crossings`, 1795caa): Q stays inside its row at all four crossings, from 0.7006
  to 1.3959, but is 1 % inside it at only the hot and cold crossings. The hot crossing locks two codes below its
  ideal code, and the supply rejection at ss_cold_rc_low is 41.9 dB. Every other row is met. Q is read at the
  v3 pin with vcm driven through 100 Ohm. With vcm from a stiff source, or referred to a 100 Ohm source ahead
  of v3, Q at ff, 85 C with high R and C falls below 0.7 and fails its row.
- `sweeps/mismatch.md` (samples 1 to 3 at tt, both crossings and the two ends of Q): 4 of 15 samples miss, with
  Q at 1.405, 1.425 and 0.689 on three samples at the two ends of Q and a code error of 3 on one sample at
  ff_hot_rc_high. The sweep was stopped after sample 3.
- `sweeps/clock_tolerance.md`: the lock stays within one code for a clock duty of 49 to 51 % and both edges
  up to 10 ns early or late.
- `sweeps/psrr_paths.md`: the supply paths of each block; the OTA's output conductance is still the largest.
- `sweeps/model_mc.md`: the model's calibration on 30 samples at each crossing locks every sample.

`doc/notes.rst` gives the failures met on the way with their fixes, and the datasheet lists the small
margins.

`.ci/run` at 7ec3231, in a clean clone with an empty HOME and the 8 cores to itself, took 4390 s (73 minutes)
and ended with SIGNOFF PASS for `lumquad`, `dxccii` and `ota`. That is well over the specification's
30-minute aim and the plan's 40 minutes. Of it, the rows of `signoff/lumquad.toml` took 3399 s and its
three planted faults 776 s, the comparator fault alone rerunning the whole-circuit calibration. The
model's calibration on 30 samples at three corners (about 19 minutes on 8 cores), the whole-circuit
calibration (about 20 minutes a corner on one core each, which began 15 minutes into the run) and the offsets bench
(about 1.5 minutes a sample at ss_cold) are the longest parts. Release 1 took 1719 s at 370dd63, and the
time has not been brought back yet.

## Commands

| command | what it does |
|---|---|
| `make calibrate` | installs the Python packages, draws the layouts, compiles the model and runs the whole-circuit calibration at the typical corner, printing the locked code, f0 and Q |
| `make test` | runs the measurement tests, draws the layouts, runs `signoff run` on every configuration in `signoff/` (`lumquad`, and `dxccii` and `ota` for the drawn cells), and prints `signoff/pending` |
| `make model` | compiles the Verilog-A band-pass model `model/lumquad.va` with OpenVAF into `build/model/lumquad.osdi`; `make unit` depends on it, and `tests/test_model.py` checks its AC response against Eq. 3 and against the node equations of its port model |
| `bash benches/logic.sh` | the search logic's unit testbench in Icarus, then the RTL through d_cosim against the model filter (`benches/logic_model.py`) on offset, range, no-tone and reset cases; prints `failures` and `unknown_outputs` |
| `make flow` | takes the search logic through the OpenROAD flow into `build/flow/` and prints the worst slack at the slow and fast corners and the routing and DRC violations |
| `make layout` | draws the conveyor and the OTA with their klayout.db scripts into `build/gds/` |
| `make crossings` | outside CI: the shortest bench of each block and the whole-circuit calibration at the four crossings, written to `sweeps/crossings.md` |
| `make mismatch` | outside CI: the offset benches and the whole-circuit calibration on mismatch samples 1 to 8 at tt, both crossings and the two ends of Q (ss_cold_rc_low, ff_hot_rc_high), written to `sweeps/mismatch.md` |
| `make clock_tolerance` | outside CI: the whole-circuit calibration at tt with the reference clock's duty from 49 to 51 % and its edges 2 to 10 ns early or late, written to `sweeps/clock_tolerance.md` |
| `make psrr_paths` | outside CI: the supply rejection split into the paths of each block at the three corners and the four crossings, written to `sweeps/psrr_paths.md` |
| `make model_mc` | outside CI: the model's calibration on mismatch samples 1 to 30 at the hot and cold crossings, written to `sweeps/model_mc.md` |
| `make figures results RUN=build/signoff/lumquad LABEL="..."` | the datasheet's figures (`doc/figures/*.png`) and results table (`doc/results.rst`) from a finished sign-off run, named by LABEL |

`.ci/run` installs what CI needs and calls `make test`.

The project needs `signoff`, the sign-off command installed on the development machines, together with
ngspice 45, Icarus Verilog 13, OpenVAF, Magic, Netgen, KLayout (program and Python module), the OpenROAD
flow scripts under `$FLOW_HOME` with Yosys and OpenROAD, and the SKY130 PDK under `$PDK_ROOT`. The last line of `signoff run` gives
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list of open items in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: `dxccii` (MOS devices only, drawn), `dxccii_comp` (its compensation and bias filters), `ota` (drawn), `tail_dac`, `bias_mirror`, `strongarm`, `clock_delay`, and the core `lumquad_core` |
| `layout/` | klayout.db scripts of the drawn cells and their drawing helpers |
| `sweeps/` | the crossing and mismatch sweeps run outside CI, and their committed records |
| `rtl/` | `lumquad_cal.sv`, the start-up search |
| `model/` | the Verilog-A band-pass model `lumquad.va`, its ngspice driver, and the reading of its parameters from the short transistor benches |
| `flow/` | configuration, constraints and hooks of the search logic's OpenROAD flow, and its one-corner timing script |
| `benches/` | ngspice decks and the command benches that `signoff/lumquad.toml` registers |
| `measure/` | f0 and Q from an AC sweep, THD, lock cycles and settling, in Python |
| `tests/` | tests of the measurements, and the planted faults |
| `doc/` | datasheet, design review table and design notes; `doc/figures/` holds the scripts of the datasheet's figures and table, and their output |

The blocks are hand-written SPICE, except `spice/tail_dac.spice` (a base sink and 127 repeated unit
cells) and the 16 replica unit cells between markers in `spice/bias_mirror.spice`, which `spice/tail_dac.py`
writes. `python3 spice/tail_dac.py --check` fails when either is out of date, and the unit tests run it.
