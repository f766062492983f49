# Code and mode settling

When you change the f0 code or the mode, the tone at vout moves to its new level within a few microseconds. The bench `settle` (benches/settle.sp) measures that time in the whole filter. The loop is simulated from its extracted layout, and the other blocks from their schematics. Every code and mode pin is driven through a kit inverter (sky130_fd_sc_hd__inv_1) whose input switches in 1 ns, as a register would drive it. The Q code stays at 7.

A 50 mV tone at 2 MHz is applied to vin throughout. At 2 MHz every state lies on the upper skirt of its response, so the band-pass level at codes 8 and 54 differs from that at code 31 by 20 to 34% at every corner, and the low-pass level is 0.38 to 0.68 times the band-pass level. The tone period (500 ns) is short enough to time the steps closely.

## Schedule

Each state is held for 20 us (`.param hold`), and the first hold settles from the operating point.

| Edge | Change | Step |
|---|---|---|
| 20 us | f0 code 31 to 8 | f0_down |
| 40 us | f0 code 8 to 31 | f0_back |
| 60 us | f0 code 31 to 54 | f0_up |
| 80 us | f0 code 54 to 31 | f0_up_back |
| 100 us | mode 1 (band-pass) to mode 0 (low-pass) | mode_lp |
| 120 us | mode 0 to mode 1 | mode_bp |

Codes 8 and 54 are the lowest and highest trimmed codes over the corners. You can move them with `--at lowcode=...` or `--at highcode=...`, and stretch or shorten every hold with `--at hold=...`.

## Measurement

vout - vref is resampled on a 5 ns grid and multiplied by the sine and cosine of the tone. Their integrals over one tone period, slid along one point at a time, give the tone level at the centre of each window. The final level of a state is the mean level over the last 2 us of its hold. The settling time is the time from the pin edge until the level stays within 2% of that final level.

Because the window is centred, an instant step reads about 0.25 us (half a tone period), which is the floor of the method. On synthetic tones with a known exponential approach, the measured times lie within 0.1 us of the exact 2% times (tests/settle.test).

The bench prints an `Error:` line, which voids the run in signoff, in these cases:

- the tone level at vout is under 1 mV,
- a step changes the level by less than 10%, so that a 2% band cannot time it,
- the level is still outside the band within the last 2 us of a hold,
- the mean level over the last 2 us differs from that over the 2 us before by more than 0.5%,
- the resampled grid does not fit the tone period exactly.

## Results

`make settle` runs the bench at tt, ss_cold and ff_hot, one corner at a time, and records the output with each corner's run time in runs/settle.txt.

| Step | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0_down, 31 to 8 | 4.16 us | 4.32 us | 3.50 us |
| f0_back, 8 to 31 | 5.94 us | 6.27 us | 5.19 us |
| f0_up, 31 to 54 | 7.20 us | 7.41 us | 6.56 us |
| f0_up_back, 54 to 31 | 3.43 us | 4.18 us | 2.69 us |
| mode_lp | 0.27 us | 0.27 us | 0.26 us |
| mode_bp | 0.26 us | 0.27 us | 0.25 us |
| Worst (`settle_us`) | 7.20 us | 7.41 us | 6.56 us |

A mode step leaves the loop untouched, so it settles within the resolution of the method. An f0 step takes ten to thirty times as long, because it waits for the bias currents of the OTAs rather than for the filter's own response. The slowest steps are those that turn f0 bits on (8 to 31 and 31 to 54). The gates of the newly enabled DAC units, parked at vdd while their bit was off, are then connected to the DAC rail and must be pulled down through it. Note that the worst time (7.41 us at ss_cold) is longer than the time that the bias needs after a supply ramp, so you should wait at least 8 us after a code change before you rely on the output.
