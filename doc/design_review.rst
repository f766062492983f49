Design review
=============

The plan was reviewed before any sizing, and a second reading of the plan and the
specification added one more case. Each finding below names the run that covers it
in the first-cut schematic. The figures come from ngspice on the schematic with
estimated wire loads, from ``make review`` (runs/review.txt), ``make crossings``
(runs/crossings.txt) and ``signoff run signoff/shiquad.toml``. No layout has been
extracted yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - 1
     - A standard-threshold pair at 150 mV overdrive needs more common mode than
       vref gives at ss, -40 C, 1.62 V, so the tail leaves saturation at the
       trimmed code.
     - serious
     - nfet_01v8_lvt pair (W 8, L 4) at gm/Id 12.6, one wide tail (W 32, L 2).
     - ``ota`` at ss_cold with 13.5 uA and a 25 mV common-mode dip: tail margin
       53.9 mV, gm 84.4 uS, HD3 -45.4 dBc. At tt and 1.62 V: 71.9 mV.
       Row ota_tail_margin.
   * - 2
     - Codes held in registers leave AC, noise and trim benches with no code.
     - serious
     - Static f0, Q and mode pins on ``shiquad``.
     - ``trim``, ``bp`` and ``noise`` drive the pins through kit inverters at every
       corner. Trimmed codes 32 (tt), 48 (ss_cold), 21 (ff_hot).
   * - 3
     - Low output resistance and excess phase of the loop OTAs fill the notch.
     - serious
     - Cascoded outputs, small mirror units with cascoded diodes.
     - ``ota``: out1 resistance 9.5 MOhm or more, phase lag 0.95 to 1.17 deg at
       1.3 MHz. ``bs`` at ff_hot: 32.3 dB. Rows ota_rout, ota_phase, bs_notch.
   * - 4
     - The vout pole near 4 f0 moves the peak and the high-pass and all-pass gains.
     - serious
     - OTA4 and every tap use the 1:2 output (2 gm).
     - ``stab``: vout pole 8.6 MHz (ss_cold) to 10.5 MHz (ff_hot), phase margin
       85.3 deg. ``modes``: five of five shapes to 2 f0 at every corner.
   * - 5
     - Output noise near the limit, with vref noise gained up by 2 to 2.9.
     - serious
     - 50 pF MOS capacitor on vref inside.
     - ``noise``: 171 uVrms at tt and 193 uVrms at ff_hot, against 150. Still open
       and listed in signoff/pending. OTA3 (101 uVrms) and OTA4 (90 uVrms) lead at
       tt, because the OTA input noise is 44 nV/rtHz in the kit's models, not the
       27 nV/rtHz that the budget assumed. The bench's own sources give 21 uVrms.
   * - 6
     - The supply budget does not add up (45 to 55 uA an OTA).
     - serious
     - One shared NMOS diode, cascode biases at about If/5.
     - ``ota``: 43.7 uA an OTA including ib. ``idd``: 260 uA at tt.
   * - 7
     - Mirror poles at 50 f0 give 1.7 deg of lag at ff_hot.
     - minor
     - Mirror units of 0.8 by 0.8 um (PMOS) and 0.6 by 1.2 um (NMOS).
     - ``ota`` at ff_hot: 1.17 deg. At the crossing ff_hot with 1.62 V it is
       1.21 deg, listed in signoff/pending.
   * - 8
     - At the low-capacitance corner a large vout capacitance puts the pole under
       7 f0.
     - minor
     - Minimum lvt transmission gates, 35 fF on vout from the selector.
     - ``stab`` at ff_hot: 10.5 MHz, 8.7 times the untrimmed f0 of 1.21 MHz.
       Row vout_pole.
   * - 9
     - Tap selection by cascode gating is not the transmission-gate selector.
     - minor
     - A transmission gate per tap, and a switch that parks an unselected tap at vss.
     - ``decoder``: 8 of 8 codes at every corner. ``modes`` and ``system``: 5 of 5.
   * - 10
     - A start-up too weak at ss_cold leaves the bias at zero current, which is
       steady by 2 us, so a bench that only times the 2% band passes a dead filter.
     - serious
     - ``startup`` compares the current at the end of the ramp with the live
       operating point and requires 5 to 20 uA, else it prints a failing settle
       time. ``idd`` compares its band-pass window with the live operating point.
     - ``startup``: 10.1 uA (tt), 6.87 uA (ss_cold), 14.3 uA (ff_hot), all within
       0.001% of the live point, settled in 1.0 us. Rows bias_live, bias_current.
       In a scratch copy outside the project, with the start-up removed and 20 pF
       on the PMOS gate, the bias stayed at 45 pA after the ramp and the bench
       printed a settle time of 1000 us.

Review of the first cut
-----------------------

The first-cut netlists and figures were reviewed against the specification once the
schematic met every binding row but the output noise. The findings changed the OTA,
the code DACs, the bias reference and several benches. The figures come from
``make corners`` (runs/corners.txt), in which the loop is simulated from its
extracted layout, and ``make crossings`` (runs/crossings.txt).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - 11
     - LP noise 171 uVrms at tt and 193 at ff_hot against 150. The noise report
       gave block totals only, which hid that thermal noise of the pairs and
       NMOS mirrors led.
     - serious
     - C1 = C2 = 20 pF, OTA bias 4 uA with the overhead cut to a quarter of the
       tail plus ib/5, degenerated NMOS mirror units, larger mirror gates.
       ``noise`` reports the worse of code 31 and the trimmed code, per block
       and per role.
     - ``noise``: 101 uVrms (tt), 88 (ss_cold), 121 (ff_hot, trimmed code 8).
       Pairs 79, NMOS mirrors 44, PMOS mirrors 47 uVrms at tt (schematic run, runs/noise_roles.txt).
       ``idd`` at tt: 312 uA. Row lp_noise.
   * - 12
     - f0 fell at the top codes at ff_hot (1.81 MHz at code 95, 1.68 at 127),
       because the cascode bias collapsed and the NMOS diode node rose above its
       cascode's source.
     - serious
     - A wider, shorter NMOS diode over a shorter resistor, L 1 output cascodes,
       and DAC laws with an offset, If = Iref (code + 33)/160 and
       Iq = If (code + 6)/13, that hold the top currents below the fold at ff,
       85 C, 1.62 V.
     - ``tune``: 0 wrong steps for f0 and Q at tt, ss_cold, ff_hot and at the
       crossing ff_hot_lowv. ``ota``: gm rises at every code at every corner.
       Rows f0_monotone, q_monotone, ota_gm_rising.
   * - 13
     - 11 of 30 mismatch samples of the f0 DAC had a falling step, from 80 nA
       units in weak inversion and one mirror spanning 128 to 1.
     - serious
     - One bank of PMOS units (two L 20 devices) per output copy, switched at
       the gates, each copy loaded by an OTA ib diode in the bench.
     - ``dac`` with 30 samples at tt: no falling step, f0 error 1.37% and Q
       error 1.14% at worst. Rows dac_*_mismatch.
   * - 14
     - Start-up was timed on the master current only (1.0 us), while the OTA
       currents took 12.8 us at ss_cold.
     - serious
     - ``startup`` times OTA4's tail at code 31 and at the lowest trimmed code
       (8). The Q DAC's rail diode runs at twice ifq.
     - ``startup``: 5.7 us at ss_cold, master 1.5 us. Row bias_settle.
   * - 15
     - Crossings of passives against transistors were recorded as not runnable.
     - minor
     - crossings/crossings.toml includes the sign-off configuration and adds
       ss with low R and C, ff with high R and C, and ff at 85 C and 1.62 V.
     - ``make crossings``: f0 and Q monotonic and bp_q met at all three added
       corners. The 1.21 deg phase at ff and 1.62 V is now 1.12 deg. Out1
       resistance 1.38 MOhm at ss with low R and C is listed in signoff/pending.
       The f0 DAC error of 2.11% at ff with high R and C came from the sink's
       drain following the rail; cascoded input mirrors bring it to 0.28%
       (``dac`` on crossings/crossings.toml, ff_highrc; 0.93% over 30 samples,
       doc/failures.md, DAC attempt 2).
   * - 16
     - The master current moved 12.5% from 1.62 V to 1.98 V at ss_cold.
     - minor
     - Cascoded beta-multiplier mirrors and output.
     - ``dac`` at ss_cold: 6.861 to 6.902 uA, +0.6%.
   * - 17
     - Untrimmed f0 spread with a sigma of 4.9% under mismatch.
     - minor
     - Larger bias devices and wider resistor segments. The trim range covers
       the spread at every corner.
     - ``bp`` with 30 samples at tt: sigma 2.1%, 0.99 to 1.07 MHz. Trimmed codes
       29, 54 and 8 of 0 to 127.
   * - 18
     - The ``modes`` shapes were said to hold only at Q = 1.
     - minor
     - The shapes are now written from the fitted f0 and Q. The old ratio form
       held at every Q as well, because every tap but the band-pass scales with
       gm1/gm4.
     - ``modes`` at Q codes 2 and 20: 5 of 5 at every corner. Row
       function_q_codes.
   * - 19
     - ``stab`` repeated the analog top to break OTA4's loop.
     - minor
     - shiquad_core holds everything but OTA4, and both ``shiquad`` and ``stab``
       instantiate it.
     - ``stab``: phase margin 75.6 deg, vout pole 15.8 MHz at worst. Rows
       iv_phase_margin, vout_pole.

Review of the resized OTA
-------------------------

The resized OTA and its budgets were reviewed by arithmetic and single runs before
the DAC laws were fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - 20
     - At ff, 85 C, 1.62 V, low R and C, f0 peaked at the current of old code 90
       and fell beyond, so a law with its top at 3 times nominal still folded.
     - serious
     - Top of the f0 law at 2.5 times nominal, Q law top at 2.85 times.
     - ``tune`` on crossings/crossings.toml at ff_hot_lowv: 0 wrong steps.
   * - 21
     - No law reaches both 0.5 MHz and 2 MHz at every corner below the fold.
     - minor
     - None. The stretch rows stay printed as unmet.
     - ``tune``: 0.86 MHz lowest at ff_hot, 1.50 MHz highest at ss_cold.
   * - 22
     - The excess phase with out2 parked is over the 1.2 deg budget at ff_hot,
       and the row reads the unparked case only.
     - minor
     - None yet. The notch it feeds holds.
     - ``ota``: 1.24 deg parked at ff_hot (schematic). ``bs`` on the extracted
       loop: 28.1 dB. The extracted OTA: 1.65 deg parked at ff_hot (``make
       ota-drawn``). Listed in signoff/pending.
   * - 23
     - LP THD at ss_cold misses the -40 dBc target.
     - minor
     - None. A W/L 4.8 pair gave -39.3 dBc.
     - ``thd``: -39.5 dBc at ss_cold. Listed in signoff/pending.
   * - 24
     - The LP offset row passes at tt, but the same seeds exceed it elsewhere.
     - minor
     - Larger PMOS mirror units (2.0 um2) and a W/L 8 pair.
     - ``offset`` with 30 samples: 19.1 mV at tt, 20.6 mV at ss_cold. Listed in
       signoff/pending.
   * - 25
     - Supply current spread under mismatch uses the Idd margin.
     - minor
     - Larger bias devices (finding 17).
     - ``offset`` with 30 samples at tt: 296 to 325 uA. Row idd_mismatch.

Review of the built brief and of the tuning plan
------------------------------------------------

A reading of the landed netlists, benches and runs, with sweeps of the f0 and Q codes
at the three corners, and a review of the plan for automatic tuning and the cascade,
gave the findings below. The numbers in the first column are those of that review.
Findings 23 to 27 concern the tuner and the cascade, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering run and figure
   * - 17
     - Q folds at the top f0 codes: at f0 code 127, Q codes 16 to 31 give Q 0.81 to
       0.85 at tt and 0.68 to 0.74 at ss_cold, because OTA1 and OTA5 run at up to
       seven times the nominal current.
     - serious
     - gm1 and gm5 from up to three ``ota`` slices, switched in by the Q code (codes 8
       and 16), so no slice carries more than If.
     - ``tune`` over the Q planes at f0 codes 0, 31, 63, 95 and 127 and the f0 planes
       at Q codes 0, 7 and 31: no wrong f0 or Q step at tt, ss_cold and ff_hot (rows
       f0_monotone, q_monotone), Q from 1.84 to 0.35 at f0 code 31 at tt. ``ota``: gm rises up to 8% past the
       code-127 current. ``dac``: the Q DAC is still 20.6% low at Q code 31,
       f0 code 127 at ff_hot_lowv (listed in signoff/pending; one attempt). f0 moves by 0.72% (tt), 0.63% (ss_cold) and 0.98% (ff_hot) across the Q codes
       against 0.3% (row f0_q_shift, listed in signoff/pending).
   * - 18
     - No pin sets the gain, and every mode but the band-pass has gain 1/Q.
     - serious
     - Gain code g[1:0] on OTA4: three ota_iv segments on the gm1 slices' bias, with a
       feedback mirror of F of 5 sub-units (20, 14, 10, 7). Gain register in
       shiquad_ctrl, reset to code 2. MOS capacitors on vout with slices b and c,
       and gain code 3 not allowed at Q codes 0 and 1.
     - ``gains``: worst 0.52 dB at tt and 0.66 dB at ff_hot against 0.5, listed in
       signoff/pending (row gain_error). ``stab``: phase margin 60 deg or more over the code plane (62.5, 65.4, 60.1 deg), output pole 5.8 f0 or more (row vout_pole_ratio).
       ``model``: model against transistors within 0.05 dB at every gain code and corner. ``logic``: 0
       failures in 25,140 checks.
   * - 19
     - OTA5's tail and the step from the reset code across bit 6 settle later than
       the datasheet said, and Q steps were never timed.
     - moderate
     - ``startup`` times every OTA tail that it can reach, and ``settle`` adds bit 6,
       a Q step across bit 4, every gain step and the entry into all-pass.
     - ``startup``: 6.8 us (tt), 7.4 us (ss_cold), 6.4 us (ff_hot) (row bias_settle). ``settle``:
       worst 8.4 us (tt), 8.7 us (ss_cold), 8.2 us (ff_hot), Q code 15 to 16 at tt and
       ss_cold, f0 code 31 to 64 at ff_hot (row code_settle, limit 10 us).
   * - 20
     - The run records described an earlier circuit.
     - moderate
     - Records made again on the circuit of commit ee72226, as far as the session allowed.
     - runs/signoff_shiquad.txt and runs/signoff_loop_core.txt from the CI run of
       commit ee72226, and the records listed in the closing paragraph of this section.
   * - 21
     - Magic counts metal 4 over metal 3 across each MIM unit, which the capm plate
       shields in silicon.
     - moderate (tool)
     - A pending row whose reason starts with 'tool:'. The design is unchanged.
     - ``make mim`` (runs/mim_unit.txt): 74.2 fF beside a 1.69 pF unit, f0 4.9% lower on the extracted loop than
       on its schematic at tt. Listed in signoff/pending (mim_coupling).
   * - 22
     - The README did not open with its results.
     - minor
     - A results table after the block diagram.
     - README.md.
   * - 23
     - Counting two separate samples turns v2's offset into a dead zone of about
       +-4% of f0.
     - serious
     - Not built yet: the clocked comparator (tune_comp) of the tuning step.
     - None yet. Listed in signoff/pending (tune_comp).
   * - 24
     - The tuner's accuracy budget did not close.
     - serious
     - The term of f0 moving across the Q codes is measured here; the 1% step and the
       tuner follow in the span and tuning steps.
     - ``tune``: 0.72% (tt), 0.63% (ss_cold) and 0.98% (ff_hot) (row f0_q_shift). The rest not built yet (auto_tuning
       in signoff/pending).
   * - 25
     - The cascade's current budget could not be met.
     - serious
     - OTA5's Q-DAC copy is cut off outside all-pass.
     - ``idd`` at tt: 244 uA in band-pass and 296 uA in all-pass, the difference
       being OTA5 (row idd_nominal takes the largest mode). The cascade itself is not built yet (cascade4 in signoff/pending).
   * - 26
     - LP4 THD at 100 mVpp is out of reach.
     - serious
     - Not built yet: the cascade step.
     - None yet.
   * - 27
     - The closed-loop tuner cannot be proven in mismatch within CI's time.
     - serious
     - Not built yet: the tuning step. The tuning plane's operating points now use
       source stepping, three times as fast as gmin stepping.
     - None yet.

The figures of this table come from the CI run of commit ee72226 (runs/signoff_shiquad.txt,
runs/signoff_shiquad_table.md, runs/signoff_loop_core.txt), in which every bench of a row
ran at the three corners on the extracted loop, from ``make dr`` (runs/dr.txt) and ``make
mim`` (runs/mim_unit.txt) on that circuit, from the settle bench's logs of the CI run
(runs/settle.txt), and from a ``make crossings`` that was stopped before its tune run at
ss_lowrc and its ss_cold 1.98 V part (runs/crossings.txt, which says so). There, f0 and Q
rise and fall at every step at ff_hot_lowv and ff_highrc, and the Q DAC is 20.6% low at
ff_hot_lowv and 9.1% low at ss_lowrc at f0 code 127. ``make corners`` and ``make review``
were not run again, so runs/corners.txt and runs/review.txt still describe the circuit of the
earlier sections of this review.

Cases found to hold
-------------------

The 30-sample notch set holds, because the tap senses vin - v1 on the loop's own
pair: the worst sample is 32.1 dB at tt and 31.3 dB at ff_hot. Mode codes 5 to 7
select band-pass in ``decoder``. Off-switch leakage into vout is 1.8 nA at ff_hot.
