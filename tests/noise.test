# Noise report tests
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

# round each block to 0.1 uVrms
proc blocks {text} {
    lmap pair [measure::noise_blocks $text] {
        list [lindex $pair 0] [format %.1f [lindex $pair 1]]
    }
}

test noise-known "devices of one block add as squares, parts are not counted twice" -body {
    lrange [blocks [case noise_blocks.txt]] 0 1
} -result {{xdut.xota4 50.0} {xdut.xcore.xota3 12.0}}

test noise-order "the larger block comes first whatever the order of the lines" -body {
    set lines [split [string trim [case noise_blocks.txt]] \n]
    set reversed [join [lreverse $lines] \n]
    lrange [blocks $reversed] 0 1
} -result {{xdut.xota4 50.0} {xdut.xcore.xota3 12.0}}

test noise-top-level "a bench resistor is its own group" -body {
    lsearch -inline -index 0 [blocks [case noise_blocks.txt]] bench
} -result {bench 0.1}

test noise-missing-device "a total that the devices do not reach fails" -body {
    measure::noise_blocks [string map {3.0e-05 1.5e-05} [case noise_blocks.txt]]
} -returnCodes error -match glob -result "noise contributions add to *"

test noise-no-total "a log with no total fails" -body {
    measure::noise_blocks "onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_01v8 = 1e-6\n"
} -returnCodes error -result "no onoise_total line"

test noise-garbled "a cut line fails" -body {
    measure::noise_blocks "onoise_total = 1e-6\nonoise_total.m.xdut.xota4.xm1.msky130_fd_pr__nfet_01v8 =\n"
} -returnCodes error -match glob -result "garbled noise line*"

test noise-nan "a nan value fails" -body {
    measure::noise_blocks "onoise_total = nan\n"
} -returnCodes error -match glob -result "*not a finite number*"

cleanupTests
