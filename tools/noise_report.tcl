# Shiquad noise contributors
source [file join [file dirname [info script]] measure.tcl]

set channel [open [file join $env(SIGNOFF_DIR) run.log]]
set log [read $channel]
close $channel

# print the five largest blocks in uVrms
try {
    set blocks [measure::noise_blocks $log]
} on error message {
    puts stderr "noise_report: $message"
    exit 1
}
foreach pair [lrange $blocks 0 4] {
    lassign $pair block uvrms
    puts "noise_[string map {. _} $block]_uvrms = [format %.2f $uvrms]"
}
