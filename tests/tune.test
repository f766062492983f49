# Tuning law tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools measure.tcl]

set law {
    27 {0.80e6 1.00 1.0}
    28 {0.85e6 1.20 1.0}
    29 {0.90e6 1.00 1.0}
    30 {0.95e6 1.05 1.0}
    31 {1.00e6 1.00 1.0}
    32 {1.05e6 0.95 1.0}
    33 {1.10e6 0.85 1.0}
}

# band-pass lines
test band-known "f0 is the geometric mean of the -3 dB points and Q is f0 over the bandwidth" -body {
    set point [dict get [measure::band_points "tunef0 5 1.0 600000 1530000\n" tunef0] 5]
    lmap value $point {format %.5g $value}
} -result [list [format %.5g [expr {sqrt(6e5 * 1.53e6)}]] [format %.5g [expr {sqrt(6e5 * 1.53e6) / 9.3e5}]] 1]

test band-tags "lines of another tag are left out" -body {
    dict keys [measure::band_points "tunef0 5 1.0 6e5 1.5e6\ntuneq 6 1.0 6e5 1.5e6\n" tuneq]
} -result 6

test band-garbled "a cut line fails" -body {
    measure::band_points "tuneq 6 1.0 6e5\n" tuneq
} -returnCodes error -match glob -result "garbled sweep line*"

test band-missing "a log without the tag fails" -body {
    measure::band_points "tunef0 5 1.0 6e5 1.5e6\n" tuneq
} -returnCodes error -result "the sweep holds no tuneq lines"

test band-edges "swapped -3 dB points fail" -body {
    measure::band_points "tuneq 6 1.0 1.5e6 6e5\n" tuneq
} -returnCodes error -match glob -result "code 6 has no band-pass peak*"

# steps the wrong way
test steps-rise "a falling step and a flat step are both counted" -body {
    measure::wrong_steps {0 1.0 1 1.2 2 1.1 3 1.1 4 1.3} rise
} -result 2

test steps-order "the count does not depend on the order of the table" -body {
    measure::wrong_steps {4 1.3 3 1.1 2 1.1 1 1.2 0 1.0} rise
} -result 2

test steps-fall "a rising step counts against a law that must fall" -body {
    list [measure::wrong_steps {0 4.0 1 3.0 2 3.5 3 2.0} fall] [measure::wrong_steps {0 4.0 1 3.0 2 2.5 3 2.0} fall]
} -result {1 0}

test steps-sign "a law going the other way counts every step" -body {
    measure::wrong_steps {0 4.0 1 3.0 2 2.5 3 2.0} rise
} -result 3

test steps-gap "a missing code fails" -body {
    measure::wrong_steps {0 1.0 1 1.1 3 1.3} rise
} -returnCodes error -result "the codes 0 to 3 have gaps"

test steps-nan "a value that is not a number fails" -body {
    measure::wrong_steps {0 1.0 1 nan} rise
} -returnCodes error -match glob -result "*not a finite number*"

test steps-direction "an unknown direction fails" -body {
    measure::wrong_steps {0 1.0 1 1.1} up
} -returnCodes error -result "a step goes to rise or fall, not 'up'"

# span with Q held
test span-known "the span stops at the first code whose Q leaves the tolerance" -body {
    lmap value [measure::tuning_span $law 31 0.10] {format %.3g $value}
} -result {9e+05 1.05e+06}

test span-wide "a wider tolerance reaches further" -body {
    lmap value [measure::tuning_span $law 31 0.25] {format %.3g $value}
} -result {8e+05 1.1e+06}

test span-missing "a sweep without the nominal code fails" -body {
    measure::tuning_span {30 {0.95e6 1.0 1.0}} 31 0.10
} -returnCodes error -result "the sweep has no nominal code 31"

# Q deviation
test deviation-known "the largest deviation in the f0 range is taken" -body {
    format %.2f [measure::q_deviation $law 31 0.88e6 1.2e6]
} -result 15.00

test deviation-above "a deviation above the nominal Q wins when it is the larger" -body {
    format %.2f [measure::q_deviation $law 31 0.84e6 1.06e6]
} -result 20.00

test deviation-below "a deviation below the nominal Q wins when it is the larger" -body {
    format %.2f [measure::q_deviation {30 {0.9e6 1.10 1} 31 {1e6 1.0 1} 32 {1.1e6 0.8 1}} 31 0.5e6 2e6]
} -result 20.00

test deviation-empty "no code in the f0 range fails" -body {
    measure::q_deviation $law 31 3e6 4e6
} -returnCodes error -result "no code has f0 from 3e6 to 4e6"

# spread of f0 across the Q codes
test spread-known "1.00 to 1.03 is a 3% spread" -body {
    format %.6f [measure::spread_pct {1.00e6 1.01e6 1.03e6}]
} -result 3.000000

test spread-order "the spread does not depend on the order of the values" -body {
    list [format %.4f [measure::spread_pct {2.0 1.0 1.5}]] [format %.4f [measure::spread_pct {1.0 1.5 2.0}]]
} -result {100.0000 100.0000}

test spread-short "one value has no spread" -body {
    measure::spread_pct {1.0e6}
} -returnCodes error -result "a spread needs at least two values"

test spread-garbled "a value that is not a number fails" -body {
    measure::spread_pct {1.0e6 nan}
} -returnCodes error -match glob -result "spread value is not a finite number*"


cleanupTests
