# Control logic bench tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
proc case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# known logs
test logic-known-pass "a clean bench log gives no failures and no unknown bits" -body {
    list [measure::count [case logic_bench.txt] failures] [measure::count [case logic_reset.txt] x_after_reset]
} -result {0 0}

test logic-known-fault "logs of faulty registers give their counts" -body {
    list [measure::count [case logic_bench_fault.txt] failures] [measure::count [case logic_reset_fault.txt] x_after_reset]
} -result {1409 18}

test logic-progress "progress lines and other names are not read as the count" -body {
    measure::count "failures_so_far = 9\n  failures = 2\nshiquad_ctrl_tb: 7 failed checks so far\n" failures
} -result 2

# missing and garbled lines
test logic-missing "a log without the line fails" -body {
    measure::count [case logic_reset.txt] failures
} -returnCodes error -result "no count failures in the log"

test logic-empty "an empty log fails" -body {
    measure::count "" x_after_reset
} -returnCodes error -result "no count x_after_reset in the log"

test logic-garbled "a count that is not a whole number fails" -body {
    lmap word {abc -1 1.5 "" "3 4" 0x10 x} {
        catch {measure::count "failures = $word\n" failures}
    }
} -result {1 1 1 1 1 1 1}

test logic-garbled-beside "a garbled line fails even beside a good one" -body {
    measure::count "failures = 0\nfailures = zero\n" failures
} -returnCodes error -match glob -result "garbled count failures*"

# duplicated lines take the worst
test logic-twice-rising "of two unequal counts the larger is kept when it comes last" -body {
    measure::count "failures = 0\nfailures = 5\n" failures
} -result 5

test logic-twice-falling "of two unequal counts the larger is kept when it comes first" -body {
    measure::count "x_after_reset = 5\nx_after_reset = 0\n" x_after_reset
} -result 5

test logic-twice-equal "equal counts give that count" -body {
    measure::count "failures = 3\nfailures = 3\n" failures
} -result 3

# the command without its simulator
test logic-no-iverilog "the bench fails and prints no figure when iverilog is missing" -setup {
    set saved $env(PATH)
    set env(PATH) [makeDirectory empty_path]
    set folder [makeDirectory logic_run]
} -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root tools logic.tcl] $folder 2>@1
    } output]
    list $status [regexp -line {^(failures|x_after_reset) =} $output]
} -cleanup {
    set env(PATH) $saved
    removeDirectory empty_path
    removeDirectory logic_run
} -result {1 0}

cleanupTests
