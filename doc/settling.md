# Code and mode settling

When you change the f0 code, the Q code, the gain code or the mode, the tone at vout moves to its new level within a few microseconds. The bench `settle` (benches/settle.sp) measures that time in the whole filter. The loop is simulated from its extracted layout, and the other blocks from their schematics. Every code, gain and mode pin is driven through a kit inverter (sky130_fd_sc_hd__inv_1) whose input switches in 1 ns, as a register would drive it. The project row `code_settle` holds the worst step (`settle_us`) to 10 us at every corner, because a tuner must wait this time out at each step of its search.

## Tone

A 50 mV tone is applied to vin throughout. For the f0, mode and gain steps it lies at 2 MHz, on the upper skirt of every state, where each of these steps changes the level by 17% or more at every corner. A Q step changes the level most near f0, so for the Q steps the tone drops to 1 MHz, which lies inside the span of f0 at code 31 over the corners. There the step from Q code 15 to 16 still changes the level by only 9.7% (ss_cold) to 13% (ff_hot), the least of the schedule. The tone changes at a whole microsecond, where both tones cross zero, and a hold of its own (`slow`) lets the filter follow before the Q steps begin.

## Schedule

Long holds (`.param hold`, 20 us) follow the f0 and Q steps. Short holds (`.param short`, 8 us) follow the mode and gain steps and the change of tone, which settle within 2 us. The first hold settles from the operating point at f0 code 31, Q code 7, band-pass and gain code 2.

| Edge | Change | Step | Hold | Tone |
|---|---|---|---|---|
| 20 us | f0 code 31 to 8 | f0_down | 20 us | 2 MHz |
| 40 us | f0 code 8 to 31 | f0_back | 20 us | 2 MHz |
| 60 us | f0 code 31 to 54 | f0_up | 20 us | 2 MHz |
| 80 us | f0 code 54 to 31 | f0_up_back | 20 us | 2 MHz |
| 100 us | f0 code 31 to 64 (bit 6 set) | f0_bit6 | 20 us | 2 MHz |
| 120 us | f0 code 64 to 31 | f0_bit6_back | 20 us | 2 MHz |
| 140 us | mode 1 (band-pass) to mode 0 (low-pass) | mode_lp | 8 us | 2 MHz |
| 148 us | mode 0 to mode 1 | mode_bp | 8 us | 2 MHz |
| 156 us | mode 1 to mode 4 (all-pass, OTA5 fed) | mode_ap | 8 us | 2 MHz |
| 164 us | mode 4 to mode 1 | mode_ap_back | 8 us | 2 MHz |
| 172 us | gain code 2 (0 dB) to 3 (+3.1 dB) | gain_3 | 8 us | 2 MHz |
| 180 us | gain code 3 to 1 (-2.9 dB) | gain_1 | 8 us | 2 MHz |
| 188 us | gain code 1 to 0 (-6.0 dB) | gain_0 | 8 us | 2 MHz |
| 196 us | gain code 0 to 2 | gain_2 | 8 us | 2 MHz |
| 204 us | tone 2 MHz to 1 MHz, not timed | slow | 8 us | 1 MHz |
| 212 us | Q code 7 to 15 (gm1 slice b on) | q_slice_b | 20 us | 1 MHz |
| 232 us | Q code 15 to 16 (gm1 slice c on) | q_slice_c | 20 us | 1 MHz |
| 252 us | Q code 16 to 15 (gm1 slice c off) | q_slice_c_back | 20 us | 1 MHz |

Codes 8 and 54 are the lowest and highest trimmed codes over the corners. You can move the codes with `--at lowcode=...`, `highcode`, `bit6code`, `qbcode` and `qccode`, and stretch either kind of hold with `--at hold=...` or `--at short=...`. Keep both holds whole microseconds, so that the tone still changes at a zero crossing.

## Measurement

vout - vref is resampled on a 5 ns grid and multiplied by the sine and cosine of the tone. Their integrals over one tone period, slid along one point at a time, give the tone level at the centre of each window. The final level of a state is the mean level over the last 2 us of its hold. The settling time is the time from the pin edge until the level stays within 2% of that final level. The bench finds the holds from a node (`holds`) that counts them at each edge, so the windows follow the edges when you change a hold.

Because the window is centred, an instant step reads half a tone period, which is the floor of the method: 0.25 us at 2 MHz and 0.5 us at 1 MHz. On synthetic tones with a known exponential approach, the measured times lie within a fifth of a tone period of the exact 2% times (tests/settle.test).

The bench prints an `Error:` line, which voids the run in signoff, in these cases:

- the tone level at vout is under 1 mV,
- a step changes the level by less than 5%, where the 2% band would cover nearly half of the step,
- the level is still outside the band within the last 2 us of a hold,
- the mean level over the last 2 us differs from that over the 2 us before by more than 0.5%,
- the resampled grid does not fit a tone period exactly.

## Results

`make settle` runs the bench at tt, ss_cold and ff_hot, one corner at a time, and records the output, each corner's run time and every step's figures in runs/settle.txt. It was not run again on the current circuit, so runs/settle.txt holds the figures of the settle bench in the CI run of commit ee72226, copied from that run's logs, and the table below gives them.

| Step | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0_down | f0 code 31 to 8 | 0.495 us | 0.92 us | 2.025 us |
| f0_back | f0 code 8 to 31 | 2.715 us | 3.415 us | 3.995 us |
| f0_up | f0 code 31 to 54 | 3.89 us | 4.405 us | 5.18 us |
| f0_up_back | f0 code 54 to 31 | 2.31 us | 2.47 us | 2.225 us |
| f0_bit6 | f0 code 31 to 64 | 6.875 us | 7.135 us | 8.185 us |
| f0_bit6_back | f0 code 64 to 31 | 3.385 us | 3.705 us | 2.91 us |
| mode_lp | mode 1 to 0 | 0.27 us | 0.275 us | 0.265 us |
| mode_bp | mode 0 to 1 | 0.245 us | 0.265 us | 0.245 us |
| mode_ap | mode 1 to 4 | 0.92 us | 1.01 us | 0.46 us |
| mode_ap_back | mode 4 to 1 | 0.765 us | 0.465 us | 1.745 us |
| gain_3 | gain code 2 to 3 | 0.25 us | 0.255 us | 0.24 us |
| gain_1 | gain code 3 to 1 | 0.295 us | 0.335 us | 0.27 us |
| gain_0 | gain code 1 to 0 | 0.28 us | 0.32 us | 0.26 us |
| gain_2 | gain code 0 to 2 | 0.245 us | 0.245 us | 0.24 us |
| q_slice_b | Q code 7 to 15 | 5.81 us | 5.985 us | 5.105 us |
| q_slice_c | Q code 15 to 16 | 8.39 us | 8.7 us | 7.55 us |
| q_slice_c_back | Q code 16 to 15 | 7.16 us | 7.36 us | 6.16 us |
| Worst f0 step (`settle_f0_us`) | | 6.875 us | 7.135 us | 8.185 us |
| Worst mode step (`settle_mode_us`) | | 0.92 us | 1.01 us | 1.745 us |
| Worst gain step (`settle_gain_us`) | | 0.295 us | 0.335 us | 0.27 us |
| Worst Q step (`settle_q_us`) | | 8.39 us | 8.7 us | 7.55 us |
| Worst step (`settle_us`) | | 8.39 us | 8.7 us | 8.185 us |

A mode or gain step leaves the loop's currents untouched, so it settles near the floor of the method. The steps into and out of all-pass, which switch OTA5's tails, are the slowest of these (up to 1.75 us, leaving all-pass at ff_hot). An f0 step takes far longer, because it waits for the bias currents of the OTAs rather than for the filter's own response. The slowest f0 step sets bit 6 (31 to 64). The gates of the 64 newly enabled units in each DAC copy, parked at vdd while the bit was off, are then connected to the DAC rail and must be pulled down through it. The Q steps that switch gm1 slice c are the slowest of all at tt and ss_cold. When slice c turns on, the Q DAC current is shared among three ib nodes instead of two, and each node, which carries the tail gates of a gm1 slice and an OTA4 segment, must move to its new voltage on that current.

For the schedule's tones the worst step takes 8.7 us (q_slice_c at ss_cold), which is longer than the start-up of every OTA tail after a supply ramp (bench `startup`). You should wait at least that long after a code, gain or mode change before you rely on the output. A tone near f0 settles more slowly after an f0 step and after leaving all-pass.
