# DAC netlist generator tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# regenerate both netlists into a temporary folder
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $temporary gen_dacs_[pid]]
file mkdir $folder
puts "gen_dacs.test: regenerating the DAC netlists into $folder"
set generated [catch {exec tclsh [file join $root tools gen_dacs.tcl] $folder} message]

test gen-runs "the generator runs without error" -body {
    if {$generated} {
        error "gen_dacs.tcl failed: $message"
    }
    return $generated
} -result 0

foreach cell {dac_f0 dac_q} {
    test gen-$cell "the committed $cell.spice is the generator's output" -body {
        set fresh [file join $folder $cell.spice]
        if {![file exists $fresh]} {
            error "the generator wrote no $cell.spice"
        }
        expr {[slurp $fresh] eq [slurp [file join $root cells $cell.spice]]}
    } -result 1
}

file delete -force $folder
cleanupTests
