lumquad datasheet
=================

lumquad is a band-pass biquad for the low-IF channel of a narrowband sub-GHz receiver on SKY130. It centres
at 318 kHz with Q near 1 and runs from the receiver's 1.8 V supply. The filter is the single-active-element
universal biquad of "A Novel Mix-Mode Universal Filter Employing a Single Active Element and Minimum Number
of Passive Components" (Faseehuddin et al., section 3.1). It uses one dual-X current conveyor with a
differential-input OTA (DXCCDITA), two grounded MIM capacitors and one poly resistor. At start-up a
two-pass successive-approximation search sets the OTA's tail current, and so f0, against a 318 kHz tone.
The comparator's offset and the BP-XN offset cancel between the two passes.

Design
------

With R1 = 10 kOhm (res_high_po), C1 = C2 = 50 pF (cap_mim_m3_1) and gm = 100 uS at the typical code, the
filter gives

- f0 = sqrt(gm / (C1 C2 R1)) = 318 kHz,
- Q = sqrt(C2 / (gm C1 R1)) = 1.

Once gm is trimmed for f0, Q becomes 1 / (2 pi f0 R1 C1), so the spread of R1 and C1 sets Q. R1 is drawn
at 10.3 kOhm, 3 % high. The OTA and the conveyor raise Q more at the low-R, low-C end of that spread than at
the high end, and this length centres the locked Q between the two ends (Q of 0.98 at tt). The output
follows V(bp) (s^2 C1 C2 R1 / gm + s C1 R1 + 1) = V1 s^2 C1 C2 R1 / gm - V2 + V3 s C1 R1. For the
band-pass response v3 takes the signal, v1 is tied to vss and v2 to vcm, so no switch sits in the signal
path. Only this excitation is verified in this release. bpn carries the inverted band-pass response.

.. code-block:: text

     v3 (signal, tone) --C1--+-- zn1 --------------(-)
                             |                     [ OTA gm(code) ]----+-- xp ---------------> bp
     v1 (vss) ---------C2----+-- y   --------------(+)                 |
                             |                                         |
                             +--[ DXCCII  V(xp) = V(y)                 ]
                                [         V(xn) = 2 vcm - V(y)         ]-- xn --+----------> bpn
                                [         I(zp1) = I(xp), I(zn1) = I(xn)]       R1
                                                                                v2 (vcm)
     iref 5 uA --> bias mirror --> conveyor, OTA, 7-bit tail DAC

     clk --> lumquad_cal --> cmp_clk --> clock delay --> StrongARM (bp against bpn) --> cmp_q
                       \--> code[6:0] --> tail DAC
                        \-> locked

The OTA tail is a fixed base current plus a 7-bit binary-weighted current DAC. The StrongARM comparator
evaluates bp against bpn on the rising edge of its delayed clock. bp and bpn lag y by one follower delay,
so the clock delay cell makes the comparator fire that much after the tone's crossing and the search lands
on bp's peak. The cell is made of xn load devices and a small MIM, so that its delay follows the
followers over the corners. Kit switches clamp y and zn1 to vcm while rst_n is low, because the loop has a second DC
state with y near 0 V. A latch-release device lifts y out of that state if it is ever reached.

Pins
----

The analog core is the subcircuit ``lumquad_core`` in ``spice/lumquad_core.spice``. The search logic
``lumquad_cal`` drives its code and comparator clock.

.. list-table::
   :header-rows: 1
   :widths: 14 8 44 34

   * - Pin
     - Dir
     - Function
     - Level
   * - vdd
     - supply
     - analog supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
     - 0 V
   * - vdig
     - supply
     - supply of the kit logic cells in the core (code buffers, reset inverters, decision buffer, clock
       delay input and output)
     - equal to vdd
   * - vcm
     - in
     - common-mode reference of the conveyor and the reset clamps
     - 0.9 V
   * - iref
     - in
     - bias reference current, sourced into the pin from vdd
     - 5 uA
   * - v1
     - in
     - C2 input
     - vss for band-pass
   * - v2
     - in
     - R1 input
     - vcm for band-pass
   * - v3
     - in
     - C1 input, takes the signal and the calibration tone
     - vcm with the signal on it
   * - bp
     - out
     - band-pass output (conveyor xp)
     - vcm with the signal on it
   * - bpn
     - out
     - inverted band-pass response for the comparator (conveyor xn). The THD row is met on bp only, and
       bpn, alone or against bp, exceeds 1 % THD at ff_hot.
     - vcm with the signal on it
   * - rst_n
     - in
     - reset, active low; holds y and zn1 at vcm while low
     - vdig logic
   * - code0 to code6
     - in
     - OTA tail DAC code, code0 is the LSB
     - vdig logic
   * - cmp_clk
     - in
     - comparator clock
     - vdig logic
   * - cmp_q
     - out
     - comparator decision, high when bp is above bpn
     - vdig logic

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Value
     - Note
   * - supply vdd, vdig
     - 1.62 to 1.98 V
     - vdig tracks vdd
   * - temperature
     - -40 to 85 C
     -
   * - reference current iref
     - 5 uA
     - from vdd
   * - common mode vcm
     - 0.9 V through 100 Ohm
     - v2 on the same net. The Q figures need this source.
   * - calibration tone on v3
     - 318 kHz, 40 mVpp around vcm
     - driven through 100 Ohm in the testbenches
   * - reference clock clk
     - 318 kHz, 49 to 51 % duty
     - rising edges on the tone's rising zero crossings within 10 ns, 1 ns edges
   * - load on bp and bpn
     - 0.5 pF each
     - as in the testbenches

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff,
1.98 V, 85 C, low R and C).

Calibration
-----------

The tone must be on v3 and the clock running before reset is released. The search then runs as follows.

- rst_n is asserted asynchronously and released synchronously to clk. While it is low, code holds the reset
  code (30, which gives 318 kHz at typical) and cmp_clk is low.
- After release the logic waits four settling cycles.
- The first pass is a 7-bit successive approximation that decides on rising clock edges (cmp_clk follows
  clk). Each bit takes three clock cycles, so a pass takes 21.
- The second pass repeats the search on falling edges (cmp_clk follows the inverted clk) with the sense of
  the decision inverted. Between the passes the sign of the phase error flips, while the comparator and
  BP-XN offsets do not.
- The two results c1 and c2 are combined in 1/gm, code = m - 1.75 h^2 / (2 (B + m)) + 1/2 with
  m = (c1 + c2) / 2, h = (c2 - c1) / 2 and B = 12, the DAC base current in LSB. This corrects for gm
  growing more slowly than the tail current.
- The code is held, cmp_clk is held low and locked is set at the 48th rising clock edge after release
  (about 151 us at 318 kHz).

The code is then held and f0 follows the die temperature. With iref constant, a search at 27 C leaves f0
outside ±5 % at -40 C and at 85 C, so the search must run again (rst_n pulsed with the tone and clock
applied) after the temperature has moved.

A pass that ends at an end code is combined as it stands, so a part with a large offset still locks in 48
cycles with a bounded error. Only passes that end at opposite end codes (no tone) restore the reset code and
search again. The trace at tt is shown in the code trace figure below.

Clock timing
~~~~~~~~~~~~

The first pass decides on the clock's rising edges and the second on its falling ones, so an error in the
duty moves only the second pass, and an offset of both edges against the tone moves both. One code is
about 9 ns of decision time at tt. The whole-circuit calibration at tt (``make clock_tolerance``, record in
``sweeps/clock_tolerance.md``, runs of 77a1e5a) locks within one code of its ideal code over the window
below, and on its ideal code from 49.75 to 50.25 % duty and with edges up to 5 ns late.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Clock error
     - Range run
     - Locked code (ideal 30)
     - f0 (kHz)
   * - duty
     - 49 to 51 %
     - 31 to 29
     - 320.3 to 314.1
   * - both edges early
     - 2 to 10 ns
     - 31
     - 320.3
   * - both edges late
     - 2 to 10 ns
     - 30 to 29
     - 317.2 to 314.1

A wider window has not been run, and the integrator must keep the clock inside this one.

The search logic is ``lumquad_cal`` in ``rtl/lumquad_cal.sv``, with the parameters RESET_CODE = 30 and
BASE_CURRENT = 12.

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Port
     - Dir
     - Function
   * - clk
     - in
     - reference clock, 50 % duty, edges on the tone's zero crossings
   * - rst_n
     - in
     - reset, asynchronous assert and synchronous release
   * - cmp_q
     - in
     - comparator decision
   * - code[6:0]
     - out
     - DAC code, to code0 to code6 of the core
   * - cmp_clk
     - out
     - comparator clock: clk in the first pass, inverted clk in the second, low otherwise
   * - locked
     - out
     - high once the code is found and held

Results
-------

.. include:: results.rst

Behavioural model
-----------------

``model/lumquad.va`` is a Verilog-A model of the band-pass section for system simulation. ``make model``
compiles it with OpenVAF into ``build/model/lumquad.osdi``, which ngspice loads with ``pre_osdi``. Its
terminals are vcm, v1, v2, v3, bp, bpn and the code pins c6 to c0 (MSB first), and it holds C1, C2 and R1
itself. The port equations are those of the filter with finite gains, lags and parasitics:

- V(xp) = vcm + gain_p (V(y) - vcm) + vos, through a first-order lag delay_p and behind rx_p.
- V(xn) = vcm - gain_n (V(y) - vcm), through a lag delay_n and behind rx_n.
- I(zp1) = copy_p (I(xp) - cx_p dV(xp)/dt) into y, and likewise for zn1. cx_p and cx_n stand for the
  output stages' own Cc, whose current the copies carry although no outside node sees it.
- gm = gm_ref exp(k x + c x^2) with x = ln(I_tail / i_ref), where I_tail is the base current plus the
  current of each bit that is set, and the OTA current lags by delay_gm.
- The OTA's output current is I_lim tanh(gm V(y, zn1) / I_lim) with I_lim = linear_range I_tail, so a pair's
  compression under the tone's swing at f0 is in the model while its small-signal gm is unchanged. The dac
  bench reads gm at codes 10, 22, 40 and 66 once small-signal and once at the swing, and linear_range is
  taken at the tail current that puts f0 at 318 kHz.
- gz and cz load y and zn1 to vcm (the Z outputs, the OTA inputs, the conveyor's y input and wiring).

The model bench reads every parameter at the corner of the run from short transistor benches on the same
netlists (``benches/ports.sp``, ``conveyor.sp``, ``dac.sp``, ``comparator.sp`` and ``decision.sp``), runs the
search logic through d_cosim against the model with a comparator model that carries the measured offset
and the decision delay of the clock delay cell, and compares the model's calibrated f0 with the
transistors'. Each run leaves its model card in ``model/lumquad_card.spice`` under its run folder. The main
parameters of the CI run at 7ec3231 are listed below (nominal devices).

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 14 16

   * - Parameter
     - Name
     - tt
     - ss_cold
     - ff_hot
   * - C1 = C2 (pF)
     - c1, c2
     - 50.1
     - 56.0
     - 44.5
   * - R1 (kOhm)
     - r1
     - 10.27
     - 11.01
     - 9.35
   * - xp follower gain, lag (ns)
     - gain_p, delay_p
     - 1.000, 11.4
     - 1.000, 10.4
     - 1.001, 11.9
   * - xn gain, lag (ns)
     - gain_n, delay_n
     - 1.010, 54.6
     - 1.007, 42.0
     - 1.013, 69.7
   * - X port resistance, xp / xn (Ohm)
     - rx_p, rx_n
     - 94 / 133
     - 63 / 86
     - 179 / 297
   * - Z copy gain, ZP1 / ZN1
     - copy_p, copy_n
     - 1.000 / 1.000
     - 1.000 / 1.000
     - 1.000 / 1.000
   * - internal X capacitance, xp / xn (pF)
     - cx_p, cx_n
     - 3.03 / 5.11
     - 3.36 / 5.57
     - 2.74 / 4.70
   * - DAC base current, reference tail (uA)
     - i_base, i_ref
     - 2.70, 9.57
     - 2.73, 9.49
     - 2.69, 9.66
   * - gm at i_ref (uS), k, c
     - gm_ref, gm_exponent, gm_curvature
     - 96.2, 0.802, -0.048
     - 110.4, 0.824, -0.048
     - 87.8, 0.801, -0.052
   * - OTA input range over I_tail / gm
     - linear_range
     - 1.135
     - 1.122
     - 1.114
   * - comparator decision delay (ns)
     - (comparator model)
     - 46.1
     - 38.8
     - 51.2
   * - BP-XN offset, nominal devices (mV)
     - vos
     - 0.31
     - 0.17
     - 0.74

The fit of gm leaves at most 0.58 % of error over the 13 codes read. The model locks at code 32, 40 and 22
against the transistors' 30, 38 and 21, which gives 0.53 %, 0.31 % and 0.37 % against the project's 1.5 %.
Without the OTA's compression the model locked two codes low at ff_hot (2.90 % in release 1).

Search logic implementation
---------------------------

``make flow`` takes ``rtl/lumquad_cal.sv`` through the OpenROAD flow scripts for sky130hd (``flow/``): cmp_clk
is a generated clock of clk, the flow repairs timing at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V,
-40 C) libraries with a 5 % derate, and the slack is then read with one library loaded at a time. In the CI
run at 7ec3231 the design routes to 1,485 cells (9,615 um2 of cells, fill excluded) with no routing,
antenna or DRC violation. The worst slack is 0.544 ns at the slow library and 0.162 ns at the fast one,
both hold checks of the reset synchronizer, while setup keeps 19 ns on the 40 ns reset bound and hundreds
of ns elsewhere. The routed clk to cmp_clk delay (about 0.5 ns fast and 1.7 ns slow) is not in the
transistor benches, which run the RTL through d_cosim; it is a sixth of a code at the hot corners and is
not bounded by the constraints.

Known limitations
-----------------

Every row is met in the CI run at 7ec3231, and ``signoff/pending`` is empty. The records outside CI show
where the margins are small or missed. The conditions on vcm's source, temperature and bpn come from
whole-circuit runs that are not kept as records.

- Q lies between 0.7006 (ff, 1.62 V, 85 C, high R and C) and 1.3959 (ss, 1.62 V, -40 C, low R and C) at the
  crossings, inside its row but not 1 % inside it at those two ends. The kit's R1 C1 spread alone takes
  1.90 of the 2 to 1 that the Q row allows, and a DAC step at the low codes moves Q by up to 1 %. Q is
  read at the v3 pin with vcm driven through 100 Ohm. With vcm from a stiff source, or referred to a
  100 Ohm source ahead of v3, Q at ff, 85 C with high R and C falls below 0.7 and fails its row.
- On mismatch samples at those two ends Q reaches 1.425 and 0.689, outside its row (``sweeps/mismatch.md``,
  samples 1 to 3), and one sample at ff_hot_rc_high locks three codes high (f0 1.4 % high).
- The hot crossing locks two codes below its ideal code (f0 315.4 kHz). The code-error row applies at tt.
- Supply rejection is 41.9 dB at ss_cold_rc_low, under the project's 42 dB, and 42.3 to 44.0 dB elsewhere.
- The xp follower offset is 1.40 to 1.43 mV sigma against 1.5 mV.
- The clock must stay within 49 to 51 % duty and 10 ns of the tone's crossings (see Clock timing).
- f0 follows the die temperature once the code is held, and the search must run again after the
  temperature has moved (see Calibration).

Figures
-------

.. figure:: figures/bandpass.png

   Band-pass magnitude and phase at the calibrated code of each corner, from the AC sweeps of the
   calibration bench in the CI run at 7ec3231.

.. figure:: figures/code_trace.png

   DAC code against clock cycles after reset release during the whole-circuit calibration at tt, from the
   transient of the calibration bench in the CI run at 7ec3231.

.. figure:: figures/mismatch.png

   The model's calibrated f0 on 30 mismatch samples at each corner, from the model_mc bench in the CI run
   at 7ec3231. Each sample takes its parameters from the short transistor benches of that sample.

.. figure:: figures/layout.png

   The drawn conveyor (18,585 um2) and OTA (858 um2), main layers, from the GDS that the CI run at
   7ec3231 built from ``layout/dxccii.py`` and ``layout/ota.py`` and signed off (no DRC violation, LVS
   match).

The figures and the results table are rebuilt from a finished sign-off run by::

    make figures results RUN=build/signoff/lumquad LABEL="CI run at 7ec3231"
