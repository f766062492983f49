# Shiquad datasheet plots
source [file join [file dirname [file normalize [info script]]] filter.tcl]

namespace eval plots {
    variable corners {tt ss_cold ff_hot}
    variable folder build/plots
    variable labels {
        tt "tt, 1.8 V, 27 C"
        ss_cold "ss_cold, 1.62 V, -40 C"
        ff_hot "ff_hot, 1.98 V, 85 C"
    }
    variable size "640,400"
}

# ---------------------------------------------------------------- data runs, started by signoff

# five modes through the pins at nominal codes
proc plots::data_modes {header dir} {
    set control [join [list \
        "ac dec 50 10k 10meg" \
        "meas ac pk max vm(out_bp)" \
        "let th = pk/sqrt(2)" \
        "meas ac fl when vm(out_bp)=\$&th rise=1" \
        "meas ac fh when vm(out_bp)=\$&th fall=1" \
        "let f0_hz = sqrt(fl*fh)" \
        "let q = f0_hz/(fh - fl)" \
        "print f0_hz q" \
        "let lp_db = db(out_lp)" \
        "let bp_db = db(out_bp)" \
        "let hp_db = db(out_hp)" \
        "let bs_db = db(out_bs)" \
        "let ap_db = db(out_ap)" \
        "let ap_phase = cph(out_ap)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $dir/modes.dat lp_db bp_db hp_db bs_db ap_db ap_phase"] \n]
    set log [filter::simulate modes [filter::deck benches/modes.sp $header {} $control]]
    puts "f0_mhz = [format %.4f [expr {[measure::figure $log f0_hz] / 1e6}]]"
    puts "q = [format %.4f [measure::figure $log q]]"
}

# low-pass output noise density with every device's share
proc plots::data_noise {header dir} {
    set control [join [list \
        "noise v(vout) vsig dec 40 10k 5meg 1" \
        "setplot noise1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $dir/noise.dat all" \
        "setplot noise2" \
        "let vn_uvrms = onoise_total*1e6" \
        "print vn_uvrms"] \n]
    set log [filter::simulate noise [filter::deck benches/noise.sp $header {} $control]]
    puts "vn_uvrms = [format %.3f [measure::figure $log vn_uvrms]]"
}

# OTA4 tail and master current through the supply ramp at f0 code 31
proc plots::data_startup {header dir} {
    set device "@m.xdut.xota4.xsega.xmt.msky130_fd_pr__nfet_01v8\[id\]"
    set control [join [list \
        "save i(vmaster) $device" \
        "tran 10n 30u" \
        "let tail_ua = $device*1e6" \
        "let master_ua = i(vmaster)*1e6" \
        "meas tran tail_final_ua avg tail_ua from=29u to=30u" \
        "print tail_final_ua" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $dir/startup.dat tail_ua master_ua"] \n]
    set log [filter::simulate startup [filter::deck benches/startup.sp $header {} $control]]
    puts "tail_final_ua = [format %.4f [measure::figure $log tail_final_ua]]"
}

# ---------------------------------------------------------------- runs through signoff

# run one bench at one corner and return its run folder
# A missed row makes signoff sim exit non-zero as well, so judge the run by its figure line.
proc plots::simulate {config bench corner} {
    set run [file join build signoff [file rootname [file tail $config]].sim.$bench spec $bench $corner]
    file delete -force $run

    puts "plots: $bench at $corner ([file tail $config])"
    catch {exec signoff sim $config $bench --corner $corner 2>@1} output
    set line [lsearch -inline -glob [split $output \n] "$bench $corner:*"]
    if {![regexp {^\S+ \S+: \S+=\S+} $line] || [string match "*exited*" $line] || ![file isdirectory $run]} {
        error "signoff sim $bench at $corner failed:\n$output"
    }
    puts "plots: $line"
    return $run
}

# keep a file of a run under the plot folder
proc plots::keep {run name target} {
    variable folder
    set source [file join $run $name]
    if {![file exists $source]} {
        error "the run in $run wrote no $name"
    }
    file copy -force $source [file join $folder $target]
}

# say what the whole-filter netlist held
proc plots::netlist_kind {run} {
    if {[regexp {loop_core, extracted} [filter::slurp [file join $run cells.spice]]]} {
        return "extracted loop_core, other blocks schematic"
    }
    return "schematic"
}

# ---------------------------------------------------------------- data files

# read a wrdata table with a header line into a dict of columns by name
# wrdata repeats the scale as a column of its own, so only the first column of a name is kept.
proc plots::table {path} {
    set lines [split [string trim [filter::slurp $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "garbled row in $path: [string range $line 0 80]"
        }
        set seen {}
        foreach name $names word $words {
            if {[dict exists $seen $name]} continue
            dict set seen $name 1
            dict lappend columns $name [measure::number $word "$name in $path"]
        }
    }
    return $columns
}

proc plots::write_rows {path header rows} {
    set lines [list "# $header"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    filter::spill $path [join $lines \n]
}

# modes: magnitudes, AP phase in degrees and AP group delay in us
proc plots::modes_rows {path} {
    set table [table $path]
    set frequency [dict get $table frequency]
    set phase [dict get $table ap_phase]
    set rows {}
    for {set i 0} {$i < [llength $frequency]} {incr i} {
        set f [lindex $frequency $i]
        set j [expr {$i == 0 ? 1 : $i}]
        set slope [expr {([lindex $phase $j] - [lindex $phase [expr {$j - 1}]]) / ([lindex $frequency $j] - [lindex $frequency [expr {$j - 1}]])}]
        set row [list $f]
        foreach name {lp_db bp_db hp_db bs_db ap_db} {
            lappend row [lindex [dict get $table $name] $i]
        }
        lappend row [expr {[lindex $phase $i] * 180 / acos(-1)}] [expr {-$slope / (2 * acos(-1)) * 1e6}]
        lappend rows $row
    }
    return $rows
}

# noise: total density and the largest blocks, in nV/rtHz, with the blocks' integrated noise;
# roles from measure::extracted_roles name the extracted loop's devices by OTA
proc plots::noise_rows {path count {extracted {}}} {
    set table [table $path]
    set frequency [dict get $table frequency]
    set total [dict get $table onoise_spectrum]
    set names [lsearch -all -inline -not [lsearch -all -inline -glob [dict keys $table] onoise*] onoise_spectrum]

    # split every frequency point by block, as the integrated report does
    set densities [dict create]
    for {set i 0} {$i < [llength $frequency]} {incr i} {
        set lines [list "onoise_total = [lindex $total $i]"]
        foreach name $names {
            lappend lines "onoise_total[string range $name 6 end] = [lindex [dict get $table $name] $i]"
        }
        lassign [measure::noise_devices [join $lines \n] $extracted] - devices
        foreach row [measure::noise_groups $devices 0] {
            dict set densities [lindex $row 0] $i [expr {[lindex $row 1] * 1e3}]
        }
    }

    # rank the blocks by their noise power over the band
    set powers {}
    dict for {block points} $densities {
        set power 0.0
        for {set i 1} {$i < [llength $frequency]} {incr i} {
            set step [expr {[lindex $frequency $i] - [lindex $frequency [expr {$i - 1}]]}]
            set a [dict get $points [expr {$i - 1}]]
            set b [dict get $points $i]
            set power [expr {$power + $step * ($a * $a + $b * $b) / 2}]
        }
        lappend powers [list $block [expr {sqrt($power) / 1e3}]]
    }
    set largest [lrange [lsort -real -decreasing -index 1 $powers] 0 [expr {$count - 1}]]

    set rows {}
    for {set i 0} {$i < [llength $frequency]} {incr i} {
        set row [list [lindex $frequency $i] [expr {[lindex $total $i] * 1e9}]]
        foreach pair $largest {
            lappend row [dict get $densities [lindex $pair 0] $i]
        }
        lappend rows $row
    }
    return [list $largest $rows]
}

# tuning: f0 in MHz and Q by code
proc plots::tune_rows {path tag} {
    set rows {}
    dict for {code point} [measure::band_points [filter::slurp $path] $tag] {
        lassign $point f0 q
        lappend rows [list $code [expr {$f0 / 1e6}] $q]
    }
    return [lsort -integer -index 0 $rows]
}

# ---------------------------------------------------------------- pictures

proc plots::gnuplot {name script} {
    variable folder
    set path [file join $folder $name.gp]
    set png doc/$name.png
    file delete $png
    filter::spill $path $script
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed on $name: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    puts "plots: wrote $png ([expr {[file size $png] / 1024}] kB)"
}

proc plots::terminal {name} {
    variable size
    return "set terminal pngcairo size $size font \"sans,9\" noenhanced\nset output \"doc/$name.png\"\nset grid\nset key box opaque"
}

# name a noise block for the legend
proc plots::block_label {block} {
    set name [measure::block_name $block]
    set labels {
        ota1 "OTA1"
        ota2 "OTA2"
        ota3 "OTA3"
        ota4 "OTA4, I-V converter"
        ota5 "OTA5"
        bench "bench resistors"
        dacf "f0 DAC"
        dacq "Q DAC"
        bias "bias"
        sel "tap selector"
        filter "filter top level"
    }
    if {[dict exists $labels $name]} {
        return [dict get $labels $name]
    }
    return $name
}

proc plots::label_of {corner} {
    variable labels
    return [dict get $labels $corner]
}

# ---------------------------------------------------------------- main

proc plots::main {} {
    variable folder
    variable corners
    file mkdir $folder doc
    foreach tool {signoff gnuplot ngspice} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }

    # mode responses at tt
    set run [simulate tools/plots.toml plot_modes tt]
    keep $run modes.dat modes_tt.wrdata
    set kind [netlist_kind $run]
    write_rows $folder/modes_tt.dat "f lp_db bp_db hp_db bs_db ap_db ap_phase_deg ap_delay_us" [modes_rows $folder/modes_tt.wrdata]
    gnuplot modes [join [list [terminal modes] \
        "set multiplot layout 2,1 title \"Mode responses at nominal codes (f0 31, Q 7), [label_of tt]\\n$kind\"" \
        "set lmargin at screen 0.1" "set rmargin at screen 0.84" \
        "set logscale x" "set format x \"%.0s%cHz\"" "set xrange \[10e3:10e6\]" \
        "set ylabel \"gain (dB)\"" "set yrange \[-60:10\]" "set key outside right top" \
        "plot for \[c=2:6\] \"$folder/modes_tt.dat\" using 1:c with lines lw 1.5 title word(\"LP BP HP BS AP\", c - 1)" \
        "set ylabel \"AP phase (deg)\"" "set yrange \[*:*\]" "set y2label \"AP group delay (us)\"" "set y2tics" "set ytics nomirror" \
        "set key inside left bottom" "set xlabel \"frequency\"" \
        "plot \"$folder/modes_tt.dat\" using 1:7 with lines lw 1.5 title \"AP phase\", \"\" using 1:8 axes x1y2 with lines lw 1.5 dt 2 title \"AP group delay\"" \
        "unset multiplot"] \n]

    # noise at tt
    set run [simulate tools/plots.toml plot_noise tt]
    keep $run noise.dat noise_tt.wrdata
    keep $run command.log noise_tt.log
    keep $run cells.spice noise_tt_cells.spice
    set vn [measure::figure [filter::slurp $folder/noise_tt.log] vn_uvrms]
    set extracted [measure::extracted_roles [filter::slurp $folder/noise_tt_cells.spice] loop_core xdut.xfilter.xcore]
    lassign [noise_rows $folder/noise_tt.wrdata 3 $extracted] largest rows
    write_rows $folder/noise_tt.dat "f total_nv [lmap pair $largest {lindex $pair 0}]" $rows
    set titles [list "\"total ([format %.0f $vn] uVrms)\""]
    foreach pair $largest {
        lappend titles "\"[block_label [lindex $pair 0]] ([format %.0f [lindex $pair 1]] uVrms)\""
    }
    set curves {}
    foreach title $titles column [lrange {2 3 4 5 6} 0 [llength $largest]] {
        lappend curves "\"$folder/noise_tt.dat\" using 1:$column with lines lw 1.5 title $title"
    }
    gnuplot noise [join [list [terminal noise] \
        "set title \"LP output noise at nominal codes, [label_of tt], [netlist_kind $run]\\nintegrated from 10 kHz to 5 MHz in parentheses\"" \
        "set logscale xy" "set format x \"%.0s%cHz\"" "set xrange \[10e3:5e6\]" "set yrange \[1:300\]" \
        "set xlabel \"frequency\"" "set ylabel \"output noise (nV/rtHz)\"" "set key right top" \
        "plot [join $curves {, }]"] \n]

    # start-up and tuning at every corner
    set startup_curves {}
    set f0_curves {}
    set q_curves {}
    foreach corner $corners {
        set run [simulate tools/plots.toml plot_startup $corner]
        keep $run startup.dat startup_$corner.wrdata
        set table [table $folder/startup_$corner.wrdata]
        set rows [lmap t [dict get $table time] tail [dict get $table tail_ua] master [dict get $table master_ua] {
            list [expr {$t * 1e6}] $tail $master
        }]
        write_rows $folder/startup_$corner.dat "t_us tail_ua master_ua" $rows
        set startup_kind [netlist_kind $run]
        lappend startup_curves "\"$folder/startup_$corner.dat\" using 1:2 with lines lw 1.5 title \"[label_of $corner]\""

        set run [simulate signoff/shiquad.toml tune $corner]
        keep $run tune_nominal.log tune_nominal_$corner.log
        keep $run tune_planes_a.log tune_planes_a_$corner.log
        keep $run tune_planes_b.log tune_planes_b_$corner.log
        write_rows $folder/f0_$corner.dat "f0_code f0_mhz q" [tune_rows $folder/tune_nominal_$corner.log f0plane7]
        set planes [file join $folder tune_planes_$corner.log]
        filter::spill $planes "[filter::slurp $folder/tune_planes_a_$corner.log]\n[filter::slurp $folder/tune_planes_b_$corner.log]"
        write_rows $folder/q_$corner.dat "q_code f0_mhz q" [tune_rows $planes qplane31]
        set tune_kind [netlist_kind $run]
        lappend f0_curves "\"$folder/f0_$corner.dat\" using 1:2 with lines lw 1.5 title \"[label_of $corner]\""
        lappend q_curves "\"$folder/q_$corner.dat\" using 1:3 with linespoints pt 7 ps 0.4 lw 1.5 title \"[label_of $corner]\""
    }

    gnuplot startup [join [list [terminal startup] \
        "set title \"OTA4 tail current after a 1 us supply ramp at f0 code 31\\n$startup_kind\"" \
        "set xlabel \"time (us)\"" "set ylabel \"tail current (uA)\"" "set xrange \[0:20\]" "set key right bottom" \
        "plot [join $startup_curves {, }]"] \n]

    gnuplot tuning [join [list [terminal tuning] \
        "set multiplot layout 1,2 title \"Band-pass f0 and Q by code, $tune_kind\"" \
        "set xlabel \"f0 code (Q code 7)\"" "set ylabel \"f0 (MHz)\"" "set xrange \[0:127\]" "set yrange \[0:3\]" "set key left top" \
        "plot [join $f0_curves {, }]" \
        "set xlabel \"Q code (f0 code 31)\"" "set ylabel \"Q\"" "set xrange \[0:31\]" "set yrange \[0.3:2.3\]" "set key right top" \
        "plot [join $q_curves {, }]" \
        "unset multiplot"] \n]
}

# run only when started as a script, so that the tests can source the procedures
if {[info script] ne $::argv0} {
    return
}

try {
    if {[lindex $argv 0] eq "data"} {
        set header [filter::slurp $env(SIGNOFF_HEADER)]
        plots::data_[lindex $argv 1] $header [file normalize $env(SIGNOFF_DIR)]
    } else {
        plots::main
    }
} on error message {
    puts stderr "plots: $message"
    exit 1
}
