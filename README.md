# Shiquad

Shiquad is a tunable second-order OTA-C filter IP on SKY130 (sky130A) for the baseband channel of a low-IF receiver. Its band-pass centre sits at 1 MHz after a one-time trim and holds within 15% from -40 C to 85 C and from 1.62 V to 1.98 V, and the same core gives low-pass, high-pass, band-stop and all-pass responses. Pins set the f0 code (7 bits), the Q code (5 bits), the gain code (2 bits, -6 to +3 dB) and the mode (3 bits), and a small register block (shiquad_ctrl) holds them. The circuit carries the multiple-mode biquad of Kawakami, Tsukutani, Yabuki and Sumi ("Electronically tunable multiple-mode biquadratic circuit employing OTAs and grounded capacitors", sections 3 to 5) to a single 1.8 V supply: dual-output OTAs and two grounded 20 pF MIM capacitors form a lossless and a lossy integrator in one loop, the OTAs' second outputs are summed at vout by a current-to-voltage OTA, and a constant-gm reference on a poly resistor sets every OTA current, so f0 tracks 1/(RC).

Shiquad adds to the published circuit OTA5, a replica of gm1 on the band-pass node, so that the all-pass holds at every Q code, and builds gm1 and gm5 from up to three OTA slices switched in by the Q code, so that no OTA runs beyond the current where its gm stops rising.

## Block diagram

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
  vref (vdd/2 through 10 kOhm) --+-- 50 pF MOS capacitor inside
```

## Results

The table gives every row of the specification and of the project with its limit and the worst figure over the three corners (tt; ss_cold at 1.62 V and -40 C; ff_hot at 1.98 V and 85 C), from the CI run of commit ee72226 (`signoff run signoff/shiquad.toml`, kept in runs/signoff_shiquad.txt). "Extracted loop" means the whole filter with loop_core from its extracted layout (capacitance only) and every other block from its schematic with estimated wire loads, and "schematic" a block on its own bench. Mismatch rows give the worst of 30 fixed-seed samples at tt. Stretch rows gate nothing. Every row still missed stands in signoff/pending with its reason, so `signoff run signoff/shiquad.toml` ends SIGNOFF OPEN. `signoff run signoff/loop_core.toml` ends SIGNOFF PASS: DRC clean, LVS matched and loop_q met on the extracted layout. doc/datasheet.md gives the figures at every corner and the user guide.

| Row | Limit | Worst figure | Corner | View |
|---|---|---|---|---|
| bp_f0_trimmed | >= 0.85 and <= 1.15 MHz | 0.9833 | ss_cold | extracted loop |
| bp_q_nominal | >= 0.85 and <= 1.2 | 1.008 | ss_cold | extracted loop |
| bs_notch | >= 20 dB | 37.08 | ff_hot | extracted loop |
| bs_notch_mismatch | >= 20 dB | 43.13 | tt, sample 9 | extracted loop |
| lp_thd | <= -38 dBc | -40.20 | ss_cold | extracted loop |
| lp_noise | <= 150 uVrms | 120.4 | ff_hot | extracted loop |
| idd_nominal | <= 350 uA | 296.5 | tt | extracted loop |
| model_f0_agreement | <= 3 % | 0.967 | ff_hot | model against extracted loop |
| tune_f0_low | <= 0.5 MHz (stretch) | 0.8366 | ff_hot | model against extracted loop |
| tune_f0_high | >= 2 MHz (stretch) | 1.506 | ss_cold | model against extracted loop |
| tune_q_held | <= 10 % (stretch) | 0.719 | ss_cold | model against extracted loop |
| ap_delay_flat | <= 5 % (stretch) | 2.851 | ff_hot | model against extracted loop |
| bias_settle | <= 10 us | 7.378 | ss_cold | extracted loop |
| iv_phase_margin | >= 45 deg | 80.48 | ff_hot | extracted loop |
| function_typical | >= 5 | 5 | tt | extracted loop, routed logic |
| function_corners | >= 5 | 5 | tt | extracted loop |
| logic_bench | <= 0 | 0 | tt | RTL, Icarus |
| logic_reset | <= 0 | 0 | tt | RTL, Icarus |
| flow_setup_slack | >= 0 ns | 13.46 | tt | routed netlist, OpenSTA |
| flow_hold_slack | >= 0 ns | 0.26 | tt | routed netlist, OpenSTA |
| flow_violations | <= 0 | 0 | tt | routed netlist, OpenSTA |
| bias_live | <= 2 % | 4e-06 | tt | extracted loop |
| bias_current | >= 5 and <= 20 uA | 6.86 | ss_cold | extracted loop |
| code_settle | <= 10 us | 8.7 | ss_cold | extracted loop |
| ota_tail_margin | >= 50 mV | 94.19 | ss_cold | schematic |
| ota_rout | >= 1.5 MOhm | 1.537 | ss_cold | schematic |
| ota_phase | <= 1.2 deg | 0.234 | ff_hot | schematic |
| ota_gm_rising | <= 0 | 0 | tt | schematic |
| ota_noise | <= 27 nV/rtHz | 30.38 | ff_hot | schematic (listed in signoff/pending) |
| vout_pole | >= 7 MHz | 11.68 | ss_cold | extracted loop |
| vout_pole_ratio | >= 5 | 5.829 | ff_hot | extracted loop |
| dac_f0_accuracy | <= 2 % | 0.1931 | ff_hot | schematic |
| dac_q_accuracy | <= 2 % | 0.5029 | ss_cold | schematic |
| dac_f0_monotone | <= 0 | 0 | tt | schematic |
| dac_q_monotone | <= 0 | 0 | tt | schematic |
| dac_f0_accuracy_mismatch | <= 2 % | 0.7839 | tt, sample 2 | schematic |
| dac_q_accuracy_mismatch | <= 2 % | 0.7351 | tt, sample 22 | schematic |
| dac_f0_monotone_mismatch | <= 0 | 0 | tt, sample 1 | schematic |
| dac_q_monotone_mismatch | <= 0 | 0 | tt, sample 1 | schematic |
| decoder_codes | >= 8 | 8 | tt | schematic |
| function_q_codes | >= 5 | 2 | ff_hot, qcode 2 | extracted loop (listed in signoff/pending) |
| gain_error | <= 0.5 dB | 0.6621 (ss_cold gave no value within 30 minutes) | ff_hot | extracted loop (listed in signoff/pending) |
| bp_q_mismatch | >= 0.85 and <= 1.2 | 0.9777 | tt, sample 3 | extracted loop |
| lp_offset | <= 20 mV | 0.7321 | ss_cold | extracted loop |
| lp_offset_mismatch | <= 20 mV | 12.68 | tt, sample 29 | extracted loop |
| idd_mismatch | <= 350 uA | 250.9 | tt, sample 13 | extracted loop |
| f0_monotone | <= 0 | 0 | tt | extracted loop |
| q_monotone | <= 0 | 0 | tt | extracted loop |
| f0_q_shift | <= 0.3 % | 0.9801 | ff_hot | extracted loop (listed in signoff/pending) |
| tune_f0_low_transistors | <= 0.5 MHz (stretch) | 0.8417 | ff_hot | extracted loop |
| tune_f0_high_transistors | >= 2 MHz (stretch) | 1.498 | ss_cold | extracted loop |
| tune_q_held_transistors | <= 10 % (stretch) | 0.972 | ss_cold | extracted loop |

## Running it

You need ngspice 45, Tcl 8.6 with tcltest, Magic, KLayout with its Python module (for `make plot`), OpenVAF (the model), Icarus Verilog (the logic benches), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the logic's flow), gnuplot (for `make plots` only), the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification's limits. Only the last line `SIGNOFF PASS` of a `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. CI (.ci/run) installs make, Tcl and Icarus Verilog from Debian where they are missing and expects the rest on the machine.

| Command | What it does |
|---|---|
| `make` | draws the layout if it is missing, then runs the whole-circuit transient at the typical corner, with the codes loaded by the routed control logic, and prints the gain of each mode |
| `make test` | runs the Tcl unit tests, builds the model and the layout if they are missing, and runs `signoff run` on every configuration in signoff/ |
| `make model` | compiles model/shiquad.va into build/model/shiquad.osdi |
| `make layout` | draws loop_core with Magic into build/layout/loop_core.gds |
| `make logic` | runs the control-logic testbench and its reset test in Icarus |
| `make flow` | takes the control logic through the OpenROAD flow into build/flow and times it |
| `make gates` | types the routed control logic out as cells/shiquad_ctrl_gates.spice, after `make flow` |
| `make corners` | every analog bench at every corner, recorded in runs/corners.txt |
| `make dr` | the low-pass swing at -40 dBc, the dynamic range and the figure of merit at the three corners, recorded in runs/dr.txt |
| `make settle` | tone settling after f0, Q, gain and mode steps at the three corners, recorded in runs/settle.txt |
| `make review` | the runs that cover the design review's findings, recorded in runs/review.txt |
| `make crossings` | the block benches at the crossings of passives against transistors (crossings/crossings.toml) and of supply against temperature, recorded in runs/crossings.txt |
| `make mim` | extracts one MIM unit alone and compares the band-pass f0 of the extracted loop with its schematic at the typical corner, recorded in runs/mim_unit.txt |
| `make ota-drawn` | the OTA's phase from its extracted layout and from its schematic, recorded in runs/ota_drawn.txt |
| `make plot` | draws doc/loop_core.png from the layout |
| `make plots` | draws the datasheet's plots under doc/ from simulation (needs gnuplot) |
| `make dacs` | writes the DAC netlists from tools/gen_dacs.tcl |
| `signoff sim signoff/shiquad.toml BENCH --corner tt` | one bench at one corner while you work |

The analog benches are plain ngspice decks in benches/. `trim`, `noise`, `thd`, `dr`, `tune` and `model` are Tcl command benches (tools/) that build their decks from the same benches, and `logic` and `flow` run Icarus and the OpenROAD flow. Every bench prints its figures as `name = number`. The Tcl tools, the fits and the generators are tested by tests/all.tcl.

The design review of the plan, with the run that covers each finding, is in doc/design_review.rst, and the design failures met on the way are in doc/failures.md.
