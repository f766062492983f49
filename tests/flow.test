# Flow report reader tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools flow_report.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
proc case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# routing and antenna counts
test route-clean "the count after the last iteration is taken" -body {
    flowreport::route_violations [case route_clean.txt]
} -result 0

test route-dirty "a routing that ends with violations gives their count" -body {
    flowreport::route_violations [case route_dirty.txt]
} -result 3

test antenna-clean "a clean antenna check gives zero" -body {
    flowreport::antenna_violations [case route_clean.txt]
} -result 0

test antenna-dirty "the last antenna check is taken" -body {
    flowreport::antenna_violations [case route_dirty.txt]
} -result 2

test route-missing "a log cut before the first count fails" -body {
    flowreport::route_violations [case route_cut.txt]
} -returnCodes error -result "no detailed-routing violation count found"

test antenna-missing "a log with no antenna check fails" -body {
    flowreport::antenna_violations [case route_cut.txt]
} -returnCodes error -result "no antenna violation count found"

test route-garbled "a count that is not a number fails" -body {
    flowreport::route_violations [case route_garbled.txt]
} -returnCodes error -match glob -result "*not a count: 'many'"

test antenna-garbled "an antenna count that is not a number fails" -body {
    flowreport::antenna_violations [case route_garbled.txt]
} -returnCodes error -match glob -result "*not a count: 'some'"

test route-empty "an empty log fails" -body {
    flowreport::route_violations ""
} -returnCodes error -match glob -result "no *"

# slacks
test slack-known "setup and hold are read from a timing log" -body {
    set text [case timing_known.txt]
    list [format %.3f [flowreport::slack $text setup_slack_ns]] [format %.3f [flowreport::slack $text hold_slack_ns]]
} -result {13.444 0.356}

test slack-untimed "an infinite slack means no timed path and fails" -body {
    flowreport::slack [case timing_untimed.txt] setup_slack_ns
} -returnCodes error -match glob -result "*no timed path*"

test slack-garbled "a slack with a unit stuck on fails" -body {
    flowreport::slack [case timing_garbled.txt] setup_slack_ns
} -returnCodes error -match glob -result "*not a finite number*"

test slack-empty "an empty slack fails" -body {
    flowreport::slack [case timing_garbled.txt] hold_slack_ns
} -returnCodes error -match glob -result "*not a finite number*"

test slack-missing "a log without the slack fails" -body {
    flowreport::slack [case route_clean.txt] setup_slack_ns
} -returnCodes error -result "no setup_slack_ns in the timing log"

test slack-twice "a slack printed twice fails" -body {
    flowreport::slack "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\n" setup_slack_ns
} -returnCodes error -match glob -result "*more than once*"

# worst of the corners
test worst-first "the smaller slack wins when it comes first" -body {
    flowreport::worst {0.258 0.356}
} -result 0.258

test worst-second "the smaller slack wins when it comes second" -body {
    flowreport::worst {0.356 0.258}
} -result 0.258

test worst-negative "a negative slack wins over a positive one in either order" -body {
    list [flowreport::worst {-0.120 13.444}] [flowreport::worst {13.444 -0.120}]
} -result {-0.120 -0.120}

test worst-empty "no slacks fail" -body {
    flowreport::worst {}
} -returnCodes error -result "no slack to compare"

test worst-garbled "a garbled slack fails" -body {
    flowreport::worst {0.3 nan}
} -returnCodes error -match glob -result "*not a finite number*"

cleanupTests
