Every row at its worst corner, as `signoff run signoff/shiquad.toml` wrote it to build/signoff/shiquad/spec/table.md in the CI run of commit ee72226. "met on the schematic" is the tool's wording for a configuration of kind models; loop_core is simulated there from its extracted layout (build/signoff/shiquad/netlists/loop_core.spice).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Band-pass centre frequency after trim: f0 code chosen at the corner's process and passives, 27 C and 1.8 V, then held at the corner's temperature and supply; extracted transistors | at least 0.85, at most 1.15 | 0.9833 | MHz | ss_cold | 0.9833 | 1.0059 | met on the schematic |
| Band-pass Q at the nominal Q code and nominal f0 code (untrimmed); extracted transistors | at least 0.85, at most 1.2 | 1.008 |  | ss_cold | 1.008 | 1.0184 | met on the schematic |
| Band-stop notch depth at f0 (low-frequency gain over the gain at the notch), nominal codes; schematic transistors | at least 20 | 37.082 | dB | ff_hot | 37.082 | 69.459 | met on the schematic |
| Band-stop notch depth in a 30-run fixed-seed mismatch set at the typical corner; every sample must hold | at least 20 | 43.132 | dB | tt sample 9 | 43.132 | 47.203 | met on the schematic |
| Low-pass THD for a 100 mVpp, 200 kHz input through 1 kOhm, 2 pF load, the worse of the nominal f0 code and the corner's trimmed f0 code, Q code nominal; extracted transistors | at most -38 | -40.205 | dBc | ss_cold | -48.765 | -40.205 | met on the schematic |
| Low-pass output noise from .noise, integrated from 10 kHz to 5 MHz, the worse of the nominal f0 code and the corner's trimmed f0 code, Q code nominal; schematic transistors | at most 150 | 120.39 | uVrms | ff_hot | 86.284 | 120.39 | met on the schematic |
| Supply current at nominal f0 and Q codes, largest over the five modes, taken from a settled transient | at most 350 | 296.46 | uA | tt | 296.46 | 296.46 | met on the schematic |
| Band-pass f0 of the Verilog-A model against the transistor filter at the same corner, absolute error | at most 3 | 0.967 | % | ff_hot | 0.493 | 0.967 | met on the schematic |
| Lowest f0 reached by code with Q within 10% of its nominal-code value; model | at most 0.5 | 0.83656 | MHz | ff_hot | 0.44337 | 0.83656 | missed on the schematic (stretch) |
| Highest f0 reached by code with Q within 10% of its nominal-code value; model | at least 2 | 1.5056 | MHz | ss_cold | 1.5056 | 2.4536 | missed on the schematic (stretch) |
| Largest deviation of Q from its nominal-code value over the codes that span 0.5 to 2 MHz; model | at most 10 | 0.719 | % | ss_cold | 0.527 | 0.719 | met on the schematic (stretch) |
| All-pass group delay deviation from its low-frequency value up to f0/2, at the Q code for Q = 0.58; model | at most 5 | 2.851 | % | ff_hot | 1.193 | 2.851 | met on the schematic (stretch) |
| Time from the start of a 1 us supply ramp until the master bias current stays within 2% of its final value | at most 10 | 7.378 | us | ss_cold | 6.37 | 7.378 | met on the schematic |
| Phase margin of the gm4 current-to-voltage converter loop with the 2 pF load and the selector's taps attached | at least 45 | 80.481 | deg | ff_hot | 80.481 | 83.104 | met on the schematic |
| Whole circuit in one transient from a supply ramp, logic setting each of the five modes in turn: modes whose tone gains match | at least 5 | 5 |  | tt | 5 | 5 | met on the schematic |
| Whole circuit, five modes selected through the pins, each response of the right type (AC) | at least 5 | 5 |  | tt | 5 | 5 | met on the schematic |
| Failed checks of the self-checking control-logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Control-logic outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed control logic over the slow and fast corners, 5% derate | at least 0 | 13.457 | ns | tt | 13.457 | 13.457 | met |
| Worst hold slack of the routed control logic over the slow and fast corners, 5% derate | at least 0 | 0.26 | ns | tt | 0.26 | 0.26 | met |
| Detailed-routing DRC violations plus antenna violations of the control logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Bias current at the end of the supply-ramp transient against the live operating point at the same corner | at most 2 | 3.9873e-06 | % | tt | 4.3269e-07 | 3.9873e-06 | met on the schematic |
| Live master bias current, which must lie near 10 uA, far above the leakage of a bias that never started | at least 5, at most 20 | 6.8602 | uA | ss_cold | 6.8602 | 14.268 | met on the schematic |
| Time from a code, gain or mode pin edge until the tone at vout stays within 2% of its final level, worst step of the settle bench | at most 10 | 8.7 | us | ss_cold | 8.185 | 8.7 | met on the schematic |
| Tail Vds - Vdsat at 1.35 times the nominal current with a 25 mV common-mode dip | at least 50 | 94.191 | mV | ss_cold | 94.191 | 302.12 | met on the schematic |
| Output resistance of out1, which bounds the notch residual | at least 1.5 | 1.5365 | MOhm | ss_cold | 1.5365 | 1.7599 | met on the schematic |
| Excess phase lag of the out1 transconductance at 1.3 MHz | at most 1.2 | 0.23399 | deg | ff_hot | 0.16107 | 0.23399 | met on the schematic |
| Steps of the bias sweep over f0 codes 0 to 127 and on to 8% over code 127, at the corner's reference current, where gm does not rise; every OTA, gm1 slice and OTA4 segment runs within it | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Input-referred white noise density of one OTA at 1 MHz | at most 27 | 30.382 | nV/rtHz | ff_hot | 20.507 | 30.382 | missed on the schematic |
| Pole of vout (crossover of the I-V converter loop), at least 7 times the 1 MHz trimmed centre | at least 7 | 11.684 | MHz | ss_cold | 11.684 | 16.493 | met on the schematic |
| Pole of vout over the band-pass f0 read at v1, smallest over the five modes at f0 codes 0, 31 and 127 with Q code 0 at gain code 2, Q code 2 at gain code 3, Q code 7 at gain codes 2 and 3, and Q code 31 at gain codes 0 and 1; gain code 3 is not allowed at Q codes 0 and 1 | at least 5 | 5.8289 |  | ff_hot | 5.8289 | 7.125 | met on the schematic |
| Worst error of the three f0 DAC copies against Iref (code + 33) / 160 over every code | at most 2 | 0.19306 | % | ff_hot | 0.044307 | 0.19306 | met on the schematic |
| Worst error of the two Q DAC copies against If (code + 6) / 13 over every Q code at f0 codes 31 and 127 | at most 2 | 0.50288 | % | ss_cold | 0.28056 | 0.50288 | met on the schematic |
| Steps of the f0 DAC where a higher code gives less current | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Steps of the Q DAC where a higher code gives less current | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Worst error of the three f0 DAC copies against Iref (code + 33) / 160 over every code, 30 fixed-seed mismatch samples at tt | at most 2 | 0.78388 | % | tt sample 2 | 0.19457 | 0.78388 | met on the schematic |
| Worst error of the two Q DAC copies against If (code + 6) / 13 over every Q code at f0 codes 31 and 127, 30 fixed-seed mismatch samples at tt | at most 2 | 0.73514 | % | tt sample 22 | 0.22179 | 0.73514 | met on the schematic |
| Falling steps of the f0 DAC over every code, 30 fixed-seed mismatch samples at tt | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Falling steps of the Q DAC over every code, 30 fixed-seed mismatch samples at tt | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Mode codes 0 to 7 whose selected taps give the expected current at vout | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| Five mode shapes through the pins at Q codes 2 (Q about 1.5) and 20 (Q about 0.45), each against its shape for the fitted f0 and Q at gain code 2 | at least 5 | 2 |  | ff_hot qcode=2 | 2 | 5 | missed on the schematic |
| Worst error of the LP, HP, BS and AP gains against H of -6, -3, 0 and +3 dB and of the BP peak against Q H, over every gain code at f0 codes 0, 31 and 127 and Q codes 0 (2 at gain code 3, which Q codes 0 and 1 do not allow), 7 and 31, with the second-order shape for the fitted f0 and Q divided out | at most 0.5 |  | dB |  |  |  | not measured |
| Band-pass Q at nominal codes, untrimmed, in every one of 30 fixed-seed mismatch samples | at least 0.85, at most 1.2 | 0.97768 |  | tt sample 3 | 0.97768 | 1.0358 | met on the schematic |
| Low-pass output offset of vout from the mid-rail source at nominal codes | at most 20 | 0.73213 | mV | ss_cold | 0.55923 | 0.73213 | met on the schematic |
| Low-pass output offset of vout from the mid-rail source in every one of 30 fixed-seed mismatch samples | at most 20 | 12.676 | mV | tt sample 29 | 0.17473 | 12.676 | met on the schematic |
| Supply current at the operating point, nominal codes, low-pass, in every one of 30 fixed-seed mismatch samples | at most 350 | 250.86 | uA | tt sample 13 | 228.57 | 250.86 | met on the schematic |
| Steps of the f0 code (0 to 127) at Q codes 0, 7 and 31 where the band-pass f0 does not rise | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Steps of the Q code (0 to 31) at f0 codes 0, 31, 63, 95 and 127 where the band-pass Q does not fall | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest spread of the band-pass f0 across the Q codes 0 to 31 at any of f0 codes 0, 31, 63, 95 and 127, since a tuner searches at the highest Q and runs at the user's Q | at most 0.3 | 0.9801 | % | ff_hot | 0.6251 | 0.9801 | missed on the schematic |
| Lowest f0 reached by code with Q within 10% of its value at f0 code 31, codes next to each other from 31 down; transistors | at most 0.5 | 0.84169 | MHz | ff_hot | 0.43892 | 0.84169 | missed on the schematic (stretch) |
| Highest f0 reached by code with Q within 10% of its value at f0 code 31, codes next to each other from 31 up; transistors | at least 2 | 1.4979 | MHz | ss_cold | 1.4979 | 2.3195 | missed on the schematic (stretch) |
| Largest deviation of Q from its value at f0 code 31 over the f0 codes whose f0 lies from 0.5 to 2 MHz; transistors | at most 10 | 0.972 | % | ss_cold | 0.808 | 0.972 | met on the schematic (stretch) |
