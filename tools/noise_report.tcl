# Shiquad noise contributors
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval noise_report {}

proc noise_report::line {name value} {
    return "$name = [format %.3f $value]"
}

# list total, thermal and flicker noise per block and per OTA role as figure lines, in uVrms
proc noise_report::figures {text {extracted {}}} {
    lassign [measure::noise_devices $text $extracted] total devices
    set lines {}

    # group by block
    set seen {}
    foreach row [measure::noise_groups $devices 0] {
        lassign $row block value thermal flicker
        set name [measure::block_name $block]
        if {$name in $seen} {
            error "two blocks are both named $name"
        }
        lappend seen $name
        lappend lines [line noise_block_${name}_uvrms $value] \
            [line noise_block_${name}_thermal_uvrms $thermal] \
            [line noise_block_${name}_flicker_uvrms $flicker]
    }

    # group by role, every role printed even when no device has it
    set roles [measure::noise_groups $devices 2]
    foreach role $measure::roles {
        set row [lsearch -inline -index 0 $roles $role]
        if {$row eq ""} {
            set row [list $role 0.0 0.0 0.0]
        }
        lassign $row - value thermal flicker
        lappend lines [line noise_role_${role}_uvrms $value] \
            [line noise_role_${role}_thermal_uvrms $thermal] \
            [line noise_role_${role}_flicker_uvrms $flicker]
    }
    return $lines
}
