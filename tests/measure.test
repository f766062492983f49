# Measurement procedure tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
proc case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# sweep lines
test sweep-known "f0 is the geometric mean of the -3 dB points" -body {
    set points [measure::sweep_points [case sweep_rising.txt]]
    list [dict size $points] [format %.1f [dict get $points 22]]
} -result [list 5 [format %.1f [expr {sqrt(600000.0 * 1530000.0)}]]]

test sweep-garbled "a cut sweep line fails" -body {
    measure::sweep_points [case sweep_garbled.txt]
} -returnCodes error -match glob -result "garbled sweep line*"

test sweep-failed "a failed measure fails" -body {
    measure::sweep_points [case sweep_failed.txt]
} -returnCodes error -match glob -result "code 21 has no band-pass peak*"

test sweep-empty "a log with no sweep fails" -body {
    measure::sweep_points "Doing analysis\nno points here\n"
} -returnCodes error -result "the sweep holds no trimpoint lines"

test sweep-nan "a nan value fails" -body {
    measure::sweep_points "trimpoint 20 nan 1 2\n"
} -returnCodes error -match glob -result "*not a finite number*"

# nearest code
test nearest-known "the code nearest 1 MHz is picked" -body {
    measure::nearest_code [measure::sweep_points [case sweep_rising.txt]] 1e6
} -result 23

test nearest-below "a nearer value below the target wins over one above" -body {
    measure::nearest_code {10 0.90e6 11 0.99e6 12 1.02e6 13 1.10e6} 1e6
} -result 11

test nearest-above "a nearer value above the target wins over one below" -body {
    measure::nearest_code {10 0.90e6 11 0.97e6 12 1.01e6 13 1.10e6} 1e6
} -result 12

test nearest-order "the order of the table does not matter" -body {
    measure::nearest_code {13 1.10e6 12 1.01e6 11 0.97e6 10 0.90e6} 1e6
} -result 12

test nearest-edge "an answer at the end of the range fails" -body {
    measure::nearest_code {10 0.70e6 11 0.80e6 12 0.90e6} 1e6
} -returnCodes error -match glob -result "*end of the swept range*"

test nearest-short "too few codes fail" -body {
    measure::nearest_code {10 0.9e6 11 1.1e6} 1e6
} -returnCodes error -result "a trim search needs at least three codes"

# header rewrite
test header-known "temperature and supply are replaced" -body {
    set text [measure::header_at [case header.spice] 27 1.8]
    list [regexp -line {^\.temp 27$} $text] [regexp -line {^\.param vdd=1.8$} $text] [regexp {\-40|1\.62} $text]
} -result {1 1 0}

test header-missing "a header with no .temp fails" -body {
    measure::header_at ".param vdd=1.62\n" 27 1.8
} -returnCodes error -match glob -result "*one .temp card*"

cleanupTests
