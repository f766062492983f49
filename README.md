# Shiquad

Shiquad is a tunable second-order OTA-C filter on SKY130 (sky130A) for the baseband channel of a low-IF receiver. It carries the multiple-mode biquad of Kawakami, Tsukutani, Yabuki and Sumi ("Electronically tunable multiple-mode biquadratic circuit employing OTAs and grounded capacitors", sections 3 to 5) to a single 1.8 V supply. Three dual-output OTAs and two grounded 20 pF MIM capacitors form a lossless and a lossy integrator in one loop, centred at 1 MHz. Tap currents from the OTAs are summed by a current-to-voltage OTA, and a transmission-gate selector picks low-pass, band-pass, high-pass, band-stop or all-pass. A constant-gm reference on a poly resistor sets every OTA current, so f0 tracks 1/(RC), and two current DACs, built from one bank of matched PMOS units per output, set the f0 and Q codes from pins.

Shiquad adds one block to the published circuit: OTA5, a replica of gm1 on the band-pass node, so that the all-pass holds at every Q code and not only at Q = 1.

## Block diagram

```
                  C1 20p               C2 20p
  vin --1k--+        |                    |
            |  +----+| v1 (BP)    +----+  | v2 (LP)   +----+
            +->|OTA1|+----------->|OTA2|--+---------->|OTA3|--+ out1: -gm3 v2 into v1
               +----+|            +----+              +----+  |
                |t1  +<-------------------------------------- +
                |    |  +----+     |t2                 |t3          loop_core
                |    +->|OTA5| t5  |                   |
                |       +----+     |                   |
                v         v        v                   v
          tap_selector: one transmission gate per tap, unselected taps parked at vss
                +---------+--------+-------------------+--> vout --+-- 2 pF load
                                                        ^           |
                                      OTA4 (2 gm, unity feedback) <-+
  bias_cgm --10 uA--> dac_f0 (7 bit) --If--> OTA2, OTA3, OTA4 ; --> dac_q (5 bit) --Iq--> OTA1, OTA5
  mode[2:0] --> mode_decoder (sky130_fd_sc_hd cells) --> tap switches
  vref (vdd/2 through 10 kOhm) --+-- 50 pF MOS capacitor inside
```

## Results

doc/datasheet.md is the user guide. It gives the pins, modes, tuning laws, trim procedure, control interface, settling times and a table of every row at every corner with the run that made each figure. In every whole-filter bench the integrator loop, loop_core, is simulated from its extracted layout (capacitance only), and every other block from its schematic with estimated wire loads.

`signoff run signoff/shiquad.toml` ends SIGNOFF OPEN: every binding row of the specification and the model's agreement with the transistors are met at every corner, and what is still missed is listed in signoff/pending with its best figure. `signoff run signoff/loop_core.toml` ends SIGNOFF PASS (DRC, LVS and the loop's Q on the extracted layout). The stretch rows for a 0.5 to 2 MHz tuning span are printed unmet, because the top code is held below the current where the OTA's gm stops rising at ff, 85 C and 1.62 V.

## Running it

You need ngspice 45, Tcl 8.6 with tcltest, Magic, KLayout with its Python module (for `make plot`), OpenVAF (the model), Icarus Verilog (the logic benches), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the logic's flow), gnuplot (for `make plots` only), the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification's limits. Only the last line `SIGNOFF PASS` of a `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. CI (.ci/run) installs make, Tcl and Icarus Verilog from Debian where they are missing and expects the rest on the machine.

| Command | What it does |
|---|---|
| `make` | runs the whole-circuit transient at the typical corner, with the codes loaded by the routed control logic, and prints the gain of each mode |
| `make test` | runs the Tcl unit tests and `signoff run` on every configuration in signoff/ |
| `make model` | compiles model/shiquad.va into build/model/shiquad.osdi |
| `make layout` | draws loop_core with Magic into build/layout/loop_core.gds |
| `make logic` | runs the control-logic testbench and its reset test in Icarus |
| `make flow` | takes the control logic through the OpenROAD flow into build/flow and times it |
| `make gates` | types the routed control logic out as cells/shiquad_ctrl_gates.spice, after `make flow` |
| `make corners` | every analog bench at every corner, recorded in runs/corners.txt |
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
