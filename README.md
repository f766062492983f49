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

The figures below come from `make corners` (runs/corners.txt), `signoff run signoff/shiquad.toml` (supply current) and `signoff run signoff/loop_core.toml` (area, wiring capacitance). In every whole-filter bench the integrator loop, loop_core, is simulated from its extracted layout (capacitance only), and every other block is simulated from its schematic with estimated wire loads. The extracted column therefore holds the whole-filter figures, and the schematic column holds the figures of the blocks on their own benches. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Open items are listed in signoff/pending.

| Row | Limit | Worst, extracted loop | At | Status |
|---|---|---|---|---|
| Band-pass f0 after trim | 0.85 to 1.15 MHz | 0.971 MHz (0.971 to 1.008) | ss_cold | met |
| Band-pass Q, nominal codes | 0.85 to 1.20 | 1.031 (1.027 to 1.031) | ff_hot | met |
| Band-stop notch depth | at least 20 dB | 28.1 dB | ff_hot | met |
| Notch depth, 30 mismatch samples | at least 20 dB | 29.5 dB | tt | met |
| Low-pass THD, 100 mVpp at 200 kHz, worse code | at most -38 dBc | -39.5 dBc | ss_cold | met |
| Low-pass output noise, 10 kHz to 5 MHz, worse code | at most 150 uVrms | 121 uVrms (88 to 121) | ff_hot | met |
| Supply current, nominal codes | at most 350 uA | 312 uA | tt | met |
| Bias settling from a 1 us ramp (OTA4 tail) | at most 10 us | 5.7 us | ss_cold | met |
| I-V converter phase margin | at least 45 deg | 75.6 deg | ff_hot | met |
| Five mode shapes to 2 f0 (AC) | 5 | 5 | every corner | met |
| f0 rises at every f0 code, Q falls at every Q code | 0 wrong steps | 0 | every corner | met |
| Q, 30 mismatch samples | 0.85 to 1.20 | 1.003 to 1.099 | tt | met |
| LP output offset, 30 mismatch samples | at most 20 mV | 19.1 mV | tt | met |
| Model against transistors | at most 3% | not built | | pending |
| Control logic bench, reset and flow | | not built | | pending |

| Block figure | Limit | Worst, schematic | At |
|---|---|---|---|
| OTA gm at 4 uA | | 127 uS (127 to 155) | ff_hot |
| OTA out1 resistance | at least 1.5 MOhm | 1.54 MOhm | ss_cold |
| OTA excess phase at 1.3 MHz | at most 1.2 deg | 1.10 deg (1.51 deg on the extracted OTA, `make ota-drawn`, runs/ota_drawn.txt, pending) | ff_hot |
| OTA input noise at 1 MHz | at most 27 nV/rtHz | 30.4 nV/rtHz, missed, pending | ff_hot |
| f0 DAC error, every code | at most 2% | 1.32% (1.37% over 30 samples at tt) | ff_hot |
| Q DAC error, every code | at most 2% | 1.15% (1.14% over 30 samples at tt) | ss_cold |

At the nominal codes the untrimmed f0 is 1.03 MHz at tt and spreads with a sigma of 2.1% over 30 mismatch samples (0.99 to 1.07 MHz). The trimmed codes are 29 (tt), 54 (ss_cold) and 8 (ff_hot), inside the 0 to 127 range with room for three sigma of mismatch at either end. f0 tunes from 0.62 to 1.89 MHz by code at tt (0.44 to 1.50 MHz at ss_cold, 0.86 to 2.35 MHz at ff_hot). The span that every corner reaches, 0.86 to 1.50 MHz, is short of the 0.5 to 2 MHz stretch rows, because the top code is held below the current where the OTA's gm stops rising at ff, 85 C and 1.62 V.

loop_core is drawn by layout/loop_core.tcl on 82,900 um2 (332.9 um by 249.0 um), DRC clean in KLayout and Magic, and matches its schematic in LVS (99 devices). Its extraction adds 3,182 fF of wiring capacitance, of which about 1.1 pF sits on each of v1 and v2. The trim absorbs the f0 shift that it causes. doc/loop_core.png shows the layout.

## Pins and modes

| Pin | Direction | Function |
|---|---|---|
| vin | input | signal, biased at vdd/2 |
| vref | input | mid-rail reference, fed from vdd/2 through 10 kOhm and decoupled inside |
| vout | output | filter output around vref, for a load of 2 pF |
| f0_6 .. f0_0 | input | f0 code, If = Iref (code + 33) / 160 (4.0 uA at code 31 from the 10 uA reference), nominal 31 |
| q_4 .. q_0 | input | Q code, Iq = If (code + 6) / 13, nominal 7 (Q = 1), Q from 1.91 at code 0 to 0.51 at code 31 (tt) |
| mode_2 .. mode_0 | input | mode code |
| vdd, vss | supply | 1.62 V to 1.98 V |

| Mode code | Response | Taps summed at vout | Gain at nominal codes |
|---|---|---|---|
| 0 | low-pass | t3 | -1 at DC (inverting) |
| 1, 5, 6, 7 | band-pass | t2 | +1 at f0 |
| 2 | high-pass | t1 + t3 | +1 at high frequency |
| 3 | band-stop | t1 | +1 away from f0, notch at f0 |
| 4 | all-pass | t1 + t5 | magnitude 1 |

A mode change is a step that you wait out: the whole-circuit transient measures each mode 5 us after its edge. A code change must be waited out too. Its settling has not been simulated yet. After a 1 us supply ramp the OTA currents settle within 2% in 5.7 us at worst (ss_cold). The f0 code is trimmed once per part at 27 C and 1.8 V to bring the band-pass centre to 1 MHz, and is then held over temperature and supply.

## Running it

You need ngspice 45, Tcl 8.6 with tcltest, Magic and KLayout (for `make plot`), the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification's limits. Only the last line `SIGNOFF PASS` of a `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs the whole-circuit transient at the typical corner and prints the gain of each mode |
| `make test` | runs the Tcl unit tests and `signoff run` on every configuration in signoff/ |
| `make corners` | every bench at every corner, recorded in runs/corners.txt |
| `make review` | the runs that cover the design review's findings, recorded in runs/review.txt |
| `make crossings` | the block benches at the crossings of passives against transistors (crossings/crossings.toml) and of supply against temperature, recorded in runs/crossings.txt |
| `make layout` | draws loop_core with Magic into build/layout/loop_core.gds |
| `make plot` | draws doc/loop_core.png from the layout |
| `make dacs` | writes the DAC netlists from tools/gen_dacs.tcl |
| `make ota-drawn` | the OTA's phase from its extracted layout and from its schematic, recorded in runs/ota_drawn.txt |
| `signoff sim signoff/shiquad.toml BENCH --corner tt` | one bench at one corner while you work |

The benches are plain ngspice decks in benches/, except `trim`, `noise`, `thd` and `tune`, which are Tcl command benches (tools/) that share the trim search. Every bench prints its figures as `name = number`. The Tcl tools and the DAC generator are tested by tests/all.tcl.

The design review of the plan, with the run that covers each finding, is in doc/design_review.rst, and the design failures met on the way are in doc/failures.md.
