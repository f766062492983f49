# Shiquad

Shiquad is a tunable second-order OTA-C filter on SKY130 (sky130A) for the baseband channel of a low-IF receiver. It carries the multiple-mode biquad of Kawakami, Tsukutani, Yabuki and Sumi ("Electronically tunable multiple-mode biquadratic circuit employing OTAs and grounded capacitors", sections 3 to 5) to a single 1.8 V supply. Three dual-output OTAs and two grounded 10 pF MIM capacitors form a lossless and a lossy integrator in one loop, centred at 1 MHz. Tap currents from the OTAs are summed by a current-to-voltage OTA, and a transmission-gate selector picks low-pass, band-pass, high-pass, band-stop or all-pass. A constant-gm reference on a poly resistor sets every OTA current, so f0 tracks 1/(RC), and two binary-weighted current DACs set the f0 and Q codes from pins.

Shiquad adds one block to the published circuit: OTA5, a replica of gm1 on the band-pass node, so that the all-pass holds at every Q code and not only at Q = 1.

## Block diagram

```
                  C1 10p               C2 10p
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

The figures below come from `signoff run signoff/shiquad.toml` (its spec/table.md) on the first-cut schematic with estimated wire loads, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). No layout has been extracted yet, so the rows that the specification judges on extracted transistors are met on the schematic only. Open items are listed in signoff/pending.

| Row | Limit | Worst (schematic) | At | Status |
|---|---|---|---|---|
| Band-pass f0 after trim | 0.85 to 1.15 MHz | 1.021 MHz (0.987 to 1.021) | ss_cold | met on the schematic |
| Band-pass Q, nominal codes | 0.85 to 1.20 | 1.031 (1.029 to 1.031) | ff_hot | met on the schematic |
| Band-stop notch depth | at least 20 dB | 32.3 dB | ff_hot | met on the schematic |
| Notch depth, 30 mismatch samples | at least 20 dB | 32.1 dB | tt | met on the schematic |
| Low-pass THD, 100 mVpp at 200 kHz | at most -38 dBc | -41.9 dBc | ss_cold | met on the schematic |
| Low-pass output noise, 10 kHz to 5 MHz | at most 150 uVrms | 193 uVrms (146 to 193) | ff_hot | missed, pending |
| Supply current, nominal codes | at most 350 uA | 260 uA | tt | met on the schematic |
| Bias settling from a 1 us ramp | at most 10 us | 1.0 us | ss_cold | met on the schematic |
| I-V converter phase margin | at least 45 deg | 85.3 deg | ff_hot | met on the schematic |
| Whole-circuit transient, modes whose gains match | 5 | 5 | tt | met on the schematic |
| Five mode shapes to 2 f0 (AC) | 5 | 5 | every corner | met on the schematic |
| Model against transistors | at most 3% | not built | | pending |
| Control logic bench, reset and flow | | not built | | pending |

## Pins and modes

| Pin | Direction | Function |
|---|---|---|
| vin | input | signal, biased at vdd/2 |
| vref | input | mid-rail reference, fed from vdd/2 through 10 kOhm and decoupled inside |
| vout | output | filter output around vref, for a load of 2 pF |
| f0_6 .. f0_0 | input | f0 code, If = 10 uA (code + 1) / 32, nominal 31 |
| q_4 .. q_0 | input | Q code, Iq = If (code + 1) / 8, nominal 7 (Q = 1) |
| mode_2 .. mode_0 | input | mode code |
| vdd, vss | supply | 1.62 V to 1.98 V |

| Mode code | Response | Taps summed at vout | Gain at nominal codes |
|---|---|---|---|
| 0 | low-pass | t3 | -1 at DC (inverting) |
| 1, 5, 6, 7 | band-pass | t2 | +1 at f0 |
| 2 | high-pass | t1 + t3 | +1 at high frequency |
| 3 | band-stop | t1 | +1 away from f0, notch at f0 |
| 4 | all-pass | t1 + t5 | magnitude 1 |

A mode change is a step that you wait out: the whole-circuit transient measures each mode 5 us after its edge. A code change must be waited out too. Its settling has not been simulated yet, and the f0 DAC's mirror gate (about 25 pF) makes the lowest codes the slowest. The f0 code is trimmed once per part at 27 C and 1.8 V to bring the band-pass centre to 1 MHz, and is then held over temperature and supply.

## Running it

You need ngspice 45, Tcl 8.6 with tcltest, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification's limits. Only the last line `SIGNOFF PASS` of a `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs the whole-circuit transient at the typical corner and prints the gain of each mode |
| `make test` | runs the Tcl unit tests and `signoff run` on every configuration in signoff/ |
| `make corners` | every bench at every corner, recorded in runs/corners.txt |
| `make review` | the runs that cover the design review's findings, recorded in runs/review.txt |
| `make crossings` | the block benches at the crossings of the supply and temperature ranges, recorded in runs/crossings.txt |
| `signoff sim signoff/shiquad.toml BENCH --corner tt` | one bench at one corner while you work |

The benches are plain ngspice decks in benches/. Every bench prints its figures as `name = number`. The trim search (tools/trim.tcl) and the noise report (tools/noise_report.tcl) are Tcl, tested by tests/all.tcl.

The design review of the plan, with the run that covers each finding, is in doc/design_review.rst, and the design failures met on the way are in doc/failures.md.
