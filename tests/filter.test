# Whole-filter deck tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools filter.tcl]

# code pins
test code-f0 "code 31 sets the five low bits, each inverter input low for a one" -body {
    filter::code_lines f0 7 1.8 31
} -result "alter vf0_6n dc = 1.8\nalter vf0_5n dc = 1.8\nalter vf0_4n dc = 0\nalter vf0_3n dc = 0\nalter vf0_2n dc = 0\nalter vf0_1n dc = 0\nalter vf0_0n dc = 0"

test code-q "code 8 on the Q pins sets bit 3 alone" -body {
    filter::code_lines q 5 1.62 8
} -result "alter vq_4n dc = 1.62\nalter vq_3n dc = 0\nalter vq_2n dc = 1.62\nalter vq_1n dc = 1.62\nalter vq_0n dc = 1.62"

test code-order "code 64 and code 1 differ in their end bits" -body {
    list [lindex [split [filter::code_lines f0 7 1.8 64] \n] 0] [lindex [split [filter::code_lines f0 7 1.8 1] \n] end]
} -result {{alter vf0_6n dc = 0} {alter vf0_0n dc = 0}}

# band-pass lines
test band-lines "the echo carries the tag, the code and the three measures" -body {
    lrange [split [filter::band_pass_lines tuneq 12] \n] end-1 end
} -result {{echo tuneq 12 $&pk $&fl $&fh} {destroy all}}

cleanupTests
