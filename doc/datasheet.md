# Shiquad datasheet

Shiquad is a tunable second-order OTA-C filter for the baseband channel of a low-IF receiver on SKY130. Three dual-output OTAs and two grounded 20 pF MIM capacitors form a lossless and a lossy integrator in one loop. The loop is centred at 1 MHz when the f0 code is trimmed, its Q is set by a second code, and a two-bit gain code sets the passband gain from -6 to +3 dB. Each OTA also drives a second output at twice its transconductance. A current-to-voltage OTA sums the selected taps at vout, so one core gives low-pass, band-pass, high-pass, band-stop and all-pass responses. A constant-gm reference on a poly resistor sets every OTA current through two current DACs, so f0 tracks 1/(RC) and the trim holds over temperature and supply.

The circuit is the multiple-mode biquad of Kawakami, Tsukutani, Yabuki and Sumi ("Electronically tunable multiple-mode biquadratic circuit employing OTAs and grounded capacitors", sections 3 to 5), carried to a 1.8 V CMOS process.

```
                  C1 20p               C2 20p
  vin --1k--+        |                    |
            |  +------+ v1 (BP)   +----+  | v2 (LP)   +----+
            +->|OTA1 a|---------->|OTA2|--+---------->|OTA3|--+ out1: -gm3 v2 into v1
               |  b, c|<--------------------------------------+
               +------+           +----+              +----+
                |t1    |  +-----------+  |t2               |t3     loop_core (drawn): OTA1 a, OTA2, OTA3, C1, C2
                |      +->|OTA5 a,b,c | t5 (fed in all-pass only)
                v         +-----------+  v                 v
          tap_selector: one transmission gate per tap, unselected taps parked at vss
                +------------+-----------+-----------------+--> vout --+-- 2 pF load
                                                           ^           |  + 2.3 pF with each of slices b, c
                 OTA4: three ota_iv segments on the OTA1 slices' bias, <-+
                       feedback mirror F/5 set by g[1:0]
  bias_cgm --10 uA--> dac_f0 (7 bit) --If--> OTA2, OTA3 ; --> dac_q (5 bit) --Iq--> OTA1 and OTA5 slices
  q[4:3] --> slices b (Q codes 8 to 31) and c (16 to 31)      mode[2:0] --> mode_decoder --> tap switches
  shiquad_ctrl (registers) --> f0, Q, gain and mode pins
```

With every voltage taken about vref, the loop obeys `s C1 v1 = gm1 (vin - v1) - gm3 v2` and `s C2 v2 = gm2 v1`, so

`w0 = sqrt(gm2 gm3 / (C1 C2))` and `Q = sqrt(C1 gm2 gm3 / C2) / gm1`.

gm2 and gm3 follow the f0 code, and gm1 follows the product of the f0 and Q codes, so the two codes tune f0 and Q independently. OTA4 sinks (F/5) gm4 (vout - vref), and its segments run at the current density of the gm1 slices, so the gain `H = gm1 / gm4` holds at every f0 and Q code.

## Changes from the published circuit

| Change | Reason |
|---|---|
| One 1.8 V supply, signals about a mid-rail reference vref that you feed from vdd/2 through 10 kOhm, decoupled inside by 50 pF | the published circuit runs from +/-1.8 V, which this process does not allow |
| Cascoded OTA outputs | finite output resistance fills the band-stop notch (residual about 3 / (gm1 ro)) and shifts Q |
| Resistor-defined constant-gm bias | gm then tracks 1/R rather than mobility, so f0 tracks 1/(RC) and one trim code per part holds from -40 C to 85 C |
| OTA5, a replica of OTA1 on the band-pass node | the published all-pass (t1 - t2) needs gm2 = gm1 and so holds at Q = 1 only; t1 + t5 is an all-pass at every Q and f0 code |
| gm1 and gm5 built from up to three OTA slices, switched in by the Q code | Q codes reach 2.85 times the f0 current, which at the top f0 codes is past the current where one OTA's gm stops rising; with the slices no OTA carries more than the f0 current, and at the nominal Q code gm1 is one slice at OTA3's density, so the low-pass distortion of OTA1 and OTA3 still cancels |
| OTA5 fed in all-pass only | its tap is parked in every other mode, so its current (about 53 uA at tt) is saved there |
| A gain code on OTA4 | the published circuit sets the gain by gm4; here OTA4's segments copy the bias of the gm1 slices and a feedback mirror of F of 5 sub-units sets H, so H holds over the codes and the corners |
| MOS capacitors on vout switched with gm1 slices b and c | the output loop's crossover follows gm1 / H, and without them it reached 100 to 200 MHz at the low-Q, low-gain codes, past OTA4's mirror poles |
| Offset DAC laws, If = Iref (code + 33)/160 | the top code stays below the current where gm stops rising at ff, 85 C and 1.62 V, so f0 rises at every code step |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | input | signal about vdd/2, from a source of 1 kOhm or less |
| vref | input | mid-rail reference, fed from vdd/2 through 10 kOhm |
| vout | output | filter output about vref, for a load of 2 pF |
| f0_6 .. f0_0 | input | f0 code, nominal 31 |
| q_4 .. q_0 | input | Q code, nominal 7 (Q = 1) |
| mode_2 .. mode_0 | input | mode code |
| g_1, g_0 | input | gain code, nominal 2 (0 dB) |
| vdd, vss | supply | 1.62 V to 1.98 V |

The code and mode pins are static CMOS inputs. A one is any level above vdd/2. In the product they are driven by shiquad_ctrl (below), and the benches drive them through sky130_fd_sc_hd__inv_1 inverters.

## Modes

| Mode code | Response | Taps summed at vout | Gain law |
|---|---|---|---|
| 0 | low-pass | t3 | -H at DC (inverting) |
| 1, 5, 6, 7 | band-pass | t2 | Q H at f0 |
| 2 | high-pass | t1 + t3 | H at high frequency |
| 3 | band-stop | t1 | H away from f0, notch at f0 |
| 4 | all-pass | t1 + t5 | magnitude H at every frequency |

| Gain code (g_1 g_0) | H | Feedback sub-units F (of 5) | H by design |
|---|---|---|---|
| 0 | -6 dB | 20 | -6.02 dB |
| 1 | -3 dB | 14 | -2.92 dB |
| 2 (reset) | 0 dB | 10 | 0 dB |
| 3 | +3 dB | 7 | +3.10 dB |

Gain code 3 is not allowed with Q codes 0 and 1 (Q 1.9 and 1.7), where the output pole falls under 5 f0. Over the combinations that the bench `stab` sweeps (f0 codes 0, 31 and 127 with Q code 0 at gain code 2, Q code 2 at gain code 3, Q code 7 at gain codes 2 and 3, and Q code 31 at gain codes 0 and 1, in every mode) the pole stays at 5.8 f0 or more and the output loop's phase margin at 60 deg or more (row vout_pole_ratio, CI run of commit ee72226). The bench reads the margin at the first crossover of the loop gain.

![Mode responses](modes.png)

The plot above shows the five modes at nominal codes (drawn by `make plots` before the gm1 slices, the gain code and the larger lead capacitors; it was not drawn again for this commit, and the tables give this commit's figures).

## Tuning

The f0 DAC sets the current of OTA2 and OTA3 to `If = Iref (code + 33)/160`, which is 4.0 uA at code 31 from the 10 uA reference. The Q DAC sets the total current of the gm1 slices, and of the gm5 slices in all-pass, to `Iq = If (code + 6)/13`, which equals If at Q code 7. Slice b of gm1 and gm5 joins at Q code 8 and slice c at Q code 16, and the slices share Iq, so no slice carries more than If. OTA4's segments copy the bias of the live gm1 slices, so the gain follows neither code.

f0 rises at every f0 code step at Q codes 0, 7 and 31, and Q falls at every Q code step at f0 codes 0, 31, 63, 95 and 127, at every corner (bench `tune`, rows f0_monotone and q_monotone), so a tuning loop can search either code. Q drops by about 20% at Q code 8 and by about 12% at Q code 16, where a slice joins.

| Corner | f0 at f0 codes 0, 31, 63, 127 (Q code 7) | Q at Q codes 0, 7, 8, 15, 16, 31 (f0 code 31) | Q at Q codes 0, 31 (f0 code 127) |
|---|---|---|---|
| tt | 0.612, 1.015, 1.348, 1.862 MHz | 1.84, 1.01, 0.81, 0.59, 0.52, 0.35 | 1.71, 0.35 |
| ss_cold | 0.439, 0.760, 1.041, 1.498 MHz | 1.92, 1.01, 0.84, 0.60, 0.54, 0.35 | 1.81, 0.35 |
| ff_hot | 0.842, 1.349, 1.747, 2.320 MHz | 1.79, 1.02, 0.79, 0.59, 0.51, 0.35 | 1.62, 0.34 |

f0 moves with the Q code, by up to 0.72% at tt, 0.63% at ss_cold and 0.98% at ff_hot over the Q codes 0 to 31 at any of f0 codes 0, 31, 63, 95 and 127 (row f0_q_shift, limit 0.3%, listed in signoff/pending). It rises with gm1, because gm1's small excess phase and the output resistance on v2 both add a term proportional to gm1 to w0^2. A tuner that searches at the highest Q and runs at a lower Q sees this shift in full.

The supply current in band-pass mode over the code plane (bench `tune`, gain code 2):

| Corner, f0 code | Q code 0 | Q code 7 | Q code 8 | Q code 15 | Q code 16 | Q code 31 |
|---|---|---|---|---|---|---|
| tt, 0 | 115 uA | 141 uA | 146 uA | 172 uA | 176 uA | 233 uA |
| tt, 31 | 193 uA | 244 uA | 252 uA | 303 uA | 311 uA | 420 uA |
| tt, 63 | 274 uA | 349 uA | 362 uA | 437 uA | 449 uA | 611 uA |
| tt, 95 | 354 uA | 454 uA | 470 uA | 571 uA | 587 uA | 802 uA |
| tt, 127 | 434 uA | 558 uA | 579 uA | 704 uA | 724 uA | 991 uA |
| ss_cold, 0 | 76 uA | 94 uA | 97 uA | 114 uA | 117 uA | 155 uA |
| ss_cold, 31 | 129 uA | 163 uA | 168 uA | 202 uA | 207 uA | 279 uA |
| ss_cold, 63 | 183 uA | 233 uA | 241 uA | 292 uA | 299 uA | 408 uA |
| ss_cold, 95 | 236 uA | 303 uA | 314 uA | 381 uA | 391 uA | 535 uA |
| ss_cold, 127 | 289 uA | 373 uA | 386 uA | 469 uA | 483 uA | 661 uA |
| ff_hot, 0 | 167 uA | 205 uA | 212 uA | 250 uA | 256 uA | 338 uA |
| ff_hot, 31 | 280 uA | 354 uA | 366 uA | 439 uA | 451 uA | 608 uA |
| ff_hot, 63 | 397 uA | 506 uA | 524 uA | 633 uA | 651 uA | 885 uA |
| ff_hot, 95 | 512 uA | 657 uA | 681 uA | 826 uA | 850 uA | 1161 uA |
| ff_hot, 127 | 627 uA | 808 uA | 837 uA | 1018 uA | 1047 uA | 1433 uA |

In all-pass mode OTA5's slices add about the current of the gm1 slices. These figures and those of the two tables above come from the CI run of commit ee72226 (bench `tune` on the extracted loop).

![f0 and Q by code](tuning.png)

The plot above shows f0 and Q by code (drawn by `make plots` before the gm1 slices, the gain code and the larger lead capacitors; it was not drawn again for this commit, and the tables give this commit's figures).

## Trim

The passives spread f0 at code 31 from 0.76 MHz (ss_cold) to 1.35 MHz (ff_hot). Trim each part once, at 27 C and 1.8 V:

1. Set the Q code to 7 and the mode to band-pass.
2. Find the f0 code whose band-pass peak lies nearest 1 MHz. Because f0 rises at every code step, a binary search over 0 to 127 finds it in seven steps.
3. Store that code and write it to shiquad_ctrl after every reset, since a reset loads code 31.

The bench `trim` does this search on the extracted loop and then holds the code at the corner's own temperature and supply. It finds code 30 at tt, 56 at ss_cold and 9 at ff_hot, with f0 from 0.983 MHz to 1.006 MHz after trim (CI run of commit ee72226). The search sweeps every eighth code and then every code within eight of the nearest.

## Control logic

shiquad_ctrl holds the codes, the mode and the gain code in registers. On a rising clock edge with `ld` high it loads all four inputs at once, so the filter never sees a mix of old and new codes. An asynchronous reset (`rst_n` low) loads f0 code 31, Q code 7, band-pass and gain code 2 (0 dB).

| Port | Direction | Function |
|---|---|---|
| clk | input | register clock, 50 MHz or less |
| rst_n | input | asynchronous reset, active low |
| ld | input | load enable, sampled on the rising edge of clk |
| f0_in[6:0], q_in[4:0], mode_in[2:0], g_in[1:0] | input | codes, mode and gain code to load |
| f0[6:0], q[4:0], mode[2:0], g[1:0] | output | to the f0, Q, mode and gain pins of the filter |

| Register | Width | Reset value |
|---|---|---|
| f0 | 7 | 31 |
| q | 5 | 7 |
| mode | 3 | 1 (band-pass) |
| g | 2 | 2 (0 dB; codes 0 to 3 are -6, -3, 0 and +3 dB) |

The logic is synthesised and routed by the stock OpenROAD flow on sky130_fd_sc_hd (flow/config.mk, tools/flow.tcl) into 76 cells. At a 20 ns clock period with a 5% derate the worst setup slack is 13.4 ns and the worst hold slack is 0.26 ns over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, with no routing or antenna violation (bench `flow`). The routed netlist is typed out as kit transistor cells in cells/shiquad_ctrl_gates.spice, and the whole-circuit transient runs with it.

## Settling

After a 1 us supply ramp every OTA tail that the bench can reach is within 2% of its final value after 7.4 us at worst (bench `startup`, row bias_settle, the later of band-pass at f0 codes 31 and 8 and all-pass with all three gm1 and gm5 slices live), and the master current after 1.5 us.

With a 50 mV tone at 2 MHz on vin (1 MHz for the Q steps), a code, gain or mode change moves the tone at vout to within 2% of its new level within the times below (bench `settle`, extracted loop, row code_settle with a limit of 10 us, CI run of commit ee72226). doc/settling.md gives the bench's schedule and method. Steps that turn DAC bits or gm1 slices on are the slowest, because the gates of the newly enabled units are pulled down through their DAC rail.

| Step | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0 code 31 to 8 | 0.49 us | 0.92 us | 2.02 us |
| f0 code 8 to 31 | 2.71 us | 3.42 us | 4.00 us |
| f0 code 31 to 54 | 3.89 us | 4.41 us | 5.18 us |
| f0 code 54 to 31 | 2.31 us | 2.47 us | 2.23 us |
| f0 code 31 to 64 | 6.88 us | 7.13 us | 8.19 us |
| f0 code 64 to 31 | 3.38 us | 3.71 us | 2.91 us |
| band-pass to low-pass | 0.27 us | 0.28 us | 0.27 us |
| low-pass to band-pass | 0.24 us | 0.27 us | 0.24 us |
| band-pass to all-pass | 0.92 us | 1.01 us | 0.46 us |
| all-pass to band-pass | 0.77 us | 0.47 us | 1.75 us |
| gain code 2 to 3 | 0.25 us | 0.26 us | 0.24 us |
| gain code 3 to 1 | 0.29 us | 0.34 us | 0.27 us |
| gain code 1 to 0 | 0.28 us | 0.32 us | 0.26 us |
| gain code 0 to 2 | 0.24 us | 0.24 us | 0.24 us |
| Q code 7 to 15 | 5.81 us | 5.99 us | 5.11 us |
| Q code 15 to 16 | 8.39 us | 8.70 us | 7.55 us |
| Q code 16 to 15 | 7.16 us | 7.36 us | 6.16 us |

Wait 10.5 us after an f0 or Q code change and 2.1 us after a gain or mode change (the worst figure plus 20%) before you rely on the output.

A tone near f0 settles more slowly after an f0 step and after a change from all-pass to band-pass. With a 1 MHz tone, the 2.1 us wait fails for the change from all-pass to band-pass.

## Performance

Every row of the specification and of the project is listed below with its figure at each corner. The figures come from the CI run of commit ee72226 (`signoff run signoff/shiquad.toml`, console output in runs/signoff_shiquad.txt, figures read from the run folders of that run). "Extracted loop" means the whole filter with loop_core from its extracted layout (capacitance only) and every other block from its schematic with estimated wire loads. "Schematic" means a block on its own bench. Mismatch rows give the spread over 30 fixed-seed samples at tt. Stretch rows gate nothing. The row names are those of signoff/shiquad.limits.toml and signoff/shiquad.toml, where each row's exact definition is given.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| bp_f0_trimmed | >= 0.85 and <= 1.15 MHz | 1.003 | 0.9833 | 1.006 | extracted loop |
| bp_q_nominal | >= 0.85 and <= 1.2 | 1.012 | 1.008 | 1.018 | extracted loop |
| bs_notch | >= 20 dB | 44.65 | 69.46 | 37.08 | extracted loop |
| bs_notch_mismatch | >= 20 dB | 43.13 to 47.20 over 30 samples |  |  | extracted loop |
| lp_thd | <= -38 dBc | -48.15 | -40.20 | -48.77 | extracted loop |
| lp_noise | <= 150 uVrms | 100.4 | 86.28 | 120.4 | extracted loop |
| idd_nominal | <= 350 uA | 296.5 |  |  | extracted loop |
| model_f0_agreement | <= 3 % | 0.493 | 0.574 | 0.967 | model against extracted loop |
| tune_f0_low | <= 0.5 MHz (stretch) | 0.613 | 0.4434 | 0.8366 | model against extracted loop |
| tune_f0_high | >= 2 MHz (stretch) | 1.897 | 1.506 | 2.454 | model against extracted loop |
| tune_q_held | <= 10 % (stretch) | 0.568 | 0.719 | 0.527 | model against extracted loop |
| ap_delay_flat | <= 5 % (stretch) | 1.979 | 1.193 | 2.851 | model against extracted loop |
| bias_settle | <= 10 us | 6.831 | 7.378 | 6.37 | extracted loop |
| iv_phase_margin | >= 45 deg | 81.60 | 83.10 | 80.48 | extracted loop |
| function_typical | >= 5 | 5 |  |  | extracted loop, routed logic |
| function_corners | >= 5 | 5 | 5 | 5 | extracted loop |
| logic_bench | <= 0 | 0 |  |  | RTL, Icarus |
| logic_reset | <= 0 | 0 |  |  | RTL, Icarus |
| flow_setup_slack | >= 0 ns | 13.46 |  |  | routed netlist, OpenSTA |
| flow_hold_slack | >= 0 ns | 0.26 |  |  | routed netlist, OpenSTA |
| flow_violations | <= 0 | 0 |  |  | routed netlist, OpenSTA |
| bias_live | <= 2 % | 4e-06 | 2.9e-06 | 4.3e-07 | extracted loop |
| bias_current | >= 5 and <= 20 uA | 9.998 | 6.86 | 14.27 | extracted loop |
| code_settle | <= 10 us | 8.39 | 8.7 | 8.185 | extracted loop |
| ota_tail_margin | >= 50 mV | 199.6 | 94.19 | 302.1 | schematic |
| ota_rout | >= 1.5 MOhm | 1.67 | 1.537 | 1.76 | schematic |
| ota_phase | <= 1.2 deg | 0.1611 | 0.189 | 0.234 | schematic |
| ota_gm_rising | <= 0 | 0 | 0 | 0 | schematic |
| ota_noise | <= 27 nV/rtHz | 25.77 | 20.51 | 30.38 | schematic |
| vout_pole | >= 7 MHz | 13.89 | 11.68 | 16.49 | extracted loop |
| vout_pole_ratio | >= 5 | 6.439 | 7.125 | 5.829 | extracted loop |
| dac_f0_accuracy | <= 2 % | 0.05429 | 0.04431 | 0.1931 | schematic |
| dac_q_accuracy | <= 2 % | 0.2806 | 0.5029 | 0.3696 | schematic |
| dac_f0_monotone | <= 0 | 0 | 0 | 0 | schematic |
| dac_q_monotone | <= 0 | 0 | 0 | 0 | schematic |
| dac_f0_accuracy_mismatch | <= 2 % | 0.1946 to 0.7839 over 30 samples |  |  | schematic |
| dac_q_accuracy_mismatch | <= 2 % | 0.2218 to 0.7351 over 30 samples |  |  | schematic |
| dac_f0_monotone_mismatch | <= 0 | 0 to 0 over 30 samples |  |  | schematic |
| dac_q_monotone_mismatch | <= 0 | 0 to 0 over 30 samples |  |  | schematic |
| decoder_codes | >= 8 | 8 | 8 | 8 | schematic |
| function_q_codes | >= 5 | 3 (Q code 2), 5 (Q code 20) | 4 (Q code 2), 5 (Q code 20) | 2 (Q code 2), 5 (Q code 20) | extracted loop |
| gain_error | <= 0.5 dB | 0.5176 | no value, the bench ran past its 30 minutes | 0.6621 | extracted loop |
| bp_q_mismatch | >= 0.85 and <= 1.2 | 0.9777 to 1.036 over 30 samples |  |  | extracted loop |
| lp_offset | <= 20 mV | 0.5592 | 0.7321 | 0.6533 | extracted loop |
| lp_offset_mismatch | <= 20 mV | 0.1747 to 12.68 over 30 samples |  |  | extracted loop |
| idd_mismatch | <= 350 uA | 228.6 to 250.9 over 30 samples |  |  | extracted loop |
| f0_monotone | <= 0 | 0 | 0 | 0 | extracted loop |
| q_monotone | <= 0 | 0 | 0 | 0 | extracted loop |
| f0_q_shift | <= 0.3 % | 0.7196 | 0.6251 | 0.9801 | extracted loop |
| tune_f0_low_transistors | <= 0.5 MHz (stretch) | 0.6123 | 0.4389 | 0.8417 | extracted loop |
| tune_f0_high_transistors | >= 2 MHz (stretch) | 1.862 | 1.498 | 2.32 | extracted loop |
| tune_q_held_transistors | <= 10 % (stretch) | 0.822 | 0.972 | 0.808 | extracted loop |

loop_core on its own (signoff/loop_core.toml, runs/signoff_loop_core.txt) gives loop_q from 1.003 to 1.005 over the three corners on the extracted layout in the CI run of commit ee72226 (bench `loop`), with DRC clean and LVS matched.

## Noise

![Low-pass output noise](noise.png)

The plot above shows the low-pass output noise density (drawn by `make plots` before the gm1 slices, the gain code and the larger lead capacitors; it was not drawn again for this commit, and the tables give this commit's figures).

The low-pass output noise, integrated from 10 kHz to 5 MHz, is 100 uVrms at tt, 86 uVrms at ss_cold and 120 uVrms at ff_hot (bench `noise`, the worse of code 31 and the trimmed code, extracted loop, CI run of commit ee72226). The bench splits it by block and by the role of each OTA device:

| Share | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA3 | 61 uVrms | 53 uVrms | 73 uVrms |
| OTA4 (segment a, the only one live at Q code 7) | 53 uVrms | 48 uVrms | 64 uVrms |
| OTA2 | 45 uVrms | 36 uVrms | 55 uVrms |
| OTA1 (slice a) | 33 uVrms | 27 uVrms | 40 uVrms |
| source resistors of the bench | 20 uVrms | 18 uVrms | 22 uVrms |
| input pairs, all OTAs | 77 uVrms | 64 uVrms | 92 uVrms |
| NMOS mirrors | 42 uVrms | 37 uVrms | 53 uVrms |
| PMOS mirrors | 45 uVrms | 41 uVrms | 52 uVrms |

In low-pass mode OTA3's tap and OTA4 reach vout unfiltered up to the output pole, which is why they lead. ff_hot is the worst corner, because its trimmed code (9) runs the OTAs at about 0.7 of the nominal current.

## Dynamic range

The low-pass swing at which THD reaches -40 dBc at 200 kHz, set against the output noise at the nominal codes, gives the dynamic range. The figure of merit is P / (N f0 DR) with N = 2, f0 = 1 MHz and DR as a power ratio (bench `dr` by `make dr`, extracted loop, runs/dr.txt, on commit ee72226 with the circuit of the CI run; no row gates it).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| input swing at -40 dBc | 173 mVpp | 102 mVpp | 245 mVpp |
| output at that swing | 62.3 mVrms | 36.3 mVrms | 88.2 mVrms |
| output noise, 10 kHz to 5 MHz | 100.1 uVrms | 86.3 uVrms | 110.7 uVrms |
| dynamic range | 55.9 dB | 52.5 dB | 58.0 dB |
| supply power at the operating point | 439 uW | 263 uW | 700 uW |
| figure of merit | 0.57 fJ | 0.75 fJ | 0.55 fJ |


## Start-up

![OTA current at start-up](startup.png)

The plot above shows an OTA tail current after the supply ramp (drawn by `make plots` before the gm1 slices, the gain code and the larger lead capacitors; it was not drawn again for this commit, and the tables give this commit's figures).

## Behavioural model

model/shiquad.va is a Verilog-A model of the whole filter with the pins of `shiquad`, gain pins g_1 and g_0 included, compiled by OpenVAF. It writes the loop equations above with each OTA's transconductance as the EKV interpolation `gm(I) = 2 I / (n UT (1 + sqrt(1 + 4 I / Ispec)))`, and reads a code pin as a one above vdd/2.

gm1 is built from n1 = 1 + (q_3 or q_4) + q_4 live slices, which share the Q DAC current `Iq = If (code + 6)/13`, so the model writes `gm1 = n1 gm(Iq / n1)`. OTA5 has the same slices and is fed in all-pass only, so gm5 is zero in every other mode. OTA4's input pair has one segment on each live gm1 slice, so its pair transconductance is `gm4 = n1 gm(Iq / n1)`. Each tap delivers 2 gm of its OTA, and OTA4 closes the output loop through a feedback mirror of F/5 of gm4, so the gain H of every mode is

`H = 2 gm1 / ((F/5) gm4)`, which is `10 / F` with the drawn mirror ratios.

The low-pass gain at DC is -H, the high-pass gain at high frequency and the band-stop gain away from f0 are H, the all-pass magnitude is H, and the band-pass peak is Q H.

| Gain code (g_1 g_0) | F | H nominal |
|---|---|---|
| 0 | 20 | -6.02 dB |
| 1 | 14 | -2.92 dB |
| 2 (reset) | 10 | 0 dB |
| 3 | 7 | +3.10 dB |

The model also carries the DAC laws of each current copy, the out1 and out2 output resistances, the on-resistance of the tap switch, the excess phase as one pole per OTA, the capacitance that each live slice adds to v1 and vout, white and flicker input noise of each OTA, and a cubic term for the third harmonic. Noise and the cubic term follow each slice's own current, with the slices of an OTA in parallel.

### Fitting

The bench `model` (tools/model.tcl) fits every parameter at the corner that it runs, from block simulations at that corner:

| Block run | Deck | What the model takes from it |
|---|---|---|
| one OTA at 13 bias currents from 1 to 16 uA, then unbiased | benches/ota.sp | tail mirror ratio, n and Ispec (fitted from 1.4 to 8 uA, where the codes put the slices), out2 share, output resistances, excess-phase pole, white and flicker noise, HD3, and the terminal capacitances of a live and an off slice |
| bias and both DACs over every code | benches/dac.sp | reference current and the law of each current copy |
| OTA4 over gain codes 0 to 3 at 4 uA | benches/iv.sp | F/5 of each gain code, OTA4's output resistance and excess-phase pole, the capacitance at vout and the tap switch's on-resistance |
| one MIM unit | benches/mim.sp | unit capacitance |

In the OTA4 run, iv_converter sits on the ib1 node of the extracted loop_core, as in the filter, and F/5 is its feedback transconductance against OTA1's out1 on the same node. The fitted F/5 therefore also carries the mismatch between OTA4's tail and the drawn OTA1's, which moves it by +1.0% at ss_cold and -0.7% at ff_hot against an OTA on its schematic, and not at tt. C1 and C2 are 12 MIM units each plus the wiring that the extraction of loop_core adds to v1 and v2 and the OTAs' terminal capacitances. C1 is taken with the first gm1 slice live and the other two gm1 slices and the three OTA5 slices off, and the model adds the difference for each slice that the Q code or the all-pass mode turns on. The bench compiles the model in its run folder and simulates it beside the transistor filter.

### Agreement

The table gives the bench's figures from the CI run of commit ee72226. The transistor filter has the extracted loop and the other blocks on their schematics. The gains are those of the low-pass at f0/10, with f0 taken from the transistors at f0 code 31 and Q code 7. Noise and THD are those of the noise and THD decks at f0 code 31, and are information only.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0 at code 15, transistors / model | 0.819 / 0.817 MHz | 0.601 / 0.605 MHz | 1.107 / 1.098 MHz |
| f0 at code 31, transistors / model | 1.015 / 1.010 MHz | 0.760 / 0.761 MHz | 1.349 / 1.342 MHz |
| f0 at code 63, transistors / model | 1.348 / 1.345 MHz | 1.041 / 1.039 MHz | 1.747 / 1.764 MHz |
| worst f0 error (row model_f0_agreement, limit 3%) | 0.49% | 0.57% | 0.97% |
| Q at f0 code 31, transistors / model | 1.012 / 1.002 | 1.008 / 1.000 | 1.018 / 1.007 |
| LP gain at gain code 0, transistors / model (difference) | -6.072 / -6.071 dB (+0.001) | -6.264 / -6.239 dB (+0.024) | -6.005 / -5.996 dB (+0.009) |
| LP gain at gain code 1, transistors / model (difference) | -2.990 / -2.989 dB (+0.001) | -3.188 / -3.159 dB (+0.028) | -2.925 / -2.916 dB (+0.009) |
| LP gain at gain code 2, transistors / model (difference) | -0.054 / -0.054 dB (-0.001) | -0.260 / -0.233 dB (+0.026) | 0.017 / 0.026 dB (+0.009) |
| LP gain at gain code 3, transistors / model (difference) | 3.062 / 3.059 dB (-0.003) | 2.825 / 2.847 dB (+0.022) | 3.159 / 3.169 dB (+0.010) |
| worst gain difference at Q code 7 and at Q code 31 | 0.003, 0.007 dB | 0.028, 0.034 dB | 0.010, 0.047 dB |
| LP noise, transistors / model | 100 / 103 uVrms | 86 / 89 uVrms | 111 / 114 uVrms |
| LP THD, transistors / model | -48.3 / -52.9 dBc | -40.2 / -45.2 dBc | -53.5 / -63.5 dBc |
| fitted n, Ispec | 1.41, 7.99 uA | 1.69, 10.36 uA | 1.27, 7.37 uA |
| fitted F/5 at gain codes 0, 1, 2, 3 | 3.993, 2.797, 1.993, 1.390 | 4.035, 2.827, 2.016, 1.411 | 3.962, 2.777, 1.976, 1.374 |
| tap switch on-resistance | 1.45 kOhm | 8.72 kOhm | 0.86 kOhm |
| C1, C2 (12 MIM units, wiring, OTA terminals) | 21.86, 21.45 pF | 24.35, 23.93 pF | 19.53, 19.10 pF |

The model agrees with the transistors on f0, gain and noise, and reads Q about 1% low. It does not carry the MOS capacitors on vout that gm1 slices b and c switch in, so its output pole reads high at Q codes 8 to 31. With the larger lead capacitors the OTA's phase turns into a small lead below about 1.4 uA of bias, which a pole cannot describe, so the excess-phase pole is fitted over the bias currents that still lag. The bench repeats the gain at Q code 31, where three slices and three OTA4 segments are live, and prints the worst difference there as gain_q31_err_db. The model gives 5 to 10 dB less THD than the transistors, because it carries only the input pair's cubic term, while the filter's distortion also comes from the mirrors and OTA4. Use the transistor figures for distortion.

A slip in the drawn loop shows up as a disagreement. With one C2 unit left out of the layout (the planted fault tests/faults/layout_c2_unit_missing.patch), the extracted filter's f0 rises by about 4%. A run of the bench with that patch applied at tt reported an f0 error of 4.5%, against the row's limit of 3%.

### Stretch figures

From the model alone the bench prints the stretch figures:

| Stretch figure | Target | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| lowest f0 with Q within 10% | 0.5 MHz or less | 0.613 MHz | 0.443 MHz | 0.837 MHz |
| highest f0 with Q within 10% | 2 MHz or more | 1.897 MHz | 1.506 MHz | 2.454 MHz |
| Q deviation over 0.5 to 2 MHz | 10% or less | 0.57% | 0.72% | 0.53% |
| all-pass delay deviation to f0/2 at Q about 0.58 (Q code 15 at every corner) | 5% or less | 1.98% | 1.19% | 2.85% |

The all-pass group delay is flat within 2.9% up to f0/2. No corner spans the whole of 0.5 to 2 MHz.

### Using the model

To use the model in your own ngspice deck, compile it with `make model` and load it before the circuit:

```
.control
pre_osdi build/model/shiquad.osdi
.endc
.model shiquad_fit shiquad (iref=9.99u n=1.41 ispec=7.99u fb_ratio_2=1.993 ...)
nfilter vin vref vout f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0 q_4 q_3 q_2 q_1 q_0 mode_2 mode_1 mode_0 g_1 g_0 vdd vss shiquad_fit
```

The bench writes the fitted model card of each corner to shiquad_model.spice in its run folder.

## Layout

loop_core (OTA1's first slice, OTA2 and OTA3 with C1 and C2) is drawn by one Magic script, layout/loop_core.tcl, from the PDK's device generators. C1 and C2 are interleaved columns of 12 MIM units each with a ring of dummy units, and each OTA's input pair and mirrors are common-centroid quads inside their own guard ring. The cell measures 347.0 um by 249.0 um (86,397 um2), is clean in DRC (KLayout and Magic), and matches its schematic in LVS with 105 devices (`signoff run signoff/loop_core.toml`, CI run of commit ee72226). Its extraction (capacitance only) replaces the schematic in every whole-filter bench. The other two gm1 slices, OTA4, OTA5, the selector, the decoders, the bias and the DACs are not drawn yet and are simulated from their schematics with estimated wire loads.

Magic's extraction counts metal 4 over metal 3 across each MIM unit, 74.2 fF beside each 1.69 pF unit (`make mim`, runs/mim_unit.txt), which the capm plate shields in silicon. It puts about 0.89 pF on each of v1 and v2 and lowers the extracted loop's f0 by 4.9% against its schematic at tt. Every extracted figure that depends on C1 and C2 carries it: the untrimmed f0, the trim codes, and the model's fitted C1 and C2. The trimmed f0 holds its limits either way, since trim absorbs it.

![loop_core layout](loop_core.png)

## Open items

Every binding row of the specification is met at every corner, and so are the model's agreement, the logic and the flow. The sign-off ends SIGNOFF OPEN, not SIGNOFF PASS, because the items below are still open. Each stands in signoff/pending with its best figure, and the attempts are in doc/failures.md.

| Item | Figure | Target | Status |
|---|---|---|---|
| OTA input noise at 1 MHz (ota_noise) | 30.4 nV/rtHz at ff_hot (schematic) | 27 nV/rtHz | out of reach after three attempts; a W/L 16 pair reaches 26.7 but leaves no trim code at ff_hot. The filter's output noise, which this budget serves, is met at every corner |
| f0 across the Q codes (f0_q_shift) | 0.98% at ff_hot, 0.72% at tt, 0.63% at ss_cold | 0.3% | two attempts; gm1's excess phase and the output resistance on v2 both move w0 with gm1 |
| Gain against its law (gain_error) | 0.52 dB at tt, 0.66 dB at ff_hot; no value at ss_cold, where the bench ran past its 30 minutes with other runs on the machine | 0.5 dB | two attempts; the high-pass at 2.5 f0 and the all-pass at the top f0 codes, where the output pole and the integrators' excess phase act |
| Mode shapes at Q code 2 (function_q_codes) | 3 of 5 at tt, 4 at ss_cold, 2 at ff_hot | 5 modes | the output pole follows gm1 / H, which the gain law ties to 1/Q |
| LP offset in mismatch beyond tt | 12.7 mV worst of 30 at tt in this run; with earlier draws of an earlier circuit ss_cold gave 20.7 mV and a second draw at tt 21.3 mV | 20 mV | the row holds at tt on the fixed seed; one attempt on the PMOS mirror area |
| out1 resistance at ss with low R and C | 1.38 MOhm (schematic, earlier run) | 1.5 MOhm | one attempt (1.53 MOhm) widened the offset spread and was not adopted |
| Q DAC at f0 code 127 at ff, 85 C, 1.62 V | 20.6% below its law at Q code 31 | none | one attempt (0.23%) slowed the Q path past 10 us and was not adopted |
| MIM units in Magic's extraction (tool) | 74.2 fF beside each unit, f0 4.9% low | none | the extraction tool's plane order; the design is not changed for it |

The stretch rows ask for an f0 span of 0.5 to 2 MHz with Q held within 10%. The transistors reach 0.61 to 1.86 MHz at tt, 0.44 to 1.50 MHz at ss_cold and 0.84 to 2.32 MHz at ff_hot (bench `tune`), and the model nearly the same, because the top code is held below the current where the OTA's gm stops rising at ff, 85 C and 1.62 V. These rows gate nothing, and the span is the next step of the plan.

The fourth-order cascade of two sections and the automatic f0 tuning against a reference clock are not built yet, and are listed in signoff/pending.
