# Control logic flow bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools flow_report.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_file {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# show the end of a failed tool's log
proc fail_with_log {message log} {
    if {[file isfile $log]} {
        set lines [split [string trimright [read_file $log]] \n]
        puts stderr [join [lrange $lines end-19 end] \n]
    }
    fail $message
}

# pick the work folder
if {[llength $argv] > 0} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]

# clear the last run
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}

# ask the flow for its folders and libraries
set settings [dict create]
foreach name {RESULTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {[catch {exec {*}$make -s print-$name 2>@1} answer]} {
        fail "the flow cannot tell $name: $answer"
    }
    if {![regexp -line "^$name: (.+)$" $answer - value]} {
        fail "the flow gives no $name: $answer"
    }
    dict set settings $name [string trim $value]
}
set results [dict get $settings RESULTS_DIR]
set logs [dict get $settings LOG_DIR]

# run synthesis to the routed design
puts "flow: running the OpenROAD flow in $work"
set started [clock seconds]
if {[catch {exec {*}$make >& [file join $work make.log]}]} {
    fail_with_log "the flow failed, see [file join $work make.log]" [file join $work make.log]
}
puts "flow: routed in [expr {[clock seconds] - $started}] s"

# time each corner in its own session
set sdc [file join $root flow constraint.sdc]
set setups {}
set holds {}
foreach corner {slow fast} {
    set library [dict get $settings [string toupper $corner]_LIB_FILES]
    set script [file join $work timing_$corner.tcl]
    set log [file join $work timing_$corner.log]
    set channel [open $script w]
    puts $channel "read_db [file join $results 6_final.odb]"
    foreach file $library {
        puts $channel "read_liberty $file"
    }
    puts $channel "read_sdc $sdc"
    puts $channel "read_spef [file join $results 6_final.spef]"
    puts $channel "set_propagated_clock \[all_clocks\]"
    puts $channel "set_timing_derate -early 0.95"
    puts $channel "set_timing_derate -late 1.05"
    puts $channel "report_checks -path_delay min_max -group_path_count 3 -digits 3"

    # recovery and removal of rst_n count with setup and hold
    puts $channel "puts \"setup_slack_ns = \[expr {\[sta::worst_slack_cmd max\] * 1e9}\]\""
    puts $channel "puts \"hold_slack_ns = \[expr {\[sta::worst_slack_cmd min\] * 1e9}\]\""
    close $channel

    if {[catch {exec openroad -exit -no_init -threads 1 $script >& $log}]} {
        fail_with_log "timing at the $corner corner failed, see $log" $log
    }
    set text [read_file $log]
    if {[catch {
        set setup [flowreport::slack $text setup_slack_ns]
        set hold [flowreport::slack $text hold_slack_ns]
    } message]} {
        fail "$corner corner: $message"
    }
    puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
    lappend setups $setup
    lappend holds $hold
}

# count routing and antenna violations
set route_log [read_file [file join $logs 5_2_route.log]]
if {[catch {
    set drc [flowreport::route_violations $route_log]
    set antenna [flowreport::antenna_violations $route_log]
} message]} {
    fail $message
}
puts "flow: $drc detailed-routing violations, $antenna antenna violations"

puts [format "setup_slack_ns = %.3f" [flowreport::worst $setups]]
puts [format "hold_slack_ns = %.3f" [flowreport::worst $holds]]
puts "violations = [expr {$drc + $antenna}]"
