# Shiquad measurement procedures

namespace eval measure {
    variable roles {pair nmos_mirror pmos_mirror tail_bias outside}
}

# check one number
proc measure::number {word what} {
    if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
        error "$what is not a finite number: '$word'"
    }
    return $word
}

# read band-pass lines "TAG CODE PEAK FLOW FHIGH" into a dict code -> {f0 q peak}
proc measure::band_points {text tag} {
    set points [dict create]
    foreach line [split $text \n] {
        if {[lindex [regexp -all -inline {\S+} $line] 0] ne $tag} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5} {
            error "garbled sweep line: '$line'"
        }
        lassign $words - code peak low high
        if {![string is integer -strict $code] || $code < 0 || $code > 127} {
            error "sweep line has no valid code: '$line'"
        }
        foreach word [list $peak $low $high] {
            number $word "sweep value of code $code"
        }
        if {$peak <= 0 || $low <= 0 || $high <= $low} {
            error "code $code has no band-pass peak between its -3 dB points"
        }
        if {[dict exists $points $code]} {
            error "code $code appears twice in the sweep"
        }
        set f0 [expr {sqrt($low * $high)}]
        dict set points $code [list $f0 [expr {$f0 / ($high - $low)}] $peak]
    }
    if {[dict size $points] == 0} {
        error "the sweep holds no $tag lines"
    }
    return $points
}

# read trim sweep points into a dict code -> f0
proc measure::sweep_points {text} {
    dict map {code point} [band_points $text trimpoint] {lindex $point 0}
}

# pick the code whose f0 lies nearest the target
proc measure::nearest_code {points target} {
    if {[dict size $points] < 3} {
        error "a trim search needs at least three codes"
    }
    set codes [lsort -integer [dict keys $points]]
    set best ""
    foreach code $codes {
        set error [expr {abs([dict get $points $code] - $target)}]
        if {$best eq "" || $error < $best_error} {
            set best $code
            set best_error $error
        }
    }

    # an answer at the end of the swept range may lie outside it
    if {$best == [lindex $codes 0] || $best == [lindex $codes end]} {
        error "the nearest code $best is at the end of the swept range [lindex $codes 0] to [lindex $codes end]"
    }
    return $best
}

# rewrite a model header for another temperature and supply
proc measure::header_at {header temp vdd} {
    set count_temp [regsub -all -line {^\.temp\s+\S+\s*$} $header ".temp $temp" header]
    set count_vdd [regsub -all -line {^\.param\s+vdd\s*=\s*\S+\s*$} $header ".param vdd=$vdd" header]
    if {$count_temp != 1 || $count_vdd != 1} {
        error "the header must hold one .temp card and one .param vdd card"
    }
    return $header
}

# count the steps from one code to the next that do not go the given way (rise or fall)
proc measure::wrong_steps {values direction} {
    if {$direction ni {rise fall}} {
        error "a step goes to rise or fall, not '$direction'"
    }
    set codes [lsort -integer [dict keys $values]]
    if {[llength $codes] < 2} {
        error "a step count needs at least two codes"
    }
    if {[lindex $codes end] - [lindex $codes 0] != [llength $codes] - 1} {
        error "the codes [lindex $codes 0] to [lindex $codes end] have gaps"
    }
    set count 0
    set previous ""
    foreach code $codes {
        set value [number [dict get $values $code] "value of code $code"]
        if {$previous ne ""} {
            if {$direction eq "rise" ? $value <= $previous : $value >= $previous} {
                incr count
            }
        }
        set previous $value
    }
    return $count
}

# lowest and highest f0 over the codes around the nominal one whose Q stays within the tolerance
proc measure::tuning_span {points nominal tolerance} {
    if {![dict exists $points $nominal]} {
        error "the sweep has no nominal code $nominal"
    }
    set q_nominal [lindex [dict get $points $nominal] 1]
    set low [lindex [dict get $points $nominal] 0]
    set high $low
    foreach step {-1 1} {
        for {set code [expr {$nominal + $step}]} {[dict exists $points $code]} {incr code $step} {
            lassign [dict get $points $code] f0 q
            if {abs($q / $q_nominal - 1) > $tolerance} break
            set low [expr {min($low, $f0)}]
            set high [expr {max($high, $f0)}]
        }
    }
    return [list $low $high]
}

# largest deviation of Q from the nominal code's, in %, over the codes with f0 from low to high
proc measure::q_deviation {points nominal low high} {
    if {![dict exists $points $nominal]} {
        error "the sweep has no nominal code $nominal"
    }
    set q_nominal [lindex [dict get $points $nominal] 1]
    set worst ""
    dict for {code point} $points {
        lassign $point f0 q
        if {$f0 < $low || $f0 > $high} continue
        set deviation [expr {abs($q / $q_nominal - 1) * 100}]
        if {$worst eq "" || $deviation > $worst} {
            set worst $deviation
        }
    }
    if {$worst eq ""} {
        error "no code has f0 from $low to $high"
    }
    return $worst
}

# read the last "name = value" that ngspice printed
proc measure::figure {text name} {
    set found ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\\\.} $name]\\s*=\\s*(\\S*)\\s*$" $line -> word]} {
            set found [list $word]
        }
    }
    if {$found eq ""} {
        error "no figure $name in the log"
    }
    return [number [lindex $found 0] $name]
}

# pick the code whose figure is largest, the lower code on a tie
proc measure::worse_code {figures} {
    if {[dict size $figures] == 0} {
        error "no figures to compare"
    }
    set best ""
    foreach code [lsort -integer [dict keys $figures]] {
        set value [number [dict get $figures $code] "figure of code $code"]
        if {$best eq "" || $value > $best_value} {
            set best $code
            set best_value $value
        }
    }
    return $best
}

# split a device path into its block and device, dropping the kit's inner instances
proc measure::noise_owner {path} {
    set segments [lrange [split $path .] 0 end-1]
    while {[llength $segments] > 1 && [regexp {^x\d+$} [lindex $segments end]]} {
        set segments [lrange $segments 0 end-1]
    }
    if {[llength $segments] == 0} {
        return [list bench $path]
    }
    if {[lindex $segments 0] ne "xdut"} {
        return [list bench [lindex $segments end]]
    }
    set device [lindex $segments end]
    set block [join [lrange $segments 0 end-1] .]
    if {$block eq ""} {
        set block xdut
    }
    return [list $block $device]
}

# name a block by its last instance, without the x
proc measure::block_name {block} {
    if {$block eq "bench"} {
        return bench
    }
    if {$block eq "xdut"} {
        return top
    }
    return [string range [lindex [split $block .] end] 1 end]
}

# role of a device by its name in the ota cell, an OTA4 segment (ota_iv) or OTA4's gain decode
proc measure::noise_role {block device} {
    set owner [lindex [split $block .] end]
    if {![string match xota* $owner] && ![string match xseg* $owner]} {
        return outside
    }
    switch -regexp -- [string tolower $device] {
        {^xen} { return tail_bias }
        {^xm[12]$} { return pair }
        {^x(mn|rn)} { return nmos_mirror }
        {^xm[pc]} { return pmos_mirror }
        {^xcs[ab]$} { return pmos_mirror }
        {^xm(t|ib|bs|bp)$} { return tail_bias }
    }

    # A new device in the OTA must get a role here, else the role totals would hide it.
    error "no noise role for $device in $block"
}

# map the kit devices of an extracted cell to their OTA and role by the nets they touch,
# as instance path -> {block role}, since extraction renumbers the devices
proc measure::extracted_roles {text cell instance {supplies {vdd vss}}} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # collect the kit devices of the cell with their nets
    set devices {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            continue
        }
        if {!$inside || ![string match x* [lindex $words 0]]} continue
        set model [lsearch -inline -glob $words sky130_fd_pr__*]
        if {$model eq "" || [string match *cap_mim* $model]} continue
        set nets [lrange $words 1 [expr {[lsearch -exact $words $model] - 1}]]
        set ota ""
        foreach net $nets {
            if {[regexp {^(xota\d+)_} $net -> ota]} break
        }
        lappend devices [list $instance.[lindex $words 0] $model $nets $ota]
    }

    # give a device without an inner OTA net the one OTA that its other nets reach,
    # twice, since a degeneration resistor reaches its OTA through the source node only
    for {set round 0} {$round < 2} {incr round} {
        set reach [dict create]
        foreach device $devices {
            lassign $device - - nets ota
            if {$ota eq ""} continue
            foreach net $nets {
                if {$net ni $supplies && (![dict exists $reach $net] || $ota ni [dict get $reach $net])} {
                    dict lappend reach $net $ota
                }
            }
        }
        set devices [lmap device $devices {
            lassign $device path model nets ota
            if {$ota eq ""} {
                set found {}
                foreach net $nets {
                    if {[dict exists $reach $net]} {
                        foreach candidate [dict get $reach $net] {
                            if {$candidate ni $found} {
                                lappend found $candidate
                            }
                        }
                    }
                }
                if {[llength $found] == 1} {
                    set ota [lindex $found 0]
                }
            }
            list $path $model $nets $ota
        }]
    }

    # name each device's role by its type and connection
    set roles [dict create]
    foreach device $devices {
        lassign $device path model nets ota
        if {$ota eq ""} {
            dict set roles $path [list $instance outside]
            continue
        }
        lassign $nets drain gate source
        switch -glob -- $model {
            *nfet_01v8_lvt {
                set role [expr {$source eq "${ota}_tail" ? "pair" : "nmos_mirror"}]
            }
            *res_high_po* {
                set role nmos_mirror
            }
            *nfet_01v8 {
                set role [expr {[regexp "^${ota}_s\[ab\]\$" $gate] ? "pmos_mirror" : "tail_bias"}]
            }
            *pfet_01v8_lvt {
                set role [expr {$drain eq $gate && $gate eq "${ota}_vbp" ? "tail_bias" : "pmos_mirror"}]
            }
            default {
                error "no noise role for $model in $path"
            }
        }
        dict set roles $path [list $instance.$ota $role]
    }
    return $roles
}

# read the integrated noise of every device, with its thermal and flicker parts, in V;
# roles from extracted_roles name the devices of an extracted cell
proc measure::noise_devices {text {extracted {}}} {
    set total ""
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match onoise_total* $line]} continue
        if {![regexp {^onoise_total(\S*)\s*=\s*(\S+)$} $line -> name value]} {
            error "garbled noise line: '$line'"
        }
        number $value "noise of '$name'"
        if {$name eq ""} {
            set total $value
        } else {
            dict set values $name $value
        }
    }
    if {$total eq ""} {
        error "no onoise_total line"
    }

    # sort entries into devices and their parts, a part being a device's name plus one suffix
    set parts [dict create]
    dict for {name value} $values {
        if {[regexp {^(.+)[._]([^._]+)$} $name -> parent suffix] && [dict exists $values $parent]} {
            dict lappend parts $parent $suffix $value
        }
    }
    set devices {}
    set sum 0.0
    dict for {name value} $values {
        if {[regexp {^(.+)[._]([^._]+)$} $name -> parent] && [dict exists $values $parent]} continue
        if {![dict exists $parts $name]} {
            error "noise of '$name' has no thermal or flicker parts"
        }
        set thermal 0.0
        set flicker 0.0
        foreach {suffix part} [dict get $parts $name] {
            if {$suffix eq "1overf"} {
                set flicker [expr {$flicker + $part * $part}]
            } else {
                set thermal [expr {$thermal + $part * $part}]
            }
        }
        if {abs(sqrt($thermal + $flicker) - $value) > 0.02 * $value + 1e-12} {
            set parts_error "parts of '$name' add to [expr {sqrt($thermal + $flicker)}] V, not $value V"
        }
        if {![regexp {^[._][a-z]+\.(.+)$} $name -> path]} {
            set path [string range $name 1 end]
        }
        set owner ""
        set segments [split $path .]
        for {set last 0} {$last < [llength $segments] - 1} {incr last} {
            set prefix [join [lrange $segments 0 $last] .]
            if {[dict exists $extracted $prefix]} {
                lassign [dict get $extracted $prefix] block role
                set owner [list $block [lindex $segments $last] $role]
                break
            }
        }
        if {$owner eq ""} {
            lassign [noise_owner $path] block device
            set owner [list $block $device [noise_role $block $device]]
        }
        lappend devices [list {*}$owner $value [expr {sqrt($thermal)}] [expr {sqrt($flicker)}]]
        set sum [expr {$sum + $value * $value}]
    }

    # the devices must add up to the total, else a device was missed
    if {abs(sqrt($sum) - $total) > 0.02 * $total} {
        error "noise contributions add to [expr {sqrt($sum)}] V, not the total $total V"
    }
    if {[info exists parts_error]} {
        error $parts_error
    }
    return [list $total $devices]
}

# add device noise into groups by one field (1 block, 2 role), as {name total thermal flicker} in uVrms, largest first
proc measure::noise_groups {devices field} {
    set groups [dict create]
    foreach device $devices {
        set key [lindex $device $field]
        lassign [lrange $device 3 5] value thermal flicker
        foreach {slot part} [list 0 $value 1 $thermal 2 $flicker] {
            dict set groups $key $slot [expr {$part * $part + ([dict exists $groups $key $slot] ? [dict get $groups $key $slot] : 0.0)}]
        }
    }
    set rows {}
    dict for {key squares} $groups {
        lappend rows [list $key {*}[lmap slot {0 1 2} {expr {sqrt([dict get $squares $slot]) * 1e6}}]]
    }
    return [lsort -real -decreasing -index 1 $rows]
}

# group integrated output noise by block, largest first, as {block uVrms} pairs
proc measure::noise_blocks {text {extracted {}}} {
    lassign [noise_devices $text $extracted] total devices
    lmap row [noise_groups $devices 0] {lrange $row 0 1}
}

# read a count "name = N" from a bench log, the largest where it is printed more than once
proc measure::count {text name} {
    set worst ""
    foreach line [split $text \n] {
        if {![regexp "^\\s*[string map {. \\\\.} $name]\\s*=(.*)$" $line -> word]} continue
        set word [string trim $word]
        if {![string is digit -strict $word]} {
            error "garbled count $name: '$line'"
        }
        set value [scan $word %d]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no count $name in the log"
    }
    return $worst
}

# spread of a set of values as the largest over the smallest, less one, in %
proc measure::spread_pct {values} {
    if {[llength $values] < 2} {
        error "a spread needs at least two values"
    }
    set values [lmap value $values {number $value "spread value"}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low <= 0} {
        error "a spread needs positive values"
    }
    return [expr {($high / $low - 1) * 100}]
}
