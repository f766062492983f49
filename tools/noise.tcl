# Shiquad low-pass noise at the worse f0 code
source [file join [file dirname [file normalize [info script]]] filter.tcl]
source [file join [file dirname [file normalize [info script]]] noise_report.tcl]

try {
    set header [filter::slurp $env(SIGNOFF_HEADER)]

    # integrate the noise at the nominal and the trimmed code
    set result [filter::worse_of_codes noise benches/noise.sp $header vn_uvrms]
    dict with result {}

    # split the worse run by block and role, naming the extracted loop's devices by their nets
    set extracted [measure::extracted_roles [filter::slurp $env(SIGNOFF_NETLIST)] loop_core xdut.xfilter.xcore]
    set report [noise_report::figures [lindex [dict get $runs $worse] 1] $extracted]
} on error message {
    puts stderr "noise: $message"
    exit 1
}

puts "trim_code = $trim"
puts "vn_code${filter::nominal_code}_uvrms = [format %.3f [dict get $figures $filter::nominal_code]]"
puts "vn_trim_uvrms = [format %.3f [dict get $figures $trim]]"
puts "worse_code = $worse"
puts "vn_uvrms = [format %.3f [dict get $figures $worse]]"
puts [join $report \n]
