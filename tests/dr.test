# Dynamic range arithmetic tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools dynamic_range.tcl]

# round a crossing to 0.001
proc crossing {points target} {
    lmap value [dr::crossing $points $target] {format %.3f $value}
}

# tone logs
test dr-tone-known "THD and fundamental are read from a tone log" -body {
    dr::tone "Doing analysis at TEMP = 27\nthd_dbc = -4.670e+01\nfund_mv = 5.040e+01\n"
} -result {-4.670e+01 5.040e+01}

test dr-tone-garbled "a tone log with a cut THD line fails" -body {
    dr::tone "thd_dbc = \nfund_mv = 5.040e+01\n"
} -returnCodes error -match glob -result {*thd_dbc is not a finite number*}

test dr-tone-failed "a tone log whose THD is nan fails" -body {
    dr::tone "thd_dbc = nan\nfund_mv = 5.040e+01\n"
} -returnCodes error -match glob -result {*not a finite number*}

test dr-tone-missing "a tone log without THD fails" -body {
    dr::tone "Error: measure hs failed\nfund_mv = 5.040e+01\n"
} -returnCodes error -result {no figure thd_dbc in the log}

# crossing
test dr-crossing-known "THD rising 40 dB a decade crosses -40 dBc at 10^0.25 times 100 mVpp" -body {
    crossing {100 {-50 50} 1000 {-10 500}} -40
} -result [list [format %.3f [expr {100 * 10 ** 0.25}]] [format %.3f [expr {50 * 10 ** 0.25}]]]

test dr-crossing-exact "a point exactly at the target is the answer" -body {
    crossing {50 {-52 25} 150 {-40 74} 300 {-30 140}} -40
} -result {150.000 74.000}

test dr-crossing-order "the answer does not depend on the order of the points" -body {
    list [crossing {50 {-55 25} 100 {-47 50} 150 {-38 75} 200 {-33 99}} -40] \
        [crossing {200 {-33 99} 150 {-38 75} 100 {-47 50} 50 {-55 25}} -40]
} -result [lrepeat 2 [list [format %.3f [expr {100 * 1.5 ** (7 / 9.0)}]] [format %.3f [expr {50 * 1.5 ** (7 / 9.0)}]]]]

test dr-crossing-first "the first crossing is picked when THD dips again" -body {
    crossing {50 {-50 25} 100 {-30 50} 150 {-45 75} 200 {-20 100}} -40
} -result [list [format %.3f [expr {50 * 2 ** 0.5}]] [format %.3f [expr {25 * 2 ** 0.5}]]]

test dr-crossing-first-order "the first crossing is picked whatever the order of the points" -body {
    crossing {200 {-20 100} 150 {-45 75} 100 {-30 50} 50 {-50 25}} -40
} -result [list [format %.3f [expr {50 * 2 ** 0.5}]] [format %.3f [expr {25 * 2 ** 0.5}]]]

test dr-crossing-above "THD past the target at the lowest swing fails" -body {
    dr::crossing {50 {-38 25} 100 {-30 50}} -40
} -returnCodes error -match glob -result {THD is already -38.00 dBc at the lowest swing of 50 mVpp}

test dr-crossing-below "THD below the target at every swing fails" -body {
    dr::crossing {50 {-60 25} 300 {-45 150}} -40
} -returnCodes error -result {THD stays below -40 dBc up to 300 mVpp}

test dr-crossing-one "a single point fails" -body {
    dr::crossing {50 {-60 25}} -40
} -returnCodes error -match glob -result {*at least two*}

test dr-crossing-nan "a nan THD among the points fails" -body {
    dr::crossing {50 {-60 25} 100 {nan 50}} -40
} -returnCodes error -match glob -result {*THD at 100 mVpp is not a finite number*}

# figures
test dr-figures-known "60 dB of range at 1 mW, second order and 1 MHz is 0.5 fJ" -body {
    set figures [dr::figures 100 100 1000 1e6 2]
    list [format %.3f [dict get $figures dr_db]] [format %.4f [dict get $figures fom_fj]]
} -result {60.000 0.5000}

test dr-figures-order "more output or less noise widens the range and lowers the figure of merit" -body {
    set wide [dr::figures 50 100 500 1e6 2]
    set narrow [dr::figures 50 200 500 1e6 2]
    list [format %.3f [expr {[dict get $wide dr_db] - [dict get $narrow dr_db]}]] \
        [format %.3f [expr {[dict get $narrow fom_fj] / [dict get $wide fom_fj]}]]
} -result {6.021 4.000}

test dr-figures-noise "zero noise fails" -body {
    dr::figures 50 0 500 1e6 2
} -returnCodes error -match glob -result {the output noise must be positive*}

test dr-figures-garbled "a power that is no number fails" -body {
    dr::figures 50 100 {} 1e6 2
} -returnCodes error -match glob -result {supply power is not a finite number*}

cleanupTests
