Design review
=============

The plan was reviewed before design work by reading and hand arithmetic only. The table keeps each
finding, its severity, the fix that went into the design and the run that covers it. A run named here is
a bench of ``signoff/lumquad.toml``; "not yet covered" means the part that would show it comes later.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-up from zero leaves y at 0 V with the followers off and the ZP1 sink holding it there: a second
       DC state, which an operating point can also land in.
     - blocks start-up and lock
     - Reset clamps (kit transistors) hold y and zn1 at vcm while rst_n is low. In simulation the .nodeset
       did not keep ngspice out of the second state, so the AC and noise decks hold y and zn1 at DC through
       1 TH and check the hold current instead (see the notes). A latch-release device was added to the core
       as well.
     - ``startup`` at every corner, from a supply ramp and from the second state with reset released; the
       hold check in every trim search
   * - 2
     - ss, 1.62 V, -40 C: regular PMOS loads leave the pair about 60 mV of VDS.
     - blocks Q
     - LVT PMOS loads, outputs and copies in the conveyor.
     - ``calibration`` (q) at ss_cold; pair VDS at ss_cold recorded in the notes
   * - 3
     - The plain mean of two codes lands high because gm grows as I^0.75 while the DAC is linear.
     - blocks f0 across mismatch
     - The logic combines the passes in 1/gm with the half-LSB centring.
     - logic testbench cases with offsets, against the model; ``model_mc`` at the three corners
   * - 4
     - ff at 85 C with high R and C needs 1.48 of typical gm; the old range clipped.
     - blocks f0 at a crossing
     - DAC range gm 0.40 to 2.4 of typical (measured 0.39 to 2.40 at tt).
     - ``calibration`` at the three corners; ``sweeps/crossings.md``
   * - 5
     - Unmatched output and copy VDS and plain Miller compensation let vdd reach the outputs.
     - blocks PSRR
     - Output stages cascoded like their copies; Cc taken from a grounded cascode source node.
     - ``psrr`` at every corner
   * - 6
     - The BP-XN offset budget left out 2 R1 dI of the ZN1 copy error.
     - blocks f0 across mismatch
     - Large strong-inversion copies in the first cut. Its conveyor Monte Carlo (60 samples a corner, run
       while designing the block, outside CI) gave 0.22 to 0.37 uA sigma, above the 0.1 uA budget, and
       the noise resize shortened the output devices (see the notes).
     - ``copy_error_zn1`` and ``offset_bpxn``, 30 samples a corner; ``model_mc``, which takes the
       copy error of each sample into the model's BP-XN offset
   * - 7
     - Follower lag at 318 kHz shifts the null: +1.6 to 2.5 % of f0.
     - blocks lock_code
     - Lag measured 34 mrad at tt in the first cut and 26 mrad after the noise resize, above the 10 mrad
       budget. The comparator clock is delayed by about one follower delay (100 kOhm and 0.3 pF), so the
       search nulls y itself; zp2 and zn2 are left out.
     - ``calibration`` (code_error) at tt
   * - 8
     - zp2 tied to vcm sinks a quadrature copy into the vcm source.
     - degrades margin
     - zp2 and zn2 left out of this release.
     - ``calibration`` (code_error) at tt
   * - 9
     - xp follower noise reaches bp unfiltered over the whole band.
     - degrades margin
     - xp pair at 20 uA a side with loads of lower gm (see the notes).
     - ``noise`` at every corner
   * - 10
     - With no tone both passes end at end codes and the mean would lock mid-range.
     - minor
     - Only passes that end at opposite end codes restore the reset code and search again; a single pass
       at an end code is combined as it stands, so a large offset still locks in 48 cycles. The deck trim
       searches stop at an end code without a sign change.
     - logic testbench: no-tone, end-code and combine cases; every trim search
   * - 11
     - CPU time of the model bench and of a fault aimed at the mismatch row.
     - minor
     - The first circuit fault is aimed at ``lock_code``, which runs at tt only, and the one that moves a
       model figure at ``dac_span``, a 4 s bench. The model bench takes about 8 minutes a corner, most of
       it the transistors' calibration, and a model_mc sample about 21 s.
     - CI time in the README
   * - 12
     - Second review, case 1: high R and C at 85 C needs gm 1.48 of typical, and with 3 sigma offsets one
       pass must reach 2.4, which the DAC only gives cold. The part then stays at its reset code.
     - blocks f0 across mismatch at a crossing
     - DAC base of 12 units (span 11.1 to 11.8). The model's calibration on 30 mismatch samples at each
       crossing locks every sample in 48 cycles, with f0 from 315.6 to 318.0 kHz hot (codes 56 to 71) and
       313.0 to 321.7 kHz cold (codes 9 to 13), at 5b715b2.
     - ``sweeps/model_mc.md`` (``make model_mc``)

Review of the first whole circuit
---------------------------------

The first whole circuit (c419d1a) was reviewed from a clean-clone CI run and from whole-circuit
calibrations at the crossings, and a second reading estimated the mismatch terms from the kit's slopes.
The numbers below follow that review; the second review's case 1 closes the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The fixed 100 kOhm and 0.3 pF comparator clock delay does not track the followers: 2 LSB low at
       ss_cold and at the hot crossing.
     - degrades margin
     - ``spice/clock_delay.spice``, a leaf cell whose ramp is set by devices that track the follower delay,
       with a small MIM for the part of the delay that follows Cc.
     - ``clock_delay`` and ``calibration`` at the three corners; the four crossings in
       ``sweeps/crossings.md``
   * - 2
     - ZN1 copy error of 0.22 to 0.37 uA sigma puts 4 to 7 mV sigma into BP-XN.
     - blocks f0 across mismatch
     - Three W=8 L=5 output and copy units on a 4.5 uA standing current (see the notes for the attempts).
     - ``copy_error_zn1`` and ``offset_bpxn``, 30 samples at each corner
   * - 3
     - The cold crossing locks at code 7 of 127, so a pass pushed down by 2 to 3 sigma of offset ends at
       code 0 and the search never ends.
     - blocks f0 across mismatch
     - DAC base of 12 units (span 11.1 to 11.8) and the offsets within budget. The calculation is in the
       notes.
     - ``sweeps/mismatch.md`` at tt and both crossings; the DAC range calculation in the notes
   * - 4
     - No bench starts in the second DC state with reset released.
     - degrades margin
     - None needed: the latch release lifts y. Removing the release device makes the case fail.
     - ``startup`` at every corner, second case
   * - 5
     - The thd and power transients reached their operating point by ngspice's transient fallback.
     - minor
     - y and zn1 held at vcm by .ic while the operating point in reset is solved.
     - ``thd`` and ``power`` logs, with no fallback at the three corners
   * - 6
     - The 16 replica DAC cells had no generator, tail_dac had unused ports and the core an unused
       inverted code.
     - minor
     - ``spice/tail_dac.py`` writes both files; vdd, codeb and the inverters are gone.
     - ``tests/test_generated.py``
   * - 7
     - The pending row for the crossings named ff at 1.98 V.
     - minor
     - The crossings are ss, 1.62 V, -40 C with low R and C, ff, 1.62 V, 85 C with high R and C, and the
       hot and cold crossings.
     - ``sweeps/crossings.toml`` and ``sweeps/crossings.md``
   * - 8
     - The xn loop's W=6 L=0.5 pairs gave about 6.3 mV sigma, so a 3 sigma part could never be nulled.
     - blocks f0 across mismatch
     - Both pairs at W=24 L=4, loads at W=12 L=4. The xn loop met its 1.5 mV on the schematic but gave
       1.9 mV on the drawn conveyor, so the xn pairs are now W=32 L=6, drawn as W=16 halves.
     - ``offset_xp_follower``, ``offset_xn_loop`` and ``offset_bpxn`` at the three corners
   * - 9
     - A class-A output at 9 uA would need nine times the area for the copy budget, moving its pole under
       the crossover.
     - blocks fix 2
     - Standing current halved to 4.5 uA so that less area is needed; the xn Cc grew to 2.9 pF to keep
       margin, and to 3.5 pF with the larger xn pairs. Class-AB was not needed.
     - ``stability``, ``noise`` and ``thd`` at the three corners
   * - 10
     - The DAC span of 9.5 is short of the search's need, and a pass at an end code restarted forever.
     - blocks lock at the crossings
     - Base of 12 units; only passes at opposite end codes restart.
     - ``logic`` end-code and combine cases; ``sweeps/mismatch.md``
   * - 11
     - On the held core the BP-XN reading had the ZN1 term in the hold and the 1 uA guard voided about one
       sample in six.
     - wrong inputs to the mismatch figures
     - ``benches/offsets.sp`` adds 2 R1 I_hold (sign checked against a transient settle at four samples,
       see the notes); the hold guard is 20 uA.
     - ``offset_bpxn`` at the three corners
   * - 12
     - The ota configuration's row cannot fail for a layout slip that keeps LVS.
     - minor
     - The layout fault (``tests/faults/ota_drain_on_mirror.patch``) straps a drain to the wrong net and is
       caught by LVS.
     - ``signoff run signoff/ota.toml``, faults
   * - case 1
     - High R and C at 85 C with 3 sigma offsets: one pass must reach a code the DAC did not give.
     - blocks f0 across mismatch at a crossing
     - DAC base of 12 units. Closed by the model's calibration on 30 samples at each crossing: every
       sample locks, f0 from 313.4 to 322.1 kHz.
     - ``sweeps/mismatch.md`` at the hot crossing (8 samples, transistors); ``sweeps/model_mc.md`` (30
       samples at each crossing, model)

Review of release 1
-------------------

The signed-off release 1 (08d8164) was reviewed from a clean-clone CI run, from whole-circuit calibrations
with the clock and the tone changed, and from the README's commands on a fresh clone; a later review read
the release 2 plan against it. The findings keep that review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - ff_hot locked two codes above its ideal code and the linear model did not, 2.90 % apart against 3 %.
     - degrades margin
     - The model's OTA compresses as a tanh whose input range follows the tail current over gm, read by the
       dac bench at the tone's swing. The logic testbench's range cases scale the tail currents with gm.
     - ``model_agreement_margin`` (at most 1.5 %) at the three corners
   * - 27
     - A clock duty of 49 % or edges 10 ns late moved the lock by two and one codes, and the datasheet gave
       no clock tolerance.
     - open to the integrator
     - None in the circuit. The calibration bench takes the duty and an edge shift from the corner, and the
       datasheet gives the window in which the lock stays within one code.
     - ``make clock_tolerance`` (``sweeps/clock_tolerance.md``)
   * - 28, 33
     - After the search Q follows R1 C1, and Q was 1.392 and 0.706 at the two ends of the crossings, held
       inside its row by a lock one code high.
     - can block Q at a crossing
     - The xn loads are cascoded (the xn port's resistance had reached 454 Ohm at ff, 85 C), the OTA mirror
       is W=8 L=3 so that its lag no longer raises Q at the low codes, and R1 is centred from one place. Q
       stays inside its row at every crossing, but not 1 % inside at ss_cold_rc_low and ff_hot_rc_high (see
       the notes).
     - ``q`` and ``q_margin`` at the three corners; ``sweeps/crossings.md``; ``sweeps/mismatch.md`` at
       ss_cold_rc_low and ff_hot_rc_high
   * - 29
     - Supply rejection was 37.1 to 38.6 dB, under the 40 dB stretch row everywhere.
     - degrades margin
     - ``sweeps/psrr_paths.py`` split it by block. The OTA's output conductance carried most of it, so its
       pair went to L=4 and its mirror to L=3, and vbnc_n took a 5 pF MOS capacitor.
     - ``psrr_margin`` (at least 42 dB) at the three corners; ``sweeps/psrr_paths.md``;
       ``sweeps/crossings.md``
   * - 30
     - ``make calibrate`` stopped on a fresh clone for want of the layouts and the model.
     - blocks the README's main command
     - The target builds the layouts and the model first, as do the sweeps.
     - every command of the README run once on a fresh clone
   * - 31
     - R1's length was typed in the core and in two benches, and a resize missed the benches.
     - degrades margin
     - C1, C2 and R1 are one cell, ``spice/filter_passives.spice``, which the core and the benches take.
     - ports bench: r1 against the core's R1
   * - 32
     - Source degeneration with a fixed resistor caps Gm below what ss_cold and the hot crossing need.
     - would block f0
     - Not used. The OTA stays a plain pair, and the model carries its compression.
     - ``model_agreement_margin``; ``f0`` at the three corners
   * - 34
     - The macro's configuration cannot see the macro through the held core, and LVS refuses the core's
       estimated wire capacitors.
     - blocks the macro's sign-off
     - Not yet covered: the leaves other than the conveyor and the OTA, and the macro, are not drawn yet.
     - none yet
   * - 35
     - The search assumes a monotonic DAC, and the midscale step had about 0.5 LSB sigma.
     - can block f0 on a sample
     - The DAC's unit cells are W=0.84 L=8, four times the area at the same W/L.
     - ``dac_midscale_dnl`` (above -0.9 LSB on every one of 30 samples) at the three corners
   * - 36
     - CI took 1701 to 2112 s against the 30-minute aim.
     - degrades the aim
     - New rows use benches that CI already runs, and the sweeps are make targets.
     - the CI time in the README
   * - 37
     - The datasheet omitted f0's temperature drift after the search, Q's need for vcm through 100 Ohm,
       and THD met on bp only.
     - misleads the integrator
     - Stated in the datasheet and README.
     - not yet covered by any bench
