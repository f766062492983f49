# MIM netlist reader tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools mim.tcl]

set cases [file join $root tests cases]
proc case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# one unit
test mim-unit-known "a 10 by 20 um unit, two extra capacitors in either net order, substrate and other cells left out" -body {
    set unit [mim::unit [case mim_unit.spice]]
    lmap key {w l area perimeter device extra} {format %.2f [dict get $unit $key]}
} -result {10.00 20.00 400.00 11.40 411.40 74.00}

test mim-unit-names "every extra capacitor is listed with its value in fF" -body {
    lmap capacitor [dict get [mim::unit [case mim_unit.spice]] capacitors] {
        list [lindex $capacitor 0] [format %.1f [lindex $capacitor 1]]
    }
} -result {{c0 70.0} {c1 4.0}}

test mim-unit-garbled "a capacitor line without its value fails" -body {
    mim::unit [string map {"C0 bot top 70f" "C0 bot top"} [case mim_unit.spice]]
} -returnCodes error -match glob -result {garbled capacitor line*}

test mim-unit-value "a capacitor value that is no number fails" -body {
    mim::unit [string map {"C0 bot top 70f" "C0 bot top seventy"} [case mim_unit.spice]]
} -returnCodes error -match glob -result {not a SPICE number*}

test mim-unit-size "a device without its w fails" -body {
    mim::unit [string map {"+ w=10" "+ m=1"} [case mim_unit.spice]]
} -returnCodes error -match glob -result {MIM device x0 has no w and l*}

test mim-unit-missing "a netlist without the unit cell fails" -body {
    mim::unit [string map {"mim_unit" "loop_core"} [case mim_unit.spice]]
} -returnCodes error -result {the netlist has no subcircuit mim_unit}

test mim-unit-empty "an empty netlist fails" -body {
    mim::unit ""
} -returnCodes error -result {the netlist has no subcircuit mim_unit}

test mim-unit-no-extra "a unit with no extra capacitor between its plates fails" -body {
    mim::unit [string map {"C0 bot top 70f" "" "C1 top bot 0.004p" ""} [case mim_unit.spice]]
} -returnCodes error -match glob -result {*no capacitor between its plates*}

test mim-unit-two "two devices between the plates fail" -body {
    mim::unit [string map {"C3 bot" "X1 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nC3 bot"} [case mim_unit.spice]]
} -returnCodes error -match glob -result {*2 MIM devices*}

test mim-report-missing "the report fails on a missing netlist" -body {
    set folder [makeDirectory mim_missing]
    list [catch {exec tclsh [file join $root tools mim_report.tcl] [file join $folder none.spice] $folder $folder 2>@1} message] \
        [string match "*mim_report: couldn't open*" $message]
} -cleanup {
    removeDirectory mim_missing
} -result {1 1}

# loop nets
test mim-loop-known "units and wiring from v1 to vss, with v2 and other nets left out" -body {
    set text ".subckt loop_core v1 v2 vss\nX1 v1 vss sky130_fd_pr__cap_mim_m3_1 l=28.9 w=28.9\nX2 vss v1 sky130_fd_pr__cap_mim_m3_1 l=28.9 w=28.9\nX3 v2 vss sky130_fd_pr__cap_mim_m3_1 l=28.9 w=28.9\nCw0 v1 vss 1.01e-12\nCw1 v1 v2 24f\nCw2 vss v1 2f\n.ends"
    set plates [mim::plates $text loop_core v1 vss]
    list [llength [dict get $plates devices]] [format %.1f [mim::extra_ff $plates]]
} -result {2 1012.0}

# f0
test mim-shift-known "a 5% lower f0 reads -5%" -body {
    format %.3f [mim::shift_pct 0.95 1.0]
} -result {-5.000}

test mim-shift-order "the shift takes the second run as its reference" -body {
    list [format %.3f [mim::shift_pct 1.0 0.8]] [format %.3f [mim::shift_pct 0.8 1.0]]
} -result {25.000 -20.000}

test mim-shift-bad "a missing f0 fails" -body {
    mim::shift_pct "" 1.0
} -returnCodes error -match glob -result {*cannot be compared*}

test mim-expected-known "4% more on both capacitors lowers f0 by 1 - 1/1.04" -body {
    format %.4f [mim::expected_shift_pct 20.0 20.0 0.8 0.8]
} -result [format %.4f [expr {(1 / 1.04 - 1) * 100}]]

cleanupTests
