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
     - logic testbench cases with offsets; ``model_mc`` not yet covered
   * - 4
     - ff at 85 C with high R and C needs 1.48 of typical gm; the old range clipped.
     - blocks f0 at a crossing
     - DAC range gm 0.40 to 2.4 of typical (measured 0.39 to 2.40 at tt).
     - ``calibration`` at the three corners; crossing runs not yet covered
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
     - not yet covered (``model_mc``)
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
     - The circuit fault is aimed at ``lock_code``, which runs at tt only.
     - CI time in the README
   * - 12
     - Second review, case 1: high R and C at 85 C needs gm 1.48 of typical, and with 3 sigma offsets one
       pass must reach 2.4, which the DAC only gives cold. The part then stays at its reset code.
     - blocks f0 across mismatch at a crossing
     - Not built yet: the mismatch runs at that crossing belong to the model, which comes later. The DAC
       range measured here is 34 to 211 uS at ss, 1.62 V, 85 C, against about 100 uS needed at the
       typical point.
     - listed in ``signoff/pending``
