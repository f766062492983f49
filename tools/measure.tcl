# Shiquad measurement procedures

namespace eval measure {
    variable noise_parts {\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$|_(1overf|thermal)$}
}

# check one number
proc measure::number {word what} {
    if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
        error "$what is not a finite number: '$word'"
    }
    return $word
}

# read trim sweep points "trimpoint CODE PEAK FLOW FHIGH" into a dict code -> f0
proc measure::sweep_points {text} {
    set points [dict create]
    foreach line [split $text \n] {
        if {![string match trimpoint* [string trim $line]]} continue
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
        dict set points $code [expr {sqrt($low * $high)}]
    }
    if {[dict size $points] == 0} {
        error "the sweep holds no trim points"
    }
    return $points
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

# group integrated output noise by block, largest first, as {block uVrms} pairs
proc measure::noise_blocks {text} {
    variable noise_parts
    set total ""
    set blocks [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match onoise_total* $line]} continue
        if {![regexp {^onoise_total(\S*)\s*=\s*(\S+)$} $line -> name value]} {
            error "garbled noise line: '$line'"
        }
        number $value "noise of '$name'"
        if {$name eq ""} {
            set total $value
            continue
        }
        if {[regexp $noise_parts $name]} continue
        set path [lmap part [split $name ._] {expr {[string match x* $part] ? $part : [continue]}}]
        set block [expr {[llength $path] > 1 ? [join [lrange $path 0 end-1] .] : "bench"}]
        set square [expr {$value * $value}]
        if {[dict exists $blocks $block]} {
            set square [expr {$square + [dict get $blocks $block]}]
        }
        dict set blocks $block $square
    }
    if {$total eq ""} {
        error "no onoise_total line"
    }
    set sum 0.0
    set pairs {}
    dict for {block square} $blocks {
        set sum [expr {$sum + $square}]
        lappend pairs [list $block [expr {sqrt($square) * 1e6}]]
    }

    # the blocks must add up to the total, else a device was missed
    if {abs(sqrt($sum) - $total) > 0.02 * $total} {
        error "noise contributions add to [expr {sqrt($sum)}] V, not the total $total V"
    }
    return [lsort -real -decreasing -index 1 $pairs]
}
