Design notes
============

Each entry is a failure met while building the design, with its cause and the fix.

Operating point in the second DC state
--------------------------------------

The first AC runs showed a band-pass peak of 0.36 near 530 kHz. The reset source had no DC value, so the
operating point was taken with the reset clamps on, and the clamps loaded y and zn1. With the clamps
released, ngspice then found the filter's second DC state (y near 0 V, the xp follower cut off, the ZP1
sink holding y down). A .nodeset on y and zn1, on every conveyor node, and even on every node of the
circuit taken from a solved operating point did not keep it out: direct Newton fails on the nearly
floating integrator nodes, and gmin stepping pulls them to ground. A DC sweep of the reset source from
asserted to released does reach the working state (y = 0.900 V at tt), so that state exists.

Fix: the AC, noise and trim runs use ``benches/held_core.spice``, which holds y and zn1 at vcm through
1 kOhm and 1 TH. The inductor is open at every analysed frequency and carries no noise. Each trim search
fails the run when the hold carries more than 1 uA, which would mean the loop does not balance near vcm
by itself. Transients open the hold and start from the reset clamps, as the silicon does.

A latch-release device was added to the core as well. A weak pull-up and a sense device on bp turn on a
source follower from vdd to y only when bp sits far below vcm, so the second state no longer holds in
silicon. It did not cure ngspice's search, which is why the hold stays.

Trim search lost its state
--------------------------

The first trim search kept its trial code in vectors. Each ``ac`` opens a new plot, so the vectors
vanished and the search returned code 0 without error. The search now keeps its state in control
variables and fails at an end code that shows no sign change.

Follower lag moves the locked code
----------------------------------

The first whole-circuit run at tt (``signoff sim signoff/lumquad.toml calibration --corner tt``) locked
at code 29 in 48 cycles, with f0 = 326.7 kHz and Q = 0.985, while the code whose peak lies nearest
318 kHz was 26: 3 LSB of error against a limit of 1. An AC run at code 29 showed y's phase zero and peak
both at 324.3 kHz, but bp lagging y by 34 mrad at 318 kHz (the xn side by 33 mrad), so the search nulled
bp at 318.7 kHz while bp peaked at 326.2 kHz. The conveyor's design runs put the follower lag at 25 to
37 mrad across corners, against a budget of 10 mrad, because 60 degrees of margin holds the follower's
crossover near 15 MHz with the 0.5 pF rated load and 20 uA output stages.

Fix: the comparator clock passes through 100 kOhm and 0.3 pF before the kit clock buffer, so the
comparator fires about 20 ns after the tone's crossing, when y crosses. The deck trim searches null y's
phase for the same reason.

Output noise over the limit
---------------------------

The first noise run at tt gave 84.6 uV rms against 80 uV. The xp follower gave 54 uV of it: its pair ran
at gm/Id of 10 (W=5 L=2) and its mirror loads had the same gm as the pair. The bias units also carried
6.6 uA instead of 5 uA because of the kit's size binning (W=8 L=4 against a W=4 L=2 reference).

Fix: the conveyor was resized. The xp pair now runs at 20 uA a side (W=14 L=2, gm 0.24 mS) with four
W=8 L=2 load units a side; every tail and sink unit is a reference-size W=4 L=2 device, so each carries
the bias line's 5 uA; the pair cascodes take vbnc through a 180 kOhm and 5 pF low-pass; the output
stages run at 9 uA. With the same benches (``noise``, ``stability``, ``power`` and ``calibration``
through ``signoff sim``, schematic) the noise is 54 uV rms at tt, 44.5 uV at ss_cold and 65 uV at
ff_hot, the phase margins 65 and 69 degrees at tt, the follower lag 26 mrad on xp at tt, and the power
0.265 mW at tt. The whole-circuit search then locked at code 26, the ideal code, with f0 = 317.9 kHz.

The shorter output and copy devices (L = 1 um) make the copy error larger than in the first cut, whose
60-sample conveyor Monte Carlo already gave 0.22 to 0.37 uA sigma against the 0.1 uA budget. The
mismatch row, which uses the model, will show what that costs.

Comparator delay at the corners
-------------------------------

The comparator clock delay is a fixed RC, while the follower delay it stands for moves with the corner.
In the CI run the search locked on the ideal code at tt, 1 LSB high at ff_hot and 2 LSB low at ss_cold
(f0 = 312.6 kHz, 1.7 % low), where the delay is longest (high R and C) and the followers are fastest.
The code-error limit applies at tt only, and f0 stays inside its limit at every corner, but a delay that
tracks the follower, for example a replica of its output stage, would take this error out. That is the
clock delay cell below.

Transient operating point of the THD and power decks
-----------------------------------------------------

The THD and power transients start in reset. A transient's operating point takes each pulse source at its
value at time zero, not its DC value, so it is always solved with the clamps on, whatever the reset
source's DC value. With the hold open, in a deck that solves only that state at ss_cold, ngspice's
Newton, gmin and source stepping all fail and it falls back to a transient operating point. A full
.nodeset taken from a solved state did not bring back direct Newton either.

Fix: both decks hold y and zn1 at vcm with an .ic while the operating point is solved, as the clamps do.
ngspice then converges by gmin stepping at tt and ff_hot and by source stepping at ss_cold, the last
step before the fallback, so the margin there is small.

Start-up from the second DC state
---------------------------------

The start-up bench now has a second case that begins with the supplies up, reset released, and y and
zn1 at 0 V. With the latch release the loop settles in 7.6 us at tt, 6.4 us at ss_cold and 8.9 us at
ff_hot, so that case sets the bench's figure. With the release device removed, the same case stays at
y = 0 V with zn1 at 1.78 V to the end of the run, and the settling script fails. With the release
device in place, an operating point with reset released and a .nodeset of 0 V on y and zn1 reaches the
working state at tt and ss_cold; without it, the operating point lands in the second state.

DAC range
---------

With a base of 15 units the tail current spanned 9.5 to 1 from the top code to code 0, short of the 10
that the search needs. The base is now 12 units. Scaling the base device's width by 12/15 (W = 2.8 um)
gave only 11.5 units at tt, so it is W = 2.92 um at L = 3 um, which gives 11.7 to 12.6 units and a span
of 11.1 to 11.8 at tt, ss_cold, ff_hot and the two crossings. The trim search moves by 3 codes (30 at tt,
10 at the cold crossing and at sf, 1.62 V, -40 C with low R and C, 63 at the hot crossing). At code 10
of the cold crossing one step moves f0 by 2.0 %, within the 2.2 % budget.

Code error at tt and ff_hot
---------------------------

The whole-circuit search locks 2 LSB high at tt (31 against 29, f0 = 323.4 kHz) and at ff_hot (22 against
20, f0 = 326.0 kHz), and on the ideal code at ss_cold (38). The main branch with the 15-unit base gives
the same error at tt (28 against 26), so it comes from the conveyor resize, not from the DAC. At 318 kHz
and tt, bp - bpn lags y by 52 mrad (26 ns), and by 41 mrad at ss_cold and 65 mrad at ff_hot, while the
fixed RC delays the comparator clock most at ss_cold and least at ff_hot. The passes ended at 27 and 34
at tt, which combine to 30.75, about 1 LSB above y's phase null at 29.7. A comparator clock delay that
tracks the follower, the second review's own cell, is the fix. Lengthening the RC for tt alone would
move ss_cold low. The cell below took the error at tt to 1 LSB.

Tracking comparator clock delay
-------------------------------

The first cut of ``spice/clock_delay.spice`` gave 16 ns at tt against a 25.5 ns follower delay and moved
only from 12 to 19 ns over the corners, where the followers moved from 19 to 35 ns. Its W=2 L=1 sense
device ran at 5 uA, above weak inversion, and the search locked at 28 against 26 at tt. The cell now
builds its ramp from copies of the xn load device (W=12 L=4): sixteen units share 2.5 uA to set the start
level, the ramp is their gate capacitance, and four units trip at one 5 uA vbn unit, so the step follows
the load device's 1/gm.

- At ss_cold the ramp stuck at 0 V, because a regular PMOS reset switch with 0.72 V of gate drive could
  not carry the ramp current. The current is now steered to vdd while clk is low, and the reset switch
  carries none.
- Tracking the follower delay alone still locked one code high at tt and ss_cold, because y's phase zero
  lies about 0.4 codes above bp's peak. ``benches/clock_delay.sp`` therefore prints the firing delay that
  lands the search on bp's peak, and the cell is sized against that.
- One code is worth 3.3 ns of delay at ff_hot_rc_high (code 68) and 28 ns at ss_cold_rc_low, so tracking
  matters most at the hot corners with high capacitance. A MIM in the ramp was dropped because the load
  gates alone follow the followers better from ss to ff at 85 C.

The search rounds each pass and then their combination, so up to one code of error remains even with a
delay that tracks exactly.

Conveyor layout
---------------

- The first drawn conveyor lost 8 degrees of xp margin (46.1 at tt, 43.9 at ff_hot). p_g, the gate
  node of the xp output devices, carried 63 fF of wiring and each 10 fF there costs about one degree. Its
  cascodes, output devices and loads are now stacked across the well edge with their drains contacted
  only at the foot, and p_g has 18.5 fF (46.8 degrees at ff_hot).
- li and m1 straps running the full height of the fingered cascodes coupled drain to source and gate.
  m1 now covers a 1 um foot with a narrow li strap above it.
- The startup bench probed conveyor devices by name, which extraction renumbers. It now reads the tail
  and sink branches as their drain node voltages.
- LVS refused the schematic's estimated wire capacitors, which went with the layout as planned.

Conveyor offsets over budget
----------------------------

The first conveyor offset bench (``signoff sim signoff/lumquad.toml conveyor --corner tt``, 30 samples,
at 16d4719) gave 1.84 mV sigma for the xp follower, 4.99 mV for the xn loop and 0.25 uA for the ZN1 copy
error, against budgets of 1.5 mV, 1.5 mV and 0.1 uA. The xn loop's W=10 L=0.5 pairs and its class-A
output at 9 uA were the cause. The attempts, each with the conveyor bench at tt and the stability bench
at ss_cold unless named:

- Input pairs at W=24 L=4 and the xn output and copy at two W=8 L=4 units on two sink strings (3 uA):
  1.37 mV, 2.41 mV and 0.055 uA. The xn loop was still over, now from its W=12 L=1.5 loads.
- Loads at W=16 L=3: 1.52 mV for the xn loop, but its phase margin fell to 43.5 degrees at tt and
  39.4 at ss_cold, because the larger load gates put a pole at n_d under the crossover.
- Three output units on three strings (4.5 uA) and the xn Cc from 1.8 to 2.9 pF: margin back to 51.9
  degrees, xn loop still 1.53 mV.
- Loads at W=12 L=4 (W/L of 3, so their gm and their share of the offset fall): 1.35 mV, with 49.6
  degrees at ss_cold.
- With the compensation and bias filters moved out of the drawn cell the draw of samples changed:
  1.17, 1.21 and 0.104 uA at ss_cold, where the copy error was just over.
- Output and copy at L=6: 0.082 uA at ss_cold but 44.5 degrees. At L=5 (the design): 0.091 uA at
  ss_cold, 0.072 at tt and 0.062 at ff_hot, with xn margins of 46.4, 48.4 and 53.6 degrees.

The class-AB stage that the review suggested was not needed: a class-A output at 4.5 uA still drives R1
and the 0.5 pF load with 0.16 % THD at tt.

BP-XN sign on the held core
---------------------------

On the held core the zn1 hold takes the current that, with the loop closed, moves onto the ports. The
formula first written from the review subtracted 2 R1 I_hold and disagreed with a transient settle with
the hold open by 4.4 to 9.8 mV on four samples at tt. With the current counted out of zn1 into the hold the
term adds, and the figure matched the settled bp - bpn within 0.11 mV on the same samples (-3.61 against
-3.65 mV, 4.05 against 4.14 mV). ``benches/offsets.sp`` uses the checked sign.

DAC range against the offsets
-----------------------------

A pass ends where the comparator's input offset equals bp - bpn at its firing instant. With a 20 mV tone
that is 40 mV u/(1 + u^2), where u = Q (r - 1/r) and r is f0 over 318 kHz, so no code can null more than
20 mV and a small offset d moves f0 by about d/(80 mV Q). The push on a pass is BP-XN less the comparator
offset. On the 30 fixed-seed samples of the offset benches, with the drawn conveyor and OTA, it has a mean
of 0.10 mV and a sigma of 2.90 mV at the hot crossing, and 0.30 mV and 2.91 mV at the cold crossing
(``signoff sim sweeps/crossings.toml offsets comparator --corner CORNER --samples 30``). We take
3 sigma plus the mean, 9.0 mV, so u = 0.238.

.. list-table::
   :header-rows: 1

   * - Step
     - Hot crossing
     - Cold crossing
   * - Q and ideal code at the nominal sample
     - 0.785, code 62
     - 1.326, code 10
   * - f0 of the pass over 318 kHz, pushed up or down
     - 1.163 or 0.860
     - 1.094 or 0.914
   * - gm of the pass over gm at the ideal code (f0 squared)
     - 1.354 or 0.739
     - 1.197 or 0.836
   * - tail current ratio, gm growing as I^0.65
     - 1.59 or 0.63
     - 1.32 or 0.76
   * - tail units at the ideal code (base 12)
     - 74
     - 22
   * - code where the pass ends
     - 106 or 35
     - 17 or 4.7
   * - with 3 sigma of the ideal code's own spread (4.1 and 1.2 codes sigma) added in quadrature
     - 109 (upper pass)
     - 3.8 (lower pass)

Each pass therefore ends inside codes 1 to 126 at both crossings, with 17 codes to spare at the top and
2.8 at the bottom. With the old base of 15 units the lower pass at the cold crossing would end at code 1.7
before the ideal code's spread, and with the first circuit's 9 mV sigma of offset (27 mV at 3 sigma) no
code could null a 3 sigma part at all. The DAC step at code 10 of the cold crossing is 2.0 % of f0,
within the 2.2 % budget.

Crossing runs
-------------

``make crossings`` runs the shortest bench of each block and the whole-circuit calibration at the four
crossings and writes ``sweeps/crossings.md``. Its first run (at 0e580e1) found three failures.

- xp phase margin of 43.7 degrees at the cold crossing (ff, 1.62 V, -40 C, low R and C), where fast cold
  devices pushed the xp crossover to 21.6 MHz. The xp Cc went from 2.5 to 2.8 pF (attempts: 3.3 pF gave
  56.8 degrees but lengthened the xp delay by 4 ns, 2.8 pF gives 49.6 degrees at the cold crossing).
- Code error of 2 at ff_hot_rc_high (ff, 1.62 V, 85 C, high R and C: 70 against 68, f0 = 320.7 kHz, and
  321.8 kHz with the 2.8 pF Cc). One code is worth only 3.3 ns of delay at code 68, and the clock delay
  cell there is 6.4 ns shorter than the firing delay, because the xn follower slows by 16 % from ss to
  ff at 85 C while the cell, built from load devices, slows by 7 %. f0 stays 1.2 % from 318 kHz. This
  stays in ``signoff/pending``: a cell that also follows the xn pair's gm is the next step.
- Q of 1.441 at ss_cold_rc_low (ss, 1.62 V, -40 C, low R and C), against at most 1.4, and 1.437 with the
  2.8 pF Cc. After the search Q is about 1/(2 pi f0 R1 C1), so it follows the RC product alone. The two
  crossings that set its ends give 1.437 and 0.715, a ratio of 2.01, while the row allows exactly 2, so
  no choice of the nominal R1 or C1 brings both inside. This stays in ``signoff/pending``.

The second run, at c07e904 with the 2.8 pF Cc, was the record until the changes below. Every margin there is at least
47.5 degrees, and the two misses above remained (the four psrr_stretch lines are stretch goals).

The run at 5b715b2, after the larger xn pairs, the clock delay cell's MIM and R1 at 10.1 kOhm, is the
committed record now. Every row is met there, with code errors of at most 1 and Q from 0.706 to 1.392, and
only the four psrr_stretch lines (stretch goals) are missed. A first run at 9c45a22 shared the machine with a
CI run, and its calibration at ss_cold_rc_low timed out. The script printed the time-out message as the
run's figures and did not count it, so it now counts such a run as failed.

The whole-circuit calibration on samples 1 to 8 (``make mismatch``, ``sweeps/mismatch.md``, run at
0e580e1 with the 2.5 pF xp Cc) holds this: every sample at tt and at both crossings locks in 48 cycles,
including sample 3, whose push of -6.6 mV is the largest negative push of the 30 samples at both
crossings, and sample 8 (+4.9 mV, the fourth largest positive). f0 lies between 316.6 and 324.4 kHz. One
sample misses the one-code goal: sample 8 at the hot crossing locks at 59 against 57 (f0 = 321.1 kHz),
where one code is worth 4 ns of clock delay and the cell is already 1.4 ns short at the nominal sample.

The same sweep at cac13d8, whose circuit is that of 5b715b2 (the model change between them is not used by
it), is the committed record now. Every one of the 24 samples locks in 48 cycles within one code of its
ideal code, sample 8 at the hot crossing on it (57), and f0 lies between 314.3 and 324.1 kHz.

xn loop offset on the drawn conveyor
------------------------------------

The first CI run with the drawn conveyor (7747c8e, extracted, 30 samples) gave 1.90 mV sigma for the xn
loop at tt, 1.92 mV at ss_cold and 1.91 mV at ff_hot, against 1.19 to 1.21 mV on the schematic. The
layout draws each pair device as two W=12 halves in an ABBA pattern, and the kit draws a separate
mismatch for each half. With the schematic split the same way the figure was 1.42 mV at tt, so part of
the rise is the halves' own spread and part is the draw of samples, which changes with every device
that extraction adds or renumbers.

Fix: the four xn pair devices went from W=24 L=4 to W=32 L=6 (192 um2 each), drawn as W=16 halves in the
same ABBA rows. The longer L rather than W=48 keeps the drain capacitance on cc_n and n_qd down. With the
old 2.9 pF Cc the xn margin fell to 42.5 degrees at ss_cold (3.2 pF gave 44.6), so the xn Cc is now
3.5 pF. At 43206d2 the conveyor bench gave 1.31, 1.33 and 1.31 mV for the xn loop at tt, ss_cold and
ff_hot, and the xn margins were 47.9, 46.7 and 52.5 degrees. The conveyor grew from 13,396 to 16,892 um2.
The xp follower, which did not change, moved from 1.15 to 1.44 mV at tt with the new draw of samples, which
leaves it close to its 1.5 mV. The larger Cc lengthens the xn lag by 7 ns at tt, which the clock delay cell
below follows.

Port impedances of the conveyor
-------------------------------

The first cut of ``benches/ports.sp`` read 46.6 kOhm of output resistance at xp, which cannot be, since
the same follower gave a gain of 0.992 into 10 kOhm. The loads and Z meters returned to the conveyor's
own vcm, which sits behind 100 Ohm, so the copied test current moved vcm and the xn loop with it. The
loads now return to an AC ground of their own. The next cut still read 51.5 kOhm because the Z outputs of
the test conveyor were open at AC. An open Z output swings so far that the copy device pulls the output
stage's gate through its overlap capacitance. The X ports are now read on the conveyor whose Z outputs
are held, and the Z ports on a second conveyor whose X ports are loaded as in the filter. rx is then 100
to 160 Ohm.

Z copies lead their X port
--------------------------

The conveyor bench reads the Z copy gains at 318 kHz with a lead of 66 to 93 mrad. The output stage
supplies the current of its own Cc (2.8 and 2.9 pF) and of the X port's load as well as the port's
current, and the copy carries all of it. A first-order lag cannot stand for that, so the model takes an
internal X port capacitance (``cx_p``, ``cx_n``, 3.1 and 3.5 pF at tt) whose current is copied but loads
no outside node. ``benches/ports.sp`` reads it from the Z current against the X voltage.

gm against code
---------------

A power law fitted to the OTA's gm at 13 codes left 3.7 % of error at code 0 and 4.8 % at code 127,
about 2 % of f0. The model now fits ln gm as a quadratic in the log of the tail current (``gm_curvature``),
which leaves at most 0.66 % at the three corners.

Deck parse time
---------------

The first ``benches/dac.sp`` stepped the code by alterparam and reset, and took 37 s, because each reset
parses the whole deck again (about 1.5 s with the kit's models). The code bits are now sources set by
alter, and the bench takes 4 s. The ports bench went from 18 to 6 s by reading the X ports on the gain
conveyor instead of a third one. A model_mc sample takes about 21 s on one core.

Model calibration at the crossings
----------------------------------

``make model_mc`` (``sweeps/model_mc.md``) ran the model_mc bench on samples 1 to 30 at the hot crossing
(ss, 1.62 V, 85 C, high R and C) and the cold crossing (ff, 1.62 V, -40 C, low R and C), started at
3d0bf4b. While it ran, the bench's calls moved into ``model.parameters.calibrated`` (the next commit)
without a change of what they do. All 60 samples lock in 48 cycles. f0 lies between 317.6 and 321.4 kHz
hot and between 313.4 and 322.1 kHz cold, and Q between 0.76 and 0.81 hot and between 1.26 and 1.39 cold.
The lowest code used cold is 8 and the highest hot is 72, so no pass came near an end code.

The same sweep at 5b715b2 (the uncommitted change in its header was the crossing record alone) is the
committed record now. All 60 samples lock in 48 cycles, with f0 from 315.6 to 318.0 kHz hot and from 313.0
to 321.7 kHz cold, and codes from 9 to 71. The model's Q reaches 1.41 on one cold sample, 1 % above the
transistors' because its r1 comes from the benches' 1 % short copy of R1 (see the last note).

Planted logic fault voided instead of caught
--------------------------------------------

In the CI run at b093303 the planted logic fault (the second pass reading cmp_q with the first pass's
sense) gave 72 failures, yet it counted as no catch. The unit testbench ended in $fatal on any failure, and
the line that Icarus prints for it made the harness void the run instead of reading its counts. The
testbench now prints its counts and finishes, and ``benches/logic.sh`` still fails when the counts are
missing.

Clock delay against the firing delay over the corners
-----------------------------------------------------

``benches/clock_delay.sp`` at 54c4ed7 gives the cell's delay less the firing delay as -0.2 ns at tt
(-0.02 of a code), -3.1 ns at ff_hot (-0.18), and from ``sweeps/crossings.md`` +2.1 ns at
ss_cold_rc_low, -6.4 ns at ff_hot_rc_high (-1.92 of a code) and -2.4 ns at the hot crossing. The error
grows with temperature, because the xn lag that sets the firing delay rises from 32.5 ns at ss_cold to
56.7 ns at ff_hot (the model bench's delay_n) while the cell's ramp, set by PMOS load gates and a fixed
5 uA, rises less. A uniform change cannot close it: the 16 % longer delay that ff_hot_rc_high needs would
put tt 0.66 of a code off. The cell's threshold must follow the xn pair's gm instead, which is the next
step for ``crossing_code_ff_hot_rc_high`` and ``mismatch_code_hot_crossing``. f0 stays within 1.2 % of
318 kHz at both.

Clock delay cell at the hot corners
-----------------------------------

We ran ``benches/clock_delay.sp`` at tt, ss_cold, ff_hot and the four crossings on d21ada3 (nominal devices).
Over those seven corners the firing delay fits 0.52 times the xp lag plus 0.60 times the xn lag within
0.5 ns. The xp lag scales with the MIM corner (10.7 against 13.4 ns at ss, -40 C, low and high C), and both
lags grow by about 1.5 times from -40 to 85 C. Both followers are also 10 to 25 % slower at ff than at ss at
the same temperature, because the xn follower's pair, loads and output device each have about 8 % less gm
at their current there (an operating point of the xn follower alone at the four crossings; the xp
follower's devices were not read) and the lag grows faster than 1/gm. The cell of that commit grew
by 1.37 times from -40 to 85 C, did not see the MIM corner and was only 7 % slower at ff.

Two other cells were tried on the same seven corners before the fix below, and both were worse:

- Trip at 2.5 uA (two vbn units in series under the sense devices) and 1 pF of MIM on the ramp, so that the
  threshold sits deeper in weak inversion. The delay grew by only 1.30 times from ss_cold to the hot
  crossing, and it was 1.4 codes long at tt, 2.6 at ss_cold and 3.4 at ff_hot_rc_high.
- The ramp built from xn pair units (nfet_01v8_lvt W=24 L=4), eight sharing 2.5 uA for the start level and
  two tripping at 5 uA, with a PMOS mirror from a vbn unit. Its delay stayed between 27.1 and 31.3 ns at
  every corner, 4.9 codes short at ff_hot_rc_high and 2.1 at the hot crossing.

A ramp current of Vth/R was also tried on the cell alone. It follows temperature and the ss to ff shift in
the right direction, but the resistor's corner moved it by 30 % between ss_cold and ss_cold_rc_low, where
the firing delay moves by 5 %.

Fix: with the 3.5 pF xn Cc above, part of the xn lag follows the MIM corner too, so the ramp now takes a
MIM beside its load gates. Cell delay less firing delay at 9c45a22, in codes, from the cell on its own
against the firing delays of ``benches/clock_delay.sp`` (the two agree within 0.01 ns):

.. list-table::
   :header-rows: 1

   * - Ramp MIM
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rc_low
     - ff_hot_rc_high
     - hot crossing
     - cold crossing
   * - none
     - -0.39
     - -0.34
     - -0.42
     - -0.03
     - -3.46
     - -1.70
     - -0.11
   * - W=L=9 um
     - +0.20
     - +0.47
     - -0.13
     - +0.11
     - -1.34
     - +0.03
     - +0.06
   * - W=L=11 um (design)
     - +0.43
     - +0.79
     - +0.01
     - +0.18
     - -0.40
     - +0.80
     - +0.15

The sum of the errors at ff_hot_rc_high and the hot crossing stays near 1.2 codes for every size, because
of the ss to ff shift, so the MIM splits it. A long delay moves the lock down, and on d21ada3 the search
already locked one code high at ff_hot and at the cold crossing with delay errors under 0.2 of a code, so
the 11 um MIM leans long. With R1 at 10.1 kOhm (below) the whole-circuit calibration locks within one code of the
ideal code at tt and at every crossing, and two codes high at ff_hot (22 against 20), where one code is
17 ns of delay, so the cell is not the cause there. f0 is 324.4 kHz at ff_hot, inside its row.

Model agreement at ff_hot
-------------------------

With R1 at 10.1 kOhm the transistors lock at code 22 at ff_hot (f0 324.4 kHz) against their ideal code of 20,
while the model locked at 20 (314.9 kHz), 2.9 % apart against the 3 % row. Both passes of the transistors'
search end near 22, so it is not an offset, and the cell is not the cause, since one code is 17 ns of delay
there. Once the benches read R1 right (``Bench copies of R1`` below) the model locked at 21 (317.6 kHz,
2.08 %).

We first tried an OTA current bounded by its tail current through a tanh and took it out again. The logic
testbench moved f0 to the ends of the DAC range by scaling gm_ref alone, which with a bounded output gives a
pair with about twice the gm per tail current that a MOS pair can have, and the low-range case locked two
codes high (code 4 against 2).

The model's OTA now gives k I_tail tanh(gm V / (k I_tail)), so its small-signal gm is as before and its
input range follows the tail current over gm, as a pair's does. ``benches/dac.sp`` reads k on codes 10, 22,
40 and 66 from a two-period transient at 20 mV of differential swing (what a 40 mVpp tone puts across the
OTA at Q = 1): gm falls by 1.04 % at code 10 and by 0.58 % at code 66 at tt, which gives k from 1.09 to
1.17, and the model takes k at the code that puts f0 at 318 kHz (1.124 at tt, 1.111 at ss_cold and 1.107 at
ff_hot). The transistors' gm against swing follows the law: from 20 to 25 mV the drop grows by 1.56, the
square of the ratio. The logic testbench's range cases now scale i_base, the bit currents and i_ref with
gm_ref, so that gm over the tail current stays that of the typical pair at every code. Its low-range case
then locks at 3 against 2 and the high-range case at 126 against 125, both inside the one-code limit.

The compression moved no lock at the three corners (``signoff sim signoff/lumquad.toml model --corner ...``):

.. list-table::
   :header-rows: 1

   * - corner
     - model code (f0, kHz)
     - transistors' code (f0, kHz)
     - f0 error (%)
   * - tt
     - 30 (316.6)
     - 30 (318.4)
     - 0.58
   * - ss_cold
     - 39 (316.2)
     - 38 (315.3)
     - 0.27
   * - ff_hot
     - 21 (317.6)
     - 22 (324.4)
     - 2.08

The ff_hot gap is not all the OTA's. We ran the transistor filter open at code 21 at ff_hot with 4 and 40 mVpp
tones and read every port's fundamental. The OTA's gm falls by 1.16 % at 25 mV across it, which the model
gives (1.13 %), and the xn follower's gain falls by 0.55 %. The other ports do not move by more than 0.01 %.
bp's phase at 318 kHz moves by -22.5 mrad in the transistors and by -14.7 mrad in the model. The model needs
about 0.9 % less gm (or a decision about 10 ns earlier) to lock at 22. A trial model that gave the xn
follower the same tanh, sized for the 0.55 %, still locked at 21 with the ff_hot parameters. Most of the gap
is the search's own bias: the transistors' small-signal f0 crosses 318 kHz at code 20.5 and their search
ends above 21, while the model's crosses at 21.1 and its search ends below 21.

Model search stalled on Sparse 1.3
----------------------------------

With the tanh in the OTA, the search deck of the logic testbench stopped at its first clock edge with
``Timestep too small`` on the offset cases, or ran on without end, whichever of the offsets was tried. It
appeared only with the ideal model's zero OTA lag. Scaling the OTA's internal node and moving its lag to the input did
not help, while KLU or a pivot threshold of 1e-2 cleared every case, so Sparse 1.3 was taking near-zero
pivots.

Fix: every model deck in ``model/simulate.py`` sets ``.options klu``.

Q at the crossings
------------------

After the search Q is about 1/(2 pi f0 R1 C1), and the kit's R1 C1 product spans 1.90 to 1 between the
crossings (R1 from 8.05 to 12.14 kOhm and C1 from 44.5 to 56.0 pF, read by ``benches/ports.sp``), which
leaves 5 % of the row's 2 to 1 for the conveyor's own effect on Q and for f0 off 318 kHz. On d21ada3 the ends
were 1.437 at ss_cold_rc_low (f0 318.4 kHz) and 0.715 at ff_hot_rc_high (code error 2, f0 321.8 kHz), a
spread of 2.01 to 1. Three values of R1 were tried on that commit, each with the calibration at both ends:

.. list-table::
   :header-rows: 1

   * - R1 body length
     - Q at ss_cold_rc_low (f0, kHz)
     - Q at ff_hot_rc_high (f0, kHz)
   * - 9.21 um (1.3 % up)
     - 1.426 (316.6)
     - 0.703 (322.9)
   * - 9.29 um (2.2 % up)
     - 1.390 (321.8)
     - 0.6998 (321.7)
   * - 9.39 um (3.3 % up)
     - 1.381 (320.3)
     - 0.692 (321.6)

Each missed one end, because the code error of 2 at ff_hot_rc_high held f0 1.2 % high there. With the clock
delay cell above (at 9.09 um) that crossing locks within one code (319.5 kHz) and the ends are 1.401 and
0.714. R1 is now 9.19 um (10.1 kOhm at tt), which gives 1.392 at ss_cold_rc_low and 0.706 at ff_hot_rc_high.
The margins are small. At ss_cold_rc_low one code moves f0 by 2 %, and a lock one code lower there
(317 kHz) would give about 1.42. The 1 % larger R1 also moved the transistors' lock at ff_hot from 21 to 22
(also at 9.14 um), and the model, which locks at 20 there, then agrees within 2.9 % against 3 %.

Model search trace
------------------

The first model decks wrote their transient with wrdata's default six digits, so neighbouring time points
printed equal and the lock measurement refused the trace as not increasing in time. The decks set
``numdgt=15``. The model's comparator is clocked 50 ps after a time point forced at the decision instant,
so that it takes the sign of bp - bpn at that instant rather than at the step before.

Bench copies of R1
------------------

``benches/ports.sp`` and ``benches/conveyor.sp`` drew their own R1 (the xn load and the R1 meter) with the
9.09 um body of the design before R1 moved to 9.19 um. The change of R1 missed them, which showed only
after the CI run at 5b715b2, in the model's r1 of 10.0 kOhm at tt. The model therefore read R1 about 1 %
low, and the conveyor's xn load was 1 % light.

Fix: C1, C2 and R1 are now one cell, ``spice/filter_passives.spice``, which the core and both benches
instantiate (the benches short its capacitors where they need R1 alone). The ports bench then reads
r1 = 10,107 Ohm at tt (``signoff sim signoff/lumquad.toml ports --corner tt``).

DAC midscale step
-----------------

The search assumes a monotonic DAC, so the dac bench now prints the step from code 63 to 64 against the
mean step (``dnl_mid_lsb``). With the W=0.42 L=4 unit cells it spread from -1.24 to +1.69 LSB over the 30
fixed-seed samples at tt (``signoff sim signoff/lumquad.toml dac --corner tt``), and three samples were below
-0.9 LSB, where the DAC is close to losing a code at midscale. The 64 units of bit 6 and the 63 of the lower
bits differ only by their own mismatch, so only the unit's area helps.

Fix: the unit cells are W=0.84 L=8, four times the area at the same W/L, so the unit current (set by the
bias mirror's replicas of the same cell) and its VDS,sat stay as they were. The same bench gives -0.49 to
+0.67 LSB at tt, -0.55 to +0.75 at ss_cold and -0.45 to +0.62 at ff_hot, and the span is 11.7, 11.4 and
11.9. The larger gates put about 4 times the capacitance on vbn_unit, and the start-up bench still settles
in 7.3 us at tt and 6.1 us at ss_cold.

Supply rejection below 42 dB
----------------------------

The psrr bench gave 38.4 dB at tt, 37.6 at ss_cold, 38.6 at ff_hot and 37.1 to 38.1 at the crossings.
``sweeps/psrr_paths.py`` (``make psrr_paths``, record in ``sweeps/psrr_paths.md``) rewrites the bench's
deck, with the drawn conveyor and OTA extracted, so that each block takes vdd from a source of its own, and
runs one .ac a block after the same trim search; the complex sum of the paths gives back the whole figure
within 0.1 %. At tt the OTA's mirror load carried 11.4 mV/V of the whole 12.0 mV/V at bp (-179 deg); the
conveyor's xp side (loads, output stage and ZP1 copy together) 1.8 mV/V, its xn side 0.9 mV/V, the bias
mirror 0.6 mV/V, everything else under 0.2 mV/V. A block's groups alone are large and cancel (the mirror
diode against its output device, an output stage against its copy), since they share one gate reference.
The OTA's path is its output conductance: the mirror node rides on vdd, so the mirror-side pair devices'
drain conductance (0.85 uS a side at L=2) and the output device's (0.26 uS) turn vdd into output current
into xp, which ZP1 copies into y.

Attempts, psrr_db at tt / ss_cold / ff_hot (crossings: ss_cold_rc_low, ff_hot_rc_high, hot, cold):

1. Pair W=20 L=4, mirror unchanged: 41.6 dB at tt (split deck). The LVT pair's gds has a floor near gm/200
   from L=4 on (0.24 uS a device at 2.4 uA; L=6 and L=12 give the same), so longer pairs gain nothing.
2. Pair W=20 L=4 and mirror W=16 L=4: 42.9 / 42.0 / 43.1 (crossings 41.7, 41.8, 42.4, 41.5). Mirror L=6
   added 0.4 dB but raised Q at ss_cold_rc_low to 1.43 through the lower mirror pole, so it was not kept.
3. As 2, with a 5 pF MOS capacitor on vbnc_n: 43.8 / 42.9 / 44.2 (crossings 42.1, 43.2, 43.2, 42.7),
   extracted, kept. The xn pair cascodes' drains ride on vdd and put about 50 mV/V on the bare vbnc_n, which
   cc_n passed into xn and ZN1 into zn1; the xn margin stays at 46.5 deg at ss_cold. The same capacitor on
   vbnc_p lowers the figure, since the xp side partly cancels the OTA's path, and capacitors on the bias
   lines (vbn, vbnc, vbn_unit, vbp, vbpc) change nothing.

What remains is the pair's gds floor: the OTA path is 6.4 mV/V alone (43.9 dB). A telescopic OTA (NMOS
cascodes on the pair drains from vbnc) gave 48 dB at tt and ss_cold in the split deck, but only 43.0 dB at
the cold crossing, where vbnc (0.93 V) leaves the L=2 pair too little VDS; it needs its own cascode bias and
a new OTA port, so it was not taken. Resistive or capacitive feed-forward from vdd into y or zn1 cancels the
path at one corner only (a poly resistor sized at tt gave 56 dB there but 44 to 51 dB at the other corners,
since neither a resistor nor a capacitor tracks the gds).

Conveyor and OTA share of Q at the crossings
--------------------------------------------

After the search Q times f0 is set by R1 C1, so we read Q at 318 kHz on the held core (.ac at the codes
around the one nearest 318 kHz, Q f0 interpolated; it moves by under 0.05 % from one code to the next)
against 1/(2 pi 318 kHz R1 C1), with R1 and C1 from the ports bench. On 3b842d1, with the drawn conveyor
and OTA, Q was 1.95 % above that at ss_cold_rc_low, 1.57 % above at the cold crossing, 0.69 % below at the
hot crossing and 2.63 % below at ff_hot_rc_high.

The model with the short benches' parameters gave +0.63, +0.40, -0.93 and -2.56 %, so it agreed hot and
read 1.2 to 1.3 % low cold. Two things are missing from it:

- The OTA's output conductance, 0.85 uS at code 10 of ss_cold_rc_low and 1.7 uS at code 70 of
  ff_hot_rc_high. ``benches/dac.sp`` holds the output at a fixed voltage and cannot see it. The output
  sits on xp, so its current is copied into y as a negative conductance, which raises Q by 1.2 to 1.4 %.
- The model's first-order lag on the xn follower takes 1/sqrt(1 + (w delay_n)^2) off a gain_n that is
  already the measured magnitude, 0.3 % cold and 0.85 % hot.

We therefore split the share on the transistors. Each part was replaced on the held core by controlled
sources: the OTA by a VCCS of its gm in the circuit, the xn follower and ZN1 copy by 2 vcm - y and a copy
of the R1 current, and the xp side likewise. Each figure is Q over Q with that part ideal, in percent:

.. list-table::
   :header-rows: 1

   * - Part, commit
     - ss_cold_rc_low
     - cold crossing
     - hot crossing
     - ff_hot_rc_high
   * - OTA, 3b842d1
     - +2.39
     - +2.35
     - +1.61
     - +1.59
   * - of which its output conductance
     - +1.37
     - +1.39
     - +1.20
     - +1.21
   * - xn follower and copy, 3b842d1
     - -0.02
     - -0.21
     - -1.32
     - -2.88
   * - xn follower and copy, a8a464c
     - +0.58
     - +0.49
     - -0.54
     - -1.54
   * - both followers and copies, a8a464c
     - +0.13
     - +0.19
     - -2.17
     - -2.93

The spread came mostly from the xn port's resistance at DC. The ports bench read rx_n from 98 Ohm at
ss_cold_rc_low to 454 Ohm at ff_hot_rc_high, and the xn follower's gain across R1 was 0.989 and 0.968
there (1.002 with no load). Its first stage gained only about 70, held back by the output resistance of
the W=12 L=4 loads and by the xn pairs, which sit at the edge of saturation at ff (VDS 0.14 V against a
VDS,sat of 0.144 V at 1.62 V, 85 C). The class-A output stage gains about 0.4 into R1.

Attempts, with Q at 318 kHz against R1 C1 at the four crossings in the order above (held core, schematic
conveyor unless named) and the xn margin at the cold crossing from the stability bench:

.. list-table::
   :header-rows: 1

   * - Change
     - Q against R1 C1 (%)
     - xn margin (deg)
   * - none (extracted, 3b842d1)
     - +1.95, +1.57, -0.69, -2.63
     - 46.3
   * - W=16 L=1 cascodes on the xn loads
     - +2.43, +2.11, +0.08, -1.67
     - 45.1
   * - W=32 L=1 cascodes
     - +2.70, +2.41, +0.38, -1.03
     - 45.3
   * - W=32 cascodes, vbnc_n 0.1 V higher from an ideal source
     - +2.88, +2.24, +0.45, -1.15
     -
   * - W=32 cascodes, xn pair cascodes W=240
     - +3.13, +2.40, +0.46, -1.30
     -
   * - W=32 cascodes, xn output and copy devices W=12
     - +3.32, +3.44, +0.96, -0.97
     -
   * - W=32 cascodes, xp Cc 2.5 pF
     - +2.44, +2.17, +0.13, -1.26
     - 43.7 (xp)
   * - W=32 cascodes, xn Cc 3.9 pF (extracted, a8a464c)
     - +2.54, +2.28, +0.09, -1.31
     - 45.8
   * - the same with xn Cc 4.0 pF and R1 9.36 um (extracted, c08b7d0)
     - +2.15, +1.88, -0.28, -1.62
     - 46.4

The xn Cc moves all four together (2.9 and 4.2 pF gave +3.06 to -0.63 and +2.31 to -1.45), so it sets the
margin rather than the spread. The cascodes raise the xn loop's gain and take 1.3 degrees of xn margin at
the cold crossing, which the 4.0 pF Cc wins back. With R1 at 10.3 kOhm (9.36 um) the whole-circuit
calibration on c08b7d0 (``signoff sim sweeps/crossings.toml calibration --corner CORNER --samples 0`` and
``signoff sim signoff/lumquad.toml calibration --corner CORNER``) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (ideal)
     - f0 (kHz)
     - Q at the locked code
     - Q at 318 kHz
   * - ss_cold_rc_low
     - 10 (10)
     - 320.52
     - 1.378
     - 1.389
   * - cold crossing
     - 12 (11)
     - 324.59
     - 1.271
     - 1.297
   * - hot crossing
     - 63 (64)
     - 317.14
     - 0.766
     - 0.764
   * - ff_hot_rc_high
     - 70 (69)
     - 319.73
     - 0.701
     - 0.705
   * - tt
     - 30 (30)
     - 317.38
     - 0.983
     - 0.981
   * - ss_cold
     - 39 (40)
     - 316.29
     - 0.796
     - 0.791
   * - ff_hot
     - 21 (20)
     - 320.93
     - 1.263
     - 1.274

Q stays inside its row everywhere, but the 1 % margin is not reached at ff_hot_rc_high. The two ends are
0.8 and 0.7 % inside at 318 kHz. What is left is the OTA (+1.6 to +2.4 %, its output conductance
included) and the followers' own loss at 85 C (-2.2 to -2.9 % with both ideal), which more xn gain at DC
(the vbnc_n and pair cascode attempts) did not reduce. R1
cannot be shortened further: ss_cold_rc_low locks on code 10 at 320.5 kHz, and code 9 (about 314 kHz,
Q near 1.405) is 0.2 % of f0 from becoming the nearer code. The xn Cc lengthens the firing delay at
ff_hot_rc_high to 1.28 codes more than the clock delay cell gives (0.40 before), and that crossing
still locks one code high.

Locks high after the supply and Q changes
-----------------------------------------

With the OTA of the supply fix (pair W=20 L=4, mirror W=16 L=4) and the xn load cascodes and 4.0 pF xn Cc of
the Q change together, the whole-circuit calibration locked one to three codes high at every crossing
(``signoff sim sweeps/crossings.toml calibration --corner CORNER --samples 0`` on the merge at 408487d plus
the qshare branch, uncommitted): code 72 against 69 at ff_hot_rc_high, where Q fell to 0.696, under its row.
The clock delay bench showed why. The firing delay had grown by 8 to 11 ns at every corner, from the larger
xn Cc and from the OTA's own lag, which the W=16 L=4 mirror took to about 10 ns at mid codes, so the cell was
3.2 codes short at ff_hot_rc_high and 1.4 codes short at the hot crossing.

The same mirror also raised Q at the low codes. On the held core at 318 kHz (probe with the OTA replaced by
an ideal transconductor, ``build/``, not committed) the OTA added 4.5 % to Q at ss_cold_rc_low and the cold
crossing but 2.1 % at the two hot crossings, because its mirror pole falls with the tail current and the lag
raises Q in proportion to Q. The mirror is now W=8 L=3: 2.5 % and 1.4 %, with the supply rejection at
43.6, 42.5 and 44.2 dB at tt, ss_cold and ff_hot on the schematic OTA (W=8 L=4 gave 44.2, 42.8, 44.9 dB and
W=8 L=2 gave 42.3 and 41.4 dB at tt and ss_cold). The load row is drawn with columns widened by the
difference in length, so that they still sit over the pair's columns.

Fix: the clock delay cell's ramp MIM went from 11 to 14 um (about 0.40 pF). With the W=8 L=4 mirror the cell
less the firing delay was then +0.26 codes at tt, +0.79 at ss_cold, -0.23 at ff_hot, +0.11 at
ss_cold_rc_low, -0.61 at ff_hot_rc_high, +0.78 at the hot crossing and +0.01 at the cold crossing, where
it had been -0.27, -0.02, -0.51, -0.02, -2.61, -0.87 and -0.15 with the 11 um MIM.

Calibration trace at ten digits
-------------------------------

The whole-circuit calibration at ss_cold_rc_low with R1 at 9.32 um (a tree before 173f10e) stopped with
"time must increase". The search deck wrote its trace with the ten digits that the sign-off start-up file
sets, and two time points near 69.18 us printed equal. The deck now sets ``numdgt=15``, as the model's
decks already did, and the same run then locked at code 9 (its ideal code) in 48 cycles.

Sweeps cut off at 20 minutes
----------------------------

The first clock tolerance and mismatch sweeps on 1795caa ran eight whole-circuit calibrations at once
(``make clock_tolerance`` with three jobs beside ``sweeps/mismatch.py 8 1``), and every run was stopped at the
calibration bench's 20 minutes with an empty log, so no run gave a figure.
Four at a time (``make crossings``) every calibration had ended inside that time.

Fix: the sweep configurations set ``patience = 3``, which triples every time-out of ``signoff sim`` for
them, and the calibration deck no longer kills ngspice after 25 minutes of its own, since the bench's minutes
already bound it. CI keeps the 20 minutes.

Q and the lock at the crossings on the final circuit
----------------------------------------------------

The crossing record of 1795caa (``make crossings``, ``sweeps/crossings.md``) keeps Q inside its row at every
crossing, but 1 % inside it at only two of the four: 1.3959 at ss_cold_rc_low (code 9, its ideal code,
315.5 kHz) and 0.7006 at ff_hot_rc_high (code 71 against 70, 319.6 kHz), which are 0.29 % and 0.09 % inside.
At 318 kHz the two ends are 1.967 to 1 apart, while 1 % inside both needs 1.960. The kit's R1 C1 spread
takes 1.90 of that, and the steps of about 2 % at the low codes move the locked f0, and Q with it, by up to
1 % either way, so the margin cannot hold at both ends with this DAC. Three attempts are recorded above
(the xn load cascodes with R1 at 9.36 um, the mirror at W=8 L=4, the mirror at W=8 L=3 with R1 at 9.35 um).

The hot crossing locks at 62 against 64, a code error of 2, inside the plan's budget of 2 away from tt but
outside the code-error row's 1, which applies at tt. The clock delay cell is 0.78 codes long there
(it was 0.87 short with the 11 um MIM), since the 14 um ramp MIM that brought ff_hot_rc_high back to one code
lengthens it at every corner.

The whole-circuit mismatch record (``sweeps/mismatch.md``, runs of 77a1e5a, samples 1 to 3) misses four of
fifteen samples, all at the two ends of Q. Q is 1.405 and 1.425 on samples 2 and 3 of ss_cold_rc_low and
0.689 on sample 1 of ff_hot_rc_high. Q f0 moves by -2.3 to +3.9 % from sample to sample there, against
+-1 % for the margin, so the samples spread Q more than R1's centring can absorb. We have not split this
spread by device. R1 is a single res_high_po_0p35 body of 9.35 um, whose area is small against the MIM
array, and is the first candidate. Sample 2 of ff_hot_rc_high locks at 76 against 73, a code error of 3
(f0 322.4 kHz, 1.4 % high). Its offsets push the passes by only 1.25 mV, less than on sample 3, which locks
on its ideal code, and the cause has not been found. The sweep stopped after sample 3 to leave the machine
to the final CI run, and samples 4 to 8 were not run.

The clock tolerance record is in ``sweeps/clock_tolerance.md`` and the datasheet gives the window.

CI time over the aim
--------------------

The ``.ci/run`` of 7ec3231 on a clean clone with the machine to itself took 4390 s, against 1719 s for
release 1 and the specification's 30-minute aim. The rows of ``signoff/lumquad.toml`` took 3399 s and its
planted faults 776 s. The model's calibration on 30 samples at three corners took about 19 minutes on 8
cores, the whole-circuit calibration about 20 minutes a corner on one core each and began only 15 minutes
into the run, and the offsets bench took about 1.5 minutes a sample at ss_cold. We have not yet split how
much of the growth came from the compression runs in the dac bench, the klu option of the model decks, and
the cascodes and larger capacitors of the conveyor. Not fixed in this release. The README gives the time.
