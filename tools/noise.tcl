# Shiquad low-pass noise at the worse f0 code
source [file join [file dirname [file normalize [info script]]] filter.tcl]
source [file join [file dirname [file normalize [info script]]] noise_report.tcl]

try {
    set header [filter::slurp $env(SIGNOFF_HEADER)]

    # find the corner's trimmed code by the trim search
    puts stderr "noise: trim search over f0 codes $filter::trim_first to $filter::trim_last at 27 C and 1.8 V"
    set trim [lindex [filter::trim_search $header] 0]
    puts stderr "noise: trimmed f0 code $trim"

    # integrate the noise at the nominal and the trimmed code
    set runs [filter::run_codes noise benches/noise.sp $header [list $filter::nominal_code $trim] vn_uvrms]
    set figures [dict map {code run} $runs {lindex $run 0}]
    set worse [measure::worse_code $figures]
    puts stderr "noise: f0 code $worse is the worse"

    # split the worse run by block and role
    set report [noise_report::figures [lindex [dict get $runs $worse] 1]]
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
