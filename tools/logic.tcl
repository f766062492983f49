# Shiquad control logic benches
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set rtl rtl/shiquad_ctrl.sv
set benches {
    shiquad_ctrl_tb failures
    shiquad_ctrl_reset_tb x_after_reset
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# compile and run one bench, returning its log
proc run_bench {folder bench} {
    global rtl
    set image [file join $folder $bench.vvp]
    set log [file join $folder $bench.log]
    file delete $image $log

    puts "logic: compiling $bench"
    if {[catch {exec iverilog -g2012 -o $image $rtl rtl/tb/$bench.sv 2>@1} message]} {
        error "iverilog failed on $bench: $message"
    }

    puts "logic: running $bench"
    set status [catch {exec vvp -n $image > $log 2>@1} message]
    set text [slurp $log]
    if {$status} {
        error "vvp failed on $bench: $message\n[join [lrange [split $text \n] end-10 end] \n]"
    }
    return $text
}

try {
    # work in the folder given, else in signoff's run folder
    if {$argc == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        error "no work folder: give one or set SIGNOFF_DIR"
    }
    file mkdir $folder

    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }

    set figures {}
    foreach {bench name} $benches {
        set text [run_bench $folder $bench]
        set value [measure::count $text $name]
        puts "logic: $bench done, log [file join $folder $bench.log]"
        lappend figures $name $value
    }
} on error message {
    puts stderr "logic: $message"
    exit 1
}

foreach {name value} $figures {
    puts "$name = $value"
}
