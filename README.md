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
the typical code. R1 is drawn 1 % high, at 10.1 kOhm, to centre Q between the ends of the kit's R C spread.

## Results

Every figure below is from the `.ci/run` of commit 5b715b2 in a clean clone with an empty HOME
(`signoff run` on `signoff/lumquad.toml`, `signoff/dxccii.toml` and `signoff/ota.toml`). The conveyor
(`dxccii`) and the OTA are drawn and simulated from their capacitance-only extraction; the conveyor's
compensation and bias filters, the passives, the DAC, the bias mirror, the comparator and the clock delay
are schematic. The model rows use the Verilog-A model with parameters read at that corner from short
transistor benches on the same netlists. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Mismatch rows are the standard deviation of 30
fixed-seed samples, except f0 across mismatch, which gives the range of the 30 samples. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), has the full table, the figures and the calibration interface.

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| locked code against the ideal code (LSB) | at most 1, tt | 0 | | | extracted conveyor and OTA |
| calibrated f0 (kHz) | 302.1 to 333.9 | 318.4 | 315.3 | 324.4 | extracted conveyor and OTA |
| calibrated f0 across mismatch, 30 samples (kHz) | 302.1 to 333.9 | 314.0 to 320.1 | 313.8 to 318.2 | 316.3 to 320.6 | model, parameters from extracted conveyor and OTA |
| model's calibrated f0 against the transistors' (%) | at most 3 | 1.08 | 0.05 | 2.90 | model against extracted conveyor and OTA |
| Q at the calibrated code | 0.7 to 1.4 | 0.99 | 0.81 | 1.25 | extracted conveyor and OTA |
| lock time (clock cycles) | at most 60 | 48 | 48 | 48 | extracted conveyor and OTA |
| supply rejection at 318 kHz (dB) | at least 30 (stretch 40) | 38.4 | 37.6 | 38.6 | extracted conveyor and OTA |
| THD, 20 mVpp at f0 (%) | at most 1 | 0.17 | 0.043 | 0.47 | extracted conveyor and OTA |
| output noise, 10 kHz to 3 MHz (uV rms) | at most 80 | 53.3 | 41.9 | 66.4 | extracted conveyor and OTA |
| analog power (mW) | at most 0.4, tt | 0.282 | | | extracted conveyor and OTA |
| phase margin, xp / xn loop (deg) | at least 45 | 57.2 / 47.7 | 63.2 / 46.5 | 52.1 / 52.2 | extracted conveyor and OTA |
| start-up settling, slower of ramp and second state (us) | at most 20 | 8.22 | 6.32 | 7.76 | extracted conveyor and OTA |
| trimmed f0, OTA configuration (kHz) | 302.1 to 333.9 | 318.0 | 320.5 | 319.0 | extracted OTA |
| DAC tail current span, code 127 over code 0 | at least 10 | 11.53 | 11.14 | 11.81 | extracted OTA, schematic DAC |
| xp follower offset (mV) | at most 1.5 | 1.44 | 1.45 | 1.46 | extracted conveyor |
| xn loop offset (mV) | at most 1.5 | 1.31 | 1.33 | 1.31 | extracted conveyor |
| ZN1 copy error (uA) | at most 0.1 | 0.064 | 0.080 | 0.055 | extracted conveyor |
| ZP1 / ZN1 copy gain, relative | at most 0.03 | 0.021 / 0.006 | 0.024 / 0.007 | 0.018 / 0.005 | extracted conveyor |
| comparator offset (mV) | at most 2 | 1.24 | 1.17 | 1.26 | schematic comparator |
| BP-XN offset at the trimmed code (mV) | at most 3 | 2.61 | 2.85 | 2.49 | extracted conveyor and OTA |
| search logic testbench failures, unknown outputs | 0, 0 | 0, 0 | | | RTL, with the model filter |
| worst slack, slow / fast library (ns, 5 % derate) | at least 0 | 0.544 / 0.162 | | | routed logic, sky130hd |
| routing, antenna and DRC violations | 0 | 0 | | | routed logic, sky130hd |

The noise figure comes from .noise with the comparator stopped, as it is after lock. The drawn cells pass
DRC (KLayout and Magic) and LVS; the conveyor is 16,892 um2 and the OTA 372 um2. The search logic routes to
1,485 cells (9,615 um2 of cells, fill excluded). All four planted faults are caught: the comparator inputs
swapped in the core (code-error row), the DAC's base device drawn ten times too wide (DAC span row, a
parameter of the model's gm law), the second pass of the search deciding with the first pass's sense
(logic testbench) and a drain of the OTA quad strapped to the mirror track (LVS). The model's calibration
on 30 mismatch samples at the hot and cold crossings (`make model_mc`, `sweeps/model_mc.md`) locks every
sample, with f0 from 313.0 to 321.7 kHz.

`signoff/pending` is empty. The crossing runs (`sweeps/crossings.md`, at 5b715b2) meet every row, with
code errors of at most 1 and Q from 0.706 to 1.392, and miss only the supply rejection stretch row. The
whole-circuit calibration on mismatch samples 1 to 8 at tt and both crossings (`sweeps/mismatch.md`, same
circuit) locks every sample within one code. The margins that are small (model agreement at ff_hot, Q at
the crossings, the xp follower offset) are listed in the datasheet, and `doc/notes.rst` gives the failures
met on the way with their fixes.

`.ci/run` at 370dd63, in a clean clone with the 8 cores to itself, took 1719 s (29 minutes, within the
30-minute aim), ended with SIGNOFF PASS for `lumquad`, `dxccii` and `ota`, and gave the same figures as
the run at 5b715b2 that made the table. That run took 2507 s, because it shared the machine with the
crossing and mismatch sweeps.

## Commands

| command | what it does |
|---|---|
| `make calibrate` | installs the Python packages and runs the whole-circuit calibration at the typical corner, printing the locked code, f0 and Q |
| `make test` | runs the measurement tests, draws the layouts, runs `signoff run` on every configuration in `signoff/` (`lumquad`, and `dxccii` and `ota` for the drawn cells), and prints `signoff/pending` |
| `make model` | compiles the Verilog-A band-pass model `model/lumquad.va` with OpenVAF into `build/model/lumquad.osdi`; `make unit` depends on it, and `tests/test_model.py` checks its AC response against Eq. 3 and against the node equations of its port model |
| `bash benches/logic.sh` | the search logic's unit testbench in Icarus, then the RTL through d_cosim against the model filter (`benches/logic_model.py`) on offset, range, no-tone and reset cases; prints `failures` and `unknown_outputs` |
| `make flow` | takes the search logic through the OpenROAD flow into `build/flow/` and prints the worst slack at the slow and fast corners and the routing and DRC violations |
| `make layout` | draws the conveyor and the OTA with their klayout.db scripts into `build/gds/` |
| `make crossings` | outside CI: the shortest bench of each block and the whole-circuit calibration at the four crossings, written to `sweeps/crossings.md` |
| `make mismatch` | outside CI: the offset benches and the whole-circuit calibration on mismatch samples 1 to 8 at tt and both crossings, written to `sweeps/mismatch.md` |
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
