# Shiquad low-pass THD at the worse f0 code
source [file join [file dirname [file normalize [info script]]] filter.tcl]

try {
    set header [filter::slurp $env(SIGNOFF_HEADER)]

    # run the tone at the nominal and the trimmed code
    set result [filter::worse_of_codes thd benches/thd.sp $header thd_dbc]
    dict with result {}
    set levels [dict map {code run} $runs {measure::figure [lindex $run 1] fund_mv}]
} on error message {
    puts stderr "thd: $message"
    exit 1
}

puts "trim_code = $trim"
puts "thd_code${filter::nominal_code}_dbc = [format %.3f [dict get $figures $filter::nominal_code]]"
puts "thd_trim_dbc = [format %.3f [dict get $figures $trim]]"
puts "fund_code${filter::nominal_code}_mv = [format %.3f [dict get $levels $filter::nominal_code]]"
puts "fund_trim_mv = [format %.3f [dict get $levels $trim]]"
puts "worse_code = $worse"
puts "thd_dbc = [format %.3f [dict get $figures $worse]]"
