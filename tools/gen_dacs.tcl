# Code DAC netlist writer
#
# Run from anywhere: tclsh tools/gen_dacs.tcl ?folder?
# It writes dac_f0.spice and dac_q.spice into the folder, cells/ by default.

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {$argc > 0 ? [lindex $argv 0] : [file join $root cells]}]

# junction areas and perimeters of an nf=1 device
proc diffusion {width} {
    set area [format %.4g [expr {0.29 * $width}]]
    set perimeter [format %.4g [expr {2 * ($width + 0.29)}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc device {name drain gate source bulk model width length reason {count 1}} {
    set copies [expr {$count > 1 ? " m=$count mult=$count" : ""}]
    return "$name $drain $gate $source $bulk sky130_fd_pr__$model w=$width l=$length nf=1 [diffusion $width]$copies \$ $reason"
}

# A unit is a stack of pfet_01v8_lvt devices, deep in strong inversion at its
# current. A leg of n units is one instance with m=n mult=n, whose single draw
# carries the mismatch of n units averaged. Separate instances for every unit gave
# the same statistics but made one operating point take about 1 s.
variable stack 3
variable unit_length 20

proc unit {lines_var name gate drain reason {count 1} {width 0.42}} {
    upvar $lines_var lines
    variable stack
    variable unit_length
    set top vdd
    for {set level 1} {$level <= $stack} {incr level} {
        set suffix [string index abc [expr {$level - 1}]]
        set bottom [expr {$level == $stack ? $drain : "$name$level"}]
        set text [expr {$level == 1 ? $reason : "device $level of $stack in the stack"}]
        lappend lines [device $name$suffix $bottom $gate $top vdd pfet_01v8_lvt $width $unit_length $text $count]
        set top $bottom
    }
}

# Each bit's legs take their gates from a node that a pass device ties to the
# rail when the bit is set and a pull-up ties to vdd when it is clear. Switching
# the gates leaves no switch in the output path, and an off unit (L 60, Vsg 0)
# leaks far less than an off series switch did at ff_hot.
proc bit_gates {lines_var bits} {
    upvar $lines_var lines
    lappend lines "* bit gate switches"
    foreach bit $bits {
        lappend lines [device XG${bit}n g_$bit $bit rail vss nfet_01v8 0.42 0.5 "pass, carries no current once settled"]
        lappend lines [device XG${bit}p g_$bit $bit vdd vdd pfet_01v8 0.42 0.5 "pull-up turns the leg off"]
    }
    lappend lines ""
}

# one output copy: an always-on leg and binary legs of 1, 2, 4, ... units
proc output_copy {lines_var copy bits units_on width} {
    upvar $lines_var lines
    lappend lines "* copy $copy"
    unit lines XU${copy}_on rail $copy "$units_on units, always on" $units_on $width
    set count 1
    foreach bit $bits {
        unit lines XU${copy}_$bit g_$bit $copy "$count units" $count $width
        set count [expr {$count * 2}]
    }
    lappend lines ""
}

# Rail start-up: a replica unit against a sink of about 50 nA flags a rail
# that has not come down yet, and the kicker then pulls the rail to ground.
# The rail overshoots below its live value, and the diode pulls it back within about
# 1.5 us at ss_cold.
proc rail_kicker {lines_var gate sink_gate width} {
    upvar $lines_var lines
    lappend lines "* rail start-up"
    unit lines XKR $gate kflag "replica unit" 1 $width
    lappend lines [device XKS kflag $sink_gate vss vss nfet_01v8 0.42 16 "about 50 nA, under the replica unit's live current"]
    lappend lines [device XKIp kick kflag vdd vdd pfet_01v8 0.42 1 "flag inverter, idle once the rail is live"]
    lappend lines [device XKIn kick kflag vss vss nfet_01v8 0.42 1 "flag inverter"]
    lappend lines [device XKP $gate kick vss vss nfet_01v8 1 0.5 "pulls the rail down until the replica conducts"]
    lappend lines ""
}

# Input mirror with cascoded diode and sink. The cascode gates sit on the input
# pin and the mirror gates one resistor drop below it, so the input units and the
# sink units both work at about that drop of Vds. A plain sink sat at the rail's
# voltage, which follows vdd, and gave up to 1.9% of gain error at ff_highrc.
proc input_mirror {lines_var input inputs sinks unit_current resistor_length resistor_reason cascode} {
    upvar $lines_var lines
    set cascode_reason [expr {$cascode eq "nfet_01v8_lvt" ? ", low threshold to leave the input units about 0.2 V over the small drop" : ""}]
    lappend lines "* input resistor"
    lappend lines "XRM $input mirror vss sky130_fd_pr__res_high_po_0p69 l=$resistor_length \$ $resistor_reason"
    lappend lines ""
    lappend lines "* input diode"
    for {set index 0} {$index < $inputs} {incr index} {
        lappend lines [device XMI$index input_drain mirror vss vss nfet_01v8 8 16 "input unit $index of $inputs, $unit_current"]
    }
    for {set index 0} {$index < $inputs} {incr index} {
        lappend lines [device XMIC$index mirror $input input_drain vss $cascode 8 2 "cascode of input unit $index, short for little gate charge on $input$cascode_reason"]
    }
    lappend lines ""
    lappend lines "* sink into the rail diode, $sinks units"
    for {set index 0} {$index < $sinks} {incr index} {
        lappend lines [device XMS$index sink_drain mirror vss vss nfet_01v8 8 16 "sink unit $index of $sinks"]
    }
    for {set index 0} {$index < $sinks} {incr index} {
        lappend lines [device XMSC$index rail $input sink_drain vss $cascode 8 2 "cascode of sink unit $index"]
    }
    lappend lines ""
}

proc write_cell {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "gen_dacs: wrote $path"
}

# f0 DAC, If = iref (code + 33) / 160
# Two devices (L 40) a unit halve the rail's time constant against L 60, which the
# start-up from a supply ramp needs, and leave the mismatch well inside the DAC rows.
set stack 2
set bits {f0_6 f0_5 f0_4 f0_3 f0_2 f0_1 f0_0}
set lines {}
lappend lines "* Seven-bit current DAC"
lappend lines "* Generated by tools/gen_dacs.tcl. Edit the script and run it again, not this file."
lappend lines ".subckt dac_f0 iref $bits if2 if3 ifq vdd vss"
lappend lines ""
input_mirror lines iref 10 8 "1 uA each" 39 "about 20 kOhm, 0.2 V of Vds for the input and sink units at 10 uA" nfet_01v8
lappend lines "* rail diode, 128 units at iref / 160"
unit lines XR rail rail "diode, 128 units" 128
lappend lines ""
bit_gates lines $bits
rail_kicker lines rail mirror 0.42
foreach copy {if2 if3 ifq} {
    output_copy lines $copy [lreverse $bits] 33 0.42
}
lappend lines "* wire loads"
lappend lines "Cw_rail rail vss 20f"
lappend lines "Cw_kflag kflag vss 2f"
lappend lines "Cw_kick kick vss 2f"
lappend lines ".ends dac_f0"
write_cell [file join $folder dac_f0.spice] $lines

# Q DAC, iq = ifq (code + 6) / 13
# The Q units keep L 60 for matching, so the rail diode runs at twice ifq for speed.
set stack 3
set unit_length 20
set bits {q_4 q_3 q_2 q_1 q_0}
set lines {}
lappend lines "* Five-bit current DAC"
lappend lines "* Generated by tools/gen_dacs.tcl. Edit the script and run it again, not this file."
lappend lines ".subckt dac_q ifq $bits iq1 iq5 vdd vss"
lappend lines ""
input_mirror lines ifq 4 8 "1 uA each at f0 code 31" 16 "about 8 kOhm, 30 mV at f0 code 31, small so that the f0 DAC's ifq copy keeps its headroom at f0 code 127 and 1.62 V" nfet_01v8_lvt
lappend lines "* rail diode, 26 units at ifq / 13"
unit lines XR rail rail "diode, 26 units of W 1.68, four times the f0 unit, for the Q units' wider current range" 26 1.68
lappend lines ""
bit_gates lines $bits
rail_kicker lines rail mirror 1.68
foreach copy {iq1 iq5} {
    output_copy lines $copy [lreverse $bits] 6 1.68
}
lappend lines "* wire loads"
lappend lines "Cw_rail rail vss 10f"
lappend lines "Cw_kflag kflag vss 2f"
lappend lines "Cw_kick kick vss 2f"
lappend lines ".ends dac_q"
write_cell [file join $folder dac_q.spice] $lines
