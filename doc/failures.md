# Design failures

Each entry gives what failed, its cause and the fix. Runs are `signoff sim` runs of the named bench on the schematic.

## Tap selector on-resistance
Minimum standard-threshold transmission gates measured 31 kOhm at tt and 3.8 MOhm at ss_cold with the taps at mid-rail (bench `decoder`). Threshold plus body effect left almost no overdrive at vdd/2. The gates now use nfet_01v8_lvt (2/0.15) and pfet_01v8_lvt (2/0.35), which give 1.5 kOhm at tt and 10 kOhm at ss_cold for about 12 fF each on vout.

## Ringing tap nodes in the decoder bench
Trapezoidal integration rang on the stiff tap nodes (ideal current sources into a few fF), so code 4 read 8.6 uA for 9 uA. The bench uses `.option method=gear`.

## Vector indexing in ngspice control blocks
An index written as a bare vector (`x[n]`) read element 0 in one bench, so every code showed the same current. Every bench indexes with the value (`x[$&n]`).

## Vectors lost between analyses
Vectors made with `let` belong to the plot of the last analysis, so a running worst case disappeared when the next sweep opened a new plot. Benches that sweep several times keep such values in `set` variables, and the mode bench simulates the five modes side by side in one sweep.

## Comparison operators in `let`
`let a = (b > c)` redirects output to a file named `c` in ngspice's control language. Element-wise comparisons use `gt`, `lt`, `ge` and `le`.

## OTA loads and pair headroom
pfet_01v8 loads needed 1.1 to 1.3 V of source-gate voltage at 5 uA, which left the input pair no headroom at 1.62 V (bench `ota`). The loads and mirrors use pfet_01v8_lvt.

## OTA tail below its reference
The tail carried 4 to 8% less than the current into ib, because the tail sits at 0.17 to 0.40 V of drain voltage against 0.6 V on the ib diode. The tail and the diode are now L = 2, and the diode is 4% narrower.

## OTA mirror flicker noise
nfet_01v8 NMOS mirrors gave 67 nV/rtHz of input noise at 1 MHz. The mirrors are nfet_01v8_lvt, about five times quieter in the kit's flicker model.

## OTA cascode biases
vbn was too low (0.96 V), so the NMOS mirrors sat at their Vdsat and out2 was 0.4 uA off. A longer vbn diode fixed it. At ff_hot the diode-side PMOS cascodes went into triode, which widening them to W = 4 fixed.

## OTA out2 ratio
The 1:2 PMOS mirror of out2, drawn as one nf = 2 device, gave a 4% ratio error. It is two unit devices.

## OTA excess phase
The phase lag at 1.3 MHz was 1.30 deg at ff_hot with 1 x 1 um PMOS units. Units of 0.8 x 0.8 um bring it to 1.17 deg.

## OTA supply current
After the tail fix one OTA drew 45.1 uA. The cascode bias branches were cut from If/4 to about If/5.

## Bias reference supply
pfet_01v8 has about 1.0 V of threshold here, so the beta multiplier needed 1.3 V of source-gate voltage (bench `startup`). The reference uses pfet_01v8_lvt.

## DAC weights by fingers or width
A leg of nf = 8 carried 26 nA a unit instead of 78 nA, and wide single devices did not ratio either, because the kit picks its model bin and narrow-width shift from the total width (bench `dac`). Every weight is a number of identical nf = 1 units. The first cut repeated each unit as its own instance (about 860 devices, eight times slower benches). The units are now one instance each with m and mult, which gives the same currents to the fourth digit.

## DAC switches in a negative-Pclm bin
Multi-finger switches with 0.5 um fingers fell in a model bin with negative Pclm at ss, and the operating point aborted. Every DAC device is nf = 1.

## DAC mirror output resistance
A plain NMOS mirror moved 6% per volt of drain voltage even at L = 4, and a PMOS cascode on a fixed bias went into triode at low codes, since the current spans 128 to 1. Both mirrors are self-cascoded (a low-threshold cascode on the same gate), and the PMOS bottom device is L = 8, which brought code 0 at ff_hot from 2.1% to within 1%.
