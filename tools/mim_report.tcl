# MIM unit and loop capacitance report
source [file join [file dirname [file normalize [info script]]] mim.tcl]
source [file join [file dirname [file normalize [info script]]] filter.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/mim_report.tcl UNIT_NETLIST EXTRACTED_RUN SCHEMATIC_RUN"
    exit 2
}
lassign $argv unit_netlist extracted_run schematic_run

try {
    # read the unit drawn alone
    puts stderr "mim_report: reading $unit_netlist"
    set unit [mim::unit [filter::slurp $unit_netlist]]
    dict with unit {}

    # read C1 and C2 of the extracted loop
    set loop_netlist [file join $extracted_run netlists loop_core.spice]
    puts stderr "mim_report: reading $loop_netlist"
    set loop_text [filter::slurp $loop_netlist]
    foreach net {v1 v2} {
        set plates [mim::plates $loop_text loop_core $net vss]
        set units($net) [llength [dict get $plates devices]]
        set wires($net) [mim::extra_ff $plates]
        if {$units($net) == 0} {
            error "the extracted loop holds no MIM unit from $net to vss"
        }
    }

    # compare the f0 of the two band-pass runs
    foreach {view run} [list extracted $extracted_run schematic $schematic_run] {
        set log [file join $run spec bp tt run.log]
        puts stderr "mim_report: reading $log"
        set f0($view) [measure::figure [filter::slurp $log] f0_mhz]
    }
    set shift [mim::shift_pct $f0(extracted) $f0(schematic)]
    set expected [mim::expected_shift_pct \
        [expr {$units(v1) * $device}] [expr {$units(v2) * $device}] $wires(v1) $wires(v2)]
} on error message {
    puts stderr "mim_report: $message"
    exit 1
}

puts "unit: w [format %.3f $w] um, l [format %.3f $l] um (kit typical: $mim::area_ff fF/um2 area, $mim::perimeter_ff fF/um perimeter)"
puts "unit_area_ff = [format %.1f $area]"
puts "unit_perimeter_ff = [format %.1f $perimeter]"
puts "unit_device_ff = [format %.1f $device]"
foreach capacitor $capacitors {
    lassign $capacitor name value
    puts "unit extra capacitor $name between top and bot: [format %.3f $value] fF"
}
puts "unit_extra_ff = [format %.3f $extra]"
puts "unit_extra_pct = [format %.2f [expr {$extra / $device * 100}]]"
foreach net {v1 v2} {
    puts "loop ${net}: $units($net) MIM units to vss"
    puts "loop_${net}_vss_extra_ff = [format %.1f $wires($net)]"
    puts "loop_${net}_vss_units_extra_ff = [format %.1f [expr {$units($net) * $extra}]]"
}
puts "f0_extracted_mhz = [format %.4f $f0(extracted)]"
puts "f0_schematic_mhz = [format %.4f $f0(schematic)]"
puts "f0_shift_pct = [format %.2f $shift]"
puts "f0_shift_expected_pct = [format %.2f $expected]"
