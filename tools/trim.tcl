# Shiquad f0 trim search
source [file join [file dirname [info script]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set folder $env(SIGNOFF_DIR)
set target 1e6
set first_code 8
set last_code 90

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# strip the project's own .include lines, which point at files already read in
proc body {path} {
    regsub -all -line {^\.include\s.*$} [slurp $path] "" text
    return $text
}

# run one deck, and fail on any ngspice error
proc simulate {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    spill $deck $text
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    set output [slurp $log]
    if {$failed || [regexp -line {^\s*(Error|ERROR|Fatal)\M|simulation\(s\) aborted|Timestep too small} $output]} {
        puts stderr "trim: ngspice failed on $name, see $log"
        exit 1
    }
    return $output
}

# set a code on the inverter inputs of the pins
proc code_lines {high code} {
    set lines {}
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? 0 : $high}]
        lappend lines "alter vf0_${bit}n dc = $level"
    }
    return [join $lines \n]
}

proc band_pass_lines {code} {
    return [join [list \
        "ac dec 100 20k 20meg" \
        "let pk = -1" "let fl = -1" "let fh = -1" \
        "meas ac pk max vm(vout)" \
        "let th = pk/sqrt(2)" \
        "meas ac fl when vm(vout)=\$&th rise=1" \
        "meas ac fh when vm(vout)=\$&th fall=1" \
        "echo trimpoint $code \$&pk \$&fl \$&fh"] \n]
}

proc deck {header control} {
    global root env
    set parts [list "* Shiquad trim" $header ".include $env(SIGNOFF_NETLIST)"]
    lappend parts [body [file join $root cells shiquad.spice]]
    lappend parts [body [file join $root benches harness.spice]]
    lappend parts [body [file join $root benches pins.spice]]
    lappend parts {
.param f0code=31 qcode=7
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vsig sig mid dc 0 ac 1
vmode_2n mode_2n 0 {vdd}
vmode_1n mode_1n 0 {vdd}
vmode_0n mode_0n 0 0
}
    lappend parts ".control\nset num_threads=1\n$control\n.endc\n.end"
    return [join $parts \n]
}

try {
    set header [slurp $env(SIGNOFF_HEADER)]

    # sweep the codes at 27 C and 1.8 V on the corner's process and passives
    puts stderr "trim: sweeping f0 codes $first_code to $last_code at 27 C and 1.8 V"
    set control {}
    for {set code $first_code} {$code <= $last_code} {incr code} {
        lappend control [code_lines 1.8 $code] [band_pass_lines $code]
    }
    set sweep [simulate sweep [deck [measure::header_at $header 27 1.8] [join $control \n]]]
    set points [measure::sweep_points $sweep]
    if {[dict size $points] != $last_code - $first_code + 1} {
        error "the sweep gave [dict size $points] of [expr {$last_code - $first_code + 1}] codes"
    }
    set code [measure::nearest_code $points $target]
    puts stderr "trim: code $code is nearest 1 MHz"

    # hold the code at the corner's own temperature and supply
    set held [simulate held [deck $header "[code_lines $env(SIGNOFF_VDD) $code]\n[band_pass_lines $code]"]]
    set f0 [dict get [measure::sweep_points $held] $code]
} on error message {
    puts stderr "trim: $message"
    exit 1
}

puts "code = $code"
puts "f0_27c_mhz = [format %.5f [expr {[dict get $points $code] / 1e6}]]"
puts "f0_mhz = [format %.5f [expr {$f0 / 1e6}]]"
