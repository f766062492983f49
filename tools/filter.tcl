# Shiquad whole-filter runs
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval filter {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable trim_first 0
    variable trim_last 127
    variable trim_target 1e6
    variable nominal_code 31
}

proc filter::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc filter::spill {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# name the subcircuits that the sign-off netlist already holds
proc filter::provided {netlist} {
    lmap {- name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [slurp $netlist]] {string tolower $name}
}

# inline a file's .include lines, leaving out the cells that the netlist provides
proc filter::expand {path cells {depth 0}} {
    if {$depth > 8} {
        error "includes nest too deep at $path"
    }
    set folder [file dirname $path]
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            set file [file normalize [file join $folder $name]]
            if {[string tolower [file rootname [file tail $file]]] ni $cells} {
                lappend lines [expand $file $cells [expr {$depth + 1}]]
            }
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# build a run from a bench deck: set its .params, swap its control block, add the corner's models
# and the sign-off netlist, and any further netlists, whose cells replace the deck's includes
proc filter::deck {bench header {params {}} {control ""} {netlists {}}} {
    variable root
    global env
    set path [file join $root $bench]
    set netlists [linsert $netlists 0 $env(SIGNOFF_NETLIST)]
    set cells [concat {*}[lmap netlist $netlists {provided $netlist}]]
    set text [expand $path $cells]
    set title [lindex [split $text \n] 0]
    set text [join [lrange [split $text \n] 1 end] \n]

    dict for {name value} $params {
        set count [regsub -all -line "^(\\.param\\M.*\\s)$name=\\S+" $text "\\1$name=$value" text]
        if {$count != 1} {
            error "$bench must set .param $name exactly once, found $count"
        }
    }
    if {$control ne ""} {
        set count [regsub {\n\.control\n.*\n\.endc\n} $text "\n.control\nset num_threads=1\n[string map {\\ \\\\ & \\&} $control]\n.endc\n" text]
        if {$count != 1} {
            error "$bench has no control block to replace"
        }
    }
    set includes [lmap netlist $netlists {string cat ".include " $netlist}]
    return [join [list $title $header {*}$includes $text] \n]
}

# run one deck in batch, failing on any error or failed measure that the caller does not expect
proc filter::simulate {name text {may_fail_measures 0}} {
    global env
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    set notes [file join $env(SIGNOFF_DIR) $name.stderr]
    spill $deck $text

    # keep ngspice's notes apart, since they can land inside a printed line
    set failed [catch {exec ngspice -b $deck > $log 2> $notes}]
    return [check $name $failed $may_fail_measures]
}

# run several decks side by side, each in its own ngspice, and return their logs in order
proc filter::simulate_all {names texts} {
    global env
    foreach name $names text $texts {
        set deck [file join $env(SIGNOFF_DIR) $name.sp]
        spill $deck $text
        file delete [file join $env(SIGNOFF_DIR) $name.status]
        set script "ngspice -b '$deck' > '[file join $env(SIGNOFF_DIR) $name.log]' 2> '[file join $env(SIGNOFF_DIR) $name.stderr]'; echo \$? > '[file join $env(SIGNOFF_DIR) $name.status]'"
        exec sh -c $script &
    }

    # wait for every run, which signoff's own time-out bounds
    foreach name $names {
        set status [file join $env(SIGNOFF_DIR) $name.status]
        while {![file exists $status] || [file size $status] == 0} {
            after 500
        }
    }
    return [lmap name $names {
        check $name [expr {[string trim [slurp [file join $env(SIGNOFF_DIR) $name.status]]] ne "0"}] 0
    }]
}

# read a run's log, failing on any error or failed measure that the caller does not expect
proc filter::check {name failed may_fail_measures} {
    global env
    set log [file join $env(SIGNOFF_DIR) $name.log]
    set notes [file join $env(SIGNOFF_DIR) $name.stderr]
    set output [slurp $log]
    set lines [split "$output\n[slurp $notes]" \n]
    if {$may_fail_measures} {
        set lines [lsearch -all -inline -not -regexp $lines {^Error: measure\M|^\s*meas\M.*\mfailed!$}]
    }
    if {$failed || [regexp -line {^\s*(Error|ERROR|Fatal)\M|simulation\(s\) aborted|Timestep too small} [join $lines \n]]} {
        error "ngspice failed on $name, see $log"
    }
    return $output
}

# set an f0 or Q code on the inverter inputs of the pins, low for a one bit
proc filter::code_lines {pins bits high code} {
    set lines {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? 0 : $high}]
        lappend lines "alter v${pins}_${bit}n dc = $level"
    }
    return [join $lines \n]
}

# find the band-pass peak and its -3 dB points at vout, tagged with the code, then free the sweep,
# since a session of 128 sweeps otherwise holds about 3.6 GB
proc filter::band_pass_lines {tag code {sweep "ac dec 100 20k 20meg"}} {
    return [join [list \
        $sweep \
        "let pk = -1" "let fl = -1" "let fh = -1" \
        "meas ac pk max vm(vout)" \
        "let th = pk/sqrt(2)" \
        "meas ac fl when vm(vout)=\$&th rise=1" \
        "meas ac fh when vm(vout)=\$&th fall=1" \
        "echo $tag $code \$&pk \$&fl \$&fh" \
        "destroy all"] \n]
}

# search the f0 code nearest 1 MHz at 27 C and 1.8 V on the corner's process and passives:
# every eighth code first, then every code within eight of the nearest, since f0 rises with the code
proc filter::trim_search {header} {
    variable trim_first
    variable trim_last
    variable trim_target
    set coarse [list $trim_last]
    for {set code $trim_first} {$code < $trim_last} {incr code 8} {
        lappend coarse $code
    }
    set points [sweep_codes trimcoarse $header [lsort -integer $coarse]]
    set best [measure::nearest_code $points $trim_target]
    set fine {}
    for {set code [expr {max($trim_first, $best - 8)}]} {$code <= min($trim_last, $best + 8)} {incr code} {
        lappend fine $code
    }
    set points [sweep_codes trimfine $header $fine]
    return [list [measure::nearest_code $points $trim_target] $points]
}

# band-pass f0 at each of a list of codes, at 27 C and 1.8 V, as code -> f0, each operating point
# found by source stepping, which is three times as fast as the gmin stepping that a code change needs
proc filter::sweep_codes {name header codes} {
    set control [list "option klu noopiter gminsteps=0"]
    foreach code $codes {
        lappend control [code_lines f0 7 1.8 $code] [band_pass_lines trimpoint $code]
    }
    set log [simulate $name [deck benches/bp.sp [measure::header_at $header 27 1.8] {} [join $control \n]]]
    set points [measure::sweep_points $log]
    if {[dict size $points] != [llength $codes]} {
        error "the trim sweep gave [dict size $points] of [llength $codes] codes"
    }
    return $points
}

# run one bench at each f0 code and read one figure from each log, as code -> {figure log}
proc filter::run_codes {label bench header codes figure} {
    set results [dict create]
    foreach code [lsort -unique -integer $codes] {
        puts stderr "$label: $bench at f0 code $code"
        set log [simulate ${label}_code$code [deck $bench $header [list f0code $code]]]
        dict set results $code [list [measure::figure $log $figure] $log]
    }
    return $results
}

# run a bench at the nominal and the trimmed code and pick the worse, as a dict of trim, runs, figures and worse
proc filter::worse_of_codes {label bench header figure} {
    variable trim_first
    variable trim_last
    variable nominal_code
    puts stderr "$label: trim search over f0 codes $trim_first to $trim_last at 27 C and 1.8 V"
    set trim [lindex [trim_search $header] 0]
    puts stderr "$label: trimmed f0 code $trim"
    set runs [run_codes $label $bench $header [list $nominal_code $trim] $figure]
    set figures [dict map {code run} $runs {lindex $run 0}]
    set worse [measure::worse_code $figures]
    puts stderr "$label: f0 code $worse is the worse"
    return [dict create trim $trim runs $runs figures $figures worse $worse]
}
