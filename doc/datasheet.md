# Shiquad datasheet

Shiquad is a tunable second-order OTA-C filter for the baseband channel of a low-IF receiver on SKY130. Three dual-output OTAs and two grounded 20 pF MIM capacitors form a lossless and a lossy integrator in one loop. The loop is centred at 1 MHz when the f0 code is trimmed, and its Q is set by a second code. Each OTA also drives a second output at twice its transconductance. A current-to-voltage OTA sums the selected taps at vout, so one core gives low-pass, band-pass, high-pass, band-stop and all-pass responses. A constant-gm reference on a poly resistor sets every OTA current through two current DACs, so f0 tracks 1/(RC) and the trim holds over temperature and supply.

The circuit is the multiple-mode biquad of Kawakami, Tsukutani, Yabuki and Sumi ("Electronically tunable multiple-mode biquadratic circuit employing OTAs and grounded capacitors", sections 3 to 5), carried to a 1.8 V CMOS process.

```
                  C1 20p               C2 20p
  vin --1k--+        |                    |
            |  +----+| v1 (BP)    +----+  | v2 (LP)   +----+
            +->|OTA1|+----------->|OTA2|--+---------->|OTA3|--+ out1: -gm3 v2 into v1
               +----+|            +----+              +----+  |
                |t1  +<-------------------------------------- +
                |    |  +----+     |t2                 |t3          loop_core (drawn)
                |    +->|OTA5| t5  |                   |
                |       +----+     |                   |
                v         v        v                   v
          tap_selector: one transmission gate per tap, unselected taps parked at vss
                +---------+--------+-------------------+--> vout --+-- 2 pF load
                                                        ^           |
                                      OTA4 (2 gm, unity feedback) <-+
  bias_cgm --10 uA--> dac_f0 (7 bit) --If--> OTA2, OTA3, OTA4 ; --> dac_q (5 bit) --Iq--> OTA1, OTA5
  mode[2:0] --> mode_decoder --> tap switches          shiquad_ctrl (registers) --> codes and mode
```

With every voltage taken about vref, the loop obeys `s C1 v1 = gm1 (vin - v1) - gm3 v2` and `s C2 v2 = gm2 v1`, so

`w0 = sqrt(gm2 gm3 / (C1 C2))` and `Q = sqrt(C1 gm2 gm3 / C2) / gm1`.

gm2 and gm3 follow the f0 code, and gm1 follows the product of the f0 and Q codes, so the two codes tune f0 and Q independently.

## Changes from the published circuit

| Change | Reason |
|---|---|
| One 1.8 V supply, signals about a mid-rail reference vref that you feed from vdd/2 through 10 kOhm, decoupled inside by 50 pF | the published circuit runs from +/-1.8 V, which this process does not allow |
| Cascoded OTA outputs | finite output resistance fills the band-stop notch (residual about 3 / (gm1 ro)) and shifts Q |
| Resistor-defined constant-gm bias | gm then tracks 1/R rather than mobility, so f0 tracks 1/(RC) and one trim code per part holds from -40 C to 85 C |
| OTA5, a replica of OTA1 on the band-pass node | the published all-pass (t1 - t2) needs gm2 = gm1 and so holds at Q = 1 only; t1 + t5 is an all-pass at every Q and f0 code |
| OTA4 closes the output loop through its 2 gm output | puts the output pole near 16 to 23 MHz, far enough above f0 that the band-pass peak moves by less than 1% |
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
| vdd, vss | supply | 1.62 V to 1.98 V |

The code and mode pins are static CMOS inputs. A one is any level above vdd/2. In the product they are driven by shiquad_ctrl (below), and the benches drive them through sky130_fd_sc_hd__inv_1 inverters.

## Modes

| Mode code | Response | Taps summed at vout | Gain at nominal codes |
|---|---|---|---|
| 0 | low-pass | t3 | -1 at DC (inverting) |
| 1, 5, 6, 7 | band-pass | t2 | +1 at f0 for every Q code |
| 2 | high-pass | t1 + t3 | +1 at high frequency |
| 3 | band-stop | t1 | +1 away from f0, notch at f0 |
| 4 | all-pass | t1 + t5 | magnitude 1 at every Q code |

![Mode responses](modes.png)

## Tuning

The f0 DAC sets the current of OTA2, OTA3 and OTA4 to `If = Iref (code + 33)/160`, which is 4.0 uA at code 31 from the 10 uA reference. The Q DAC sets the current of OTA1 and OTA5 to `Iq = If (code + 6)/13`, which equals If at Q code 7. f0 rises at every f0 code step and Q falls at every Q code step at every corner (bench `tune`, rows f0_monotone and q_monotone), so a tuning loop can search the codes.

| Corner | f0 at code 0 | f0 at code 31 | f0 at code 127 | Q at Q codes 0, 7, 31 |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.62 MHz | 1.02 MHz | 1.87 MHz | 1.87, 1.02, 0.51 |
| ss_cold, 1.62 V, -40 C | 0.44 MHz | 0.76 MHz | 1.51 MHz | 1.95, 1.01, 0.47 |
| ff_hot, 1.98 V, 85 C | 0.85 MHz | 1.36 MHz | 2.34 MHz | 1.82, 1.02, 0.56 |

These figures come from the bench `tune` on the extracted loop, run by `make plots` on the final design. Q stays within 1.1% of its code-31 value over the f0 codes whose f0 lies from 0.5 to 2 MHz.

![f0 and Q by code](tuning.png)

## Trim

The passives spread f0 at code 31 from 0.76 MHz (ss_cold) to 1.36 MHz (ff_hot). Trim each part once, at 27 C and 1.8 V:

1. Set the Q code to 7 and the mode to band-pass.
2. Find the f0 code whose band-pass peak lies nearest 1 MHz. Because f0 rises at every code step, a binary search over 0 to 127 finds it in seven steps.
3. Store that code and write it to shiquad_ctrl after every reset, since a reset loads code 31.

The bench `trim` does this search on the extracted loop and then holds the code at the corner's own temperature and supply. It finds code 29 at tt, 55 at ss_cold and 9 at ff_hot, with f0 from 0.980 MHz to 1.013 MHz after trim (CI run of the final commit).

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

After a 1 us supply ramp the OTA currents are within 2% of their final value after 4.8 us at worst (ss_cold, bench `startup`, master current 1.5 us). A mode change settles within 0.3 us, which is the resolution of the measurement. A change of the f0 code waits for the bias currents, not for the filter. The tone at vout is within 2% of its final level 7.4 us after the code pins switch at worst (code 31 to 54 at ss_cold, bench `settle` by `make settle`, extracted loop, runs/settle.txt). Steps that turn f0 bits on are the slowest, because the gates of the newly enabled DAC units must be pulled down through the DAC rail.

| Step | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0 code 31 to 8 | 4.2 us | 4.3 us | 3.5 us |
| f0 code 8 to 31 | 5.9 us | 6.3 us | 5.2 us |
| f0 code 31 to 54 | 7.2 us | 7.4 us | 6.6 us |
| f0 code 54 to 31 | 3.4 us | 4.2 us | 2.7 us |
| band-pass to low-pass | 0.27 us | 0.27 us | 0.26 us |
| low-pass to band-pass | 0.26 us | 0.27 us | 0.25 us |

Wait at least 8 us after a code change and 0.5 us after a mode change before you rely on the output.

## Performance

Every row of the specification and of the project is listed below with its figure at each corner. The figures come from the CI run of the final commit (`signoff run signoff/shiquad.toml`, console output in runs/signoff_shiquad.txt). "Extracted loop" means the whole filter with loop_core from its extracted layout (capacitance only) and every other block from its schematic with estimated wire loads. "Schematic" means a block on its own bench. Mismatch rows give the spread over 30 fixed-seed samples at tt. Stretch rows gate nothing. The row names are those of signoff/shiquad.limits.toml and signoff/shiquad.toml, where each row's exact definition is given.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| bp_f0_trimmed | >= 0.85 and <= 1.15 MHz | 0.997 | 0.98 | 1.013 | extracted loop |
| bp_q_nominal | >= 0.85 and <= 1.2 | 1.018 | 1.013 | 1.025 | extracted loop |
| bs_notch | >= 20 dB | 35.05 | 39.76 | 31.42 | extracted loop |
| bs_notch_mismatch | >= 20 dB | 34.19 to 36.05 over 30 samples |  |  | extracted loop |
| lp_thd | <= -38 dBc | -46.45 | -39.32 | -47.34 | extracted loop |
| lp_noise | <= 150 uVrms | 101.1 | 87.16 | 120.4 | extracted loop |
| idd_nominal | <= 350 uA | 310.2 |  |  | extracted loop |
| model_f0_agreement | <= 3 % | 0.552 | 0.296 | 0.873 | model against extracted loop |
| tune_f0_low | <= 0.5 MHz (stretch) | 0.615 | 0.444 | 0.842 | model against extracted loop |
| tune_f0_high | >= 2 MHz (stretch) | 1.904 | 1.512 | 2.456 | model against extracted loop |
| tune_q_held | <= 10 % (stretch) | 0.861 | 1.085 | 0.693 | model against extracted loop |
| ap_delay_flat | <= 5 % (stretch) | 2.212 | 2.151 | 2.479 | model against extracted loop |
| bias_settle | <= 10 us | 3.887 | 4.761 | 3.087 | extracted loop |
| iv_phase_margin | >= 45 deg | 83.13 | 84.43 | 81.31 | extracted loop |
| function_typical | >= 5 | 5.000 |  |  | extracted loop, routed logic |
| function_corners | >= 5 | 5.000 | 5.000 | 5.000 | extracted loop |
| logic_bench | <= 0 | 0 |  |  | RTL, Icarus |
| logic_reset | <= 0 | 0 |  |  | RTL, Icarus |
| flow_setup_slack | >= 0 ns | 13.44 |  |  | routed netlist, OpenSTA |
| flow_hold_slack | >= 0 ns | 0.258 |  |  | routed netlist, OpenSTA |
| flow_violations | <= 0 | 0 |  |  | routed netlist, OpenSTA |
| bias_live | <= 2 % | 1e-05 | 2.92e-05 | 1.25e-14 | extracted loop |
| bias_current | >= 5 and <= 20 uA | 9.998 | 6.860 | 14.27 | extracted loop |
| ota_tail_margin | >= 50 mV | 199.6 | 94.19 | 302.1 | schematic |
| ota_rout | >= 1.5 MOhm | 1.670 | 1.537 | 1.760 | schematic |
| ota_phase | <= 1.2 deg | 0.58 | 0.541 | 0.666 | schematic |
| ota_gm_rising | <= 0 | 0 | 0 | 0 | schematic |
| ota_noise | <= 27 nV/rtHz | 25.77 | 20.51 | 30.38 | schematic |
| vout_pole | >= 7 MHz | 19.22 | 16.17 | 22.71 | extracted loop |
| dac_f0_accuracy | <= 2 % | 0.0543 | 0.0443 | 0.193 | schematic |
| dac_q_accuracy | <= 2 % | 0.0438 | 0.143 | 0.167 | schematic |
| dac_f0_monotone | <= 0 | 0 | 0 | 0 | schematic |
| dac_q_monotone | <= 0 | 0 | 0 | 0 | schematic |
| dac_f0_accuracy_mismatch | <= 2 % | 0.2 to 0.784 over 30 samples |  |  | schematic |
| dac_q_accuracy_mismatch | <= 2 % | 0.116 to 0.787 over 30 samples |  |  | schematic |
| dac_f0_monotone_mismatch | <= 0 | 0 to 0 over 30 samples |  |  | schematic |
| dac_q_monotone_mismatch | <= 0 | 0 to 0 over 30 samples |  |  | schematic |
| decoder_codes | >= 8 | 8.000 | 8.000 | 8.000 | schematic |
| function_q_codes | >= 5 | 5.000 (qcode=2), 5.000 (qcode=20) | 5.000 (qcode=2), 5.000 (qcode=20) | 5.000 (qcode=2), 5.000 (qcode=20) | extracted loop |
| bp_q_mismatch | >= 0.85 and <= 1.2 | 0.953 to 1.053 over 30 samples |  |  | extracted loop |
| lp_offset | <= 20 mV | 0.887 | 0.568 | 1.126 | extracted loop |
| lp_offset_mismatch | <= 20 mV | 0.345 to 14.83 over 30 samples |  |  | extracted loop |
| idd_mismatch | <= 350 uA | 297.8 to 321.4 over 30 samples |  |  | extracted loop |
| f0_monotone | <= 0 | 0 | 0 | 0 | extracted loop |
| q_monotone | <= 0 | 0 | 0 | 0 | extracted loop |
| tune_f0_low_transistors | <= 0.5 MHz (stretch) | 0.616 | 0.441 | 0.848 | extracted loop |
| tune_f0_high_transistors | >= 2 MHz (stretch) | 1.872 | 1.505 | 2.335 | extracted loop |
| tune_q_held_transistors | <= 10 % (stretch) | 0.815 | 1.057 | 0.807 | extracted loop |

loop_core on its own (signoff/loop_core.toml, runs/signoff_loop_core.txt) gives loop_q from 1.011 to 1.015 over the three corners on the extracted layout in the same CI run (bench `loop`), with DRC clean and LVS matched.

## Noise

![Low-pass output noise](noise.png)

The low-pass output noise, integrated from 10 kHz to 5 MHz, is 101 uVrms at tt, 87 uVrms at ss_cold and 120 uVrms at ff_hot (bench `noise`, the worse of code 31 and the trimmed code, extracted loop, CI run of the final commit). The bench splits it by block and by the role of each OTA device:

| Share | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA3 | 61 uVrms | 53 uVrms | 73 uVrms |
| OTA4 | 54 uVrms | 49 uVrms | 64 uVrms |
| OTA2 | 45 uVrms | 36 uVrms | 54 uVrms |
| OTA1 | 34 uVrms | 27 uVrms | 40 uVrms |
| source resistors of the bench | 20 uVrms | 18 uVrms | 22 uVrms |
| input pairs, all OTAs | 77 uVrms | 64 uVrms | 92 uVrms |
| NMOS mirrors | 42 uVrms | 38 uVrms | 53 uVrms |
| PMOS mirrors | 45 uVrms | 42 uVrms | 52 uVrms |

In low-pass mode OTA3's tap and OTA4 reach vout unfiltered up to the output pole, which is why they lead. ff_hot is the worst corner, because its trimmed code (9) runs the OTAs at about 0.7 of the nominal current.

## Start-up

![OTA current at start-up](startup.png)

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

The table gives the bench's figures from `signoff sim signoff/shiquad.toml model --corner CORNER` on the final commit, one corner at a time. The transistor filter has the extracted loop and the other blocks on their schematics. The gains are those of the low-pass at f0/10, with f0 taken from the transistors at f0 code 31 and Q code 7. Noise and THD are those of the noise and THD decks at f0 code 31, and are information only.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0 at code 15, transistors / model | 0.822 / 0.819 MHz | 0.603 / 0.606 MHz | 1.110 / 1.101 MHz |
| f0 at code 31, transistors / model | 1.018 / 1.012 MHz | 0.762 / 0.763 MHz | 1.353 / 1.345 MHz |
| f0 at code 63, transistors / model | 1.352 / 1.347 MHz | 1.044 / 1.041 MHz | 1.752 / 1.764 MHz |
| worst f0 error (row model_f0_agreement, limit 3%) | 0.52% | 0.58% | 0.85% |
| Q at f0 code 31, transistors / model | 1.018 / 1.009 | 1.014 / 1.007 | 1.026 / 1.014 |
| LP gain at gain code 0, transistors / model (difference) | -6.071 / -6.070 dB (+0.001) | -6.263 / -6.239 dB (+0.024) | -6.005 / -5.995 dB (+0.009) |
| LP gain at gain code 1, transistors / model (difference) | -2.989 / -2.988 dB (+0.001) | -3.187 / -3.159 dB (+0.028) | -2.924 / -2.916 dB (+0.009) |
| LP gain at gain code 2, transistors / model (difference) | -0.053 / -0.054 dB (-0.001) | -0.259 / -0.233 dB (+0.026) | 0.017 / 0.027 dB (+0.010) |
| LP gain at gain code 3, transistors / model (difference) | 3.062 / 3.059 dB (-0.003) | 2.825 / 2.847 dB (+0.022) | 3.159 / 3.169 dB (+0.010) |
| worst gain difference at Q code 7 and at Q code 31 | 0.003, 0.007 dB | 0.028, 0.034 dB | 0.010, 0.047 dB |
| LP noise, transistors / model | 100 / 103 uVrms | 87 / 89 uVrms | 111 / 113 uVrms |
| LP THD, transistors / model | -48.3 / -55.1 dBc | -40.2 / -45.0 dBc | -53.5 / -63.2 dBc |
| fitted n, Ispec | 1.41, 7.99 uA | 1.69, 10.36 uA | 1.27, 7.37 uA |
| fitted F/5 at gain codes 0, 1, 2, 3 | 3.993, 2.797, 1.993, 1.390 | 4.035, 2.827, 2.016, 1.411 | 3.962, 2.777, 1.976, 1.374 |
| tap switch on-resistance | 1.45 kOhm | 8.72 kOhm | 0.86 kOhm |
| C1, C2 (12 MIM units, wiring, OTA terminals) | 21.85, 21.44 pF | 24.35, 23.93 pF | 19.52, 19.09 pF |

The model agrees with the transistors on f0, gain and noise, and reads Q about 1% low. The bench repeats the gain at Q code 31, where three slices and three OTA4 segments are live, and prints the worst difference there as gain_q31_err_db. The model gives 5 to 11 dB less THD than the transistors, because it carries only the input pair's cubic term, while the filter's distortion also comes from the mirrors and OTA4. Use the transistor figures for distortion.

A slip in the drawn loop shows up as a disagreement. With one C2 unit left out of the layout (the planted fault tests/faults/layout_c2_unit_missing.patch), the extracted filter's f0 rises by about 4%. A run of the bench with that patch applied at tt reported an f0 error of 4.5%, against the row's limit of 3%.

### Stretch figures

From the model alone the bench prints the stretch figures:

| Stretch figure | Target | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| lowest f0 with Q within 10% | 0.5 MHz or less | 0.615 MHz | 0.444 MHz | 0.839 MHz |
| highest f0 with Q within 10% | 2 MHz or more | 1.896 MHz | 1.507 MHz | 2.443 MHz |
| Q deviation over 0.5 to 2 MHz | 10% or less | 0.61% | 0.72% | 0.52% |
| all-pass delay deviation to f0/2 at Q about 0.58 (Q code 15 at every corner) | 5% or less | 2.25% | 1.13% | 3.18% |

The all-pass group delay is flat within 3.2% up to f0/2. No corner spans the whole of 0.5 to 2 MHz.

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

loop_core (the three loop OTAs with C1 and C2) is drawn by one Magic script, layout/loop_core.tcl, from the PDK's device generators. C1 and C2 are interleaved columns of 12 MIM units each with a ring of dummy units, and each OTA's input pair and mirrors are common-centroid quads inside their own guard ring. The cell measures 341.4 um by 249.0 um (85,007 um2), is clean in DRC (KLayout and Magic), and matches its schematic in LVS. Its extraction (capacitance only) replaces the schematic in every whole-filter bench. OTA4, OTA5, the selector, the decoder, the bias and the DACs are not drawn yet and are simulated from their schematics with estimated wire loads.

![loop_core layout](loop_core.png)

## Open items

Every binding row of the specification is met at every corner, and so are the model's agreement, the logic and the flow. The sign-off ends SIGNOFF OPEN, not SIGNOFF PASS, because these items are still open. Each stands in signoff/pending with its best figure, and the attempts are in doc/failures.md.

| Item | Figure | Target | Status |
|---|---|---|---|
| OTA input noise at 1 MHz (ota_noise) | 30.4 nV/rtHz at ff_hot (schematic) | 27 | three attempts; a W/L 16 pair reaches 26.7 but leaves no trim code at ff_hot. The filter's output noise, which this budget serves, is met at every corner |
| LP THD against the revised plan's target | -39.3 dBc at ss_cold | -40 dBc | three attempts, none adopted; the specification's -38 dBc is met |
| LP offset in mismatch beyond tt | 20.7 mV at ss_cold, and 21.3 mV at tt with a second draw of 30 samples (before the DAC change) | 20 mV | the row holds at tt on the fixed seed (14.8 mV worst of 30); one attempt on the PMOS mirror area |
| out1 resistance at ss with low R and C | 1.38 MOhm (schematic) | 1.5 MOhm | one attempt (1.53 MOhm) widened the offset spread and was not adopted; the notch there is 33.8 dB |
| Q DAC at f0 code 127 at ff, 85 C, 1.62 V | 19% below its law | none | Q at that code is 1.058; no attempt yet |

The stretch rows ask for an f0 span of 0.5 to 2 MHz with Q held within 10%. The model reaches 0.62 to 1.90 MHz at tt, 0.44 to 1.51 MHz at ss_cold and 0.84 to 2.46 MHz at ff_hot, and the transistors nearly the same, because the top code is held below the current where the OTA's gm stops rising at ff, 85 C and 1.62 V. These rows gate nothing.

OTA4, OTA5, the selector, the decoder, the bias and the DACs are not drawn, so their wiring is estimated.
