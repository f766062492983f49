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

Cases found to hold
-------------------

The 30-sample notch set holds, because the tap senses vin - v1 on the loop's own
pair: the worst sample is 32.1 dB at tt and 31.3 dB at ff_hot. Mode codes 5 to 7
select band-pass in ``decoder``. Off-switch leakage into vout is 1.8 nA at ff_hot.
