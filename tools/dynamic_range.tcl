# Dynamic range arithmetic
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval dr {}

# read THD in dBc and the output fundamental in mV peak from one tone log
proc dr::tone {text} {
    list [measure::figure $text thd_dbc] [measure::figure $text fund_mv]
}

# input swing in mVpp and output fundamental in mV peak where THD first reaches the target,
# from points vpp -> {thd fund}, interpolated on a log swing axis (HD3 grows 40 dB a decade)
proc dr::crossing {points target} {
    if {[dict size $points] < 2} {
        error "a crossing needs at least two tone points"
    }
    set swings [lsort -real [dict keys $points]]
    foreach swing $swings {
        lassign [dict get $points $swing] thd fund
        measure::number $thd "THD at $swing mVpp"
        measure::number $fund "fundamental at $swing mVpp"
        if {$swing <= 0 || $fund <= 0} {
            error "the tone at $swing mVpp has no positive swing and fundamental"
        }
    }

    # a tone already past the target at the lowest swing gives no crossing
    set low [lindex $swings 0]
    lassign [dict get $points $low] low_thd low_fund
    if {$low_thd >= $target} {
        error "THD is already [format %.2f $low_thd] dBc at the lowest swing of $low mVpp"
    }
    foreach high [lrange $swings 1 end] {
        lassign [dict get $points $high] high_thd high_fund
        if {$high_thd >= $target} {
            set share [expr {($target - $low_thd) / double($high_thd - $low_thd)}]
            set swing [expr {$low * ($high / double($low)) ** $share}]
            set fund [expr {$low_fund * ($high_fund / double($low_fund)) ** $share}]
            return [list $swing $fund]
        }
        lassign [list $high $high_thd $high_fund] low low_thd low_fund
    }
    error "THD stays below $target dBc up to [lindex $swings end] mVpp"
}

# dynamic range in dB and figure of merit in fJ from the output rms at the THD limit,
# the output noise, the supply power, f0 and the filter order
proc dr::figures {vout_mvrms vn_uvrms power_uw f0_hz order} {
    foreach {value what} [list $vout_mvrms "output rms" $vn_uvrms "output noise" $power_uw "supply power" $f0_hz f0 $order order] {
        measure::number $value $what
        if {$value <= 0} {
            error "the $what must be positive, not $value"
        }
    }
    set range [expr {20 * log10($vout_mvrms * 1e3 / $vn_uvrms)}]

    # FoM = P / (N f0 DR), with DR as a power ratio, as OTA-C filters are usually compared
    set fom [expr {$power_uw * 1e-6 / ($order * $f0_hz * 10 ** ($range / 10.0))}]
    return [dict create dr_db $range fom_fj [expr {$fom * 1e15}]]
}
