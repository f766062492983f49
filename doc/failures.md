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
