# ----------------------------------------------------------------------------
# hold.tcl: frozen-phase drift and strobe step from the hold bench
# ----------------------------------------------------------------------------

namespace eval hold {}

# ---- Reading the run log ------------------------------------------------------

# Returns a dict of the last value printed under each name "name = number".
proc hold::read_figures {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(hold_\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "garbled value in line: $line"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc hold::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "missing figure $name"
    }
    return [dict get $figures $name]
}

# ---- Drift and strobe step ------------------------------------------------------

# Time difference between two runs as a phase in stage delays, taken modulo one
# ring period (14 stage delays) into -7 to 7. An edge that falls just before the
# run's first counted edge in one case and just after it in the other shifts the
# counted edge by one period, which says nothing of the held phase.
proc hold::phase_lsb {difference stage} {
    set lsb [expr {double($difference) / $stage}]
    return [expr {$lsb - 14.0 * round($lsb / 14.0)}]
}

# Case 0 is the 1 ns reference gap, case 1 the 11 ns gap, case 2 the 11 ns gap
# with a strobe. A later edge after the long gap means the held phase fell back.
proc hold::steps {figures points} {
    set stage [hold::figure $figures hold_stage_ps]
    if {$stage <= 0} {
        error "stage delay $stage ps is not positive"
    }
    set drifts {}
    set strobes {}
    for {set k 0} {$k < $points} {incr k} {
        set reference [hold::figure $figures hold_after_${k}0]
        set long [hold::figure $figures hold_after_${k}1]
        set strobed [hold::figure $figures hold_after_${k}2]
        lappend drifts [hold::phase_lsb [expr {$reference - $long}] $stage]
        lappend strobes [hold::phase_lsb [expr {$long - $strobed}] $stage]
    }
    return [list $drifts $strobes]
}

# Points whose CK swung past half the supply while the latch was closed.
proc hold::ck_moves {figures points} {
    set half [hold::figure $figures hold_half_v]
    set moves 0
    for {set k 0} {$k < $points} {incr k} {
        if {[hold::figure $figures hold_ck_swing_$k] > $half} {
            incr moves
        }
    }
    return $moves
}

# The reference gap must end after EN and ENB have reached their rails, within
# 1 % of the supply, or the stage was still stopping when it reopened.
proc hold::check_settled {figures points} {
    set limit [expr {10.0 * [hold::figure $figures hold_supply_v]}]
    for {set k 0} {$k < $points} {incr k} {
        set left [hold::figure $figures hold_gate_left_mv_$k]
        if {$left > $limit} {
            error "reference gap of point $k ends with the gates $left mV from their rails"
        }
    }
}

# Largest excursion of a held ring node past a rail at each point, in mV;
# negative when every node stayed inside both rails.
proc hold::excursions {figures points} {
    set excursions {}
    for {set k 0} {$k < $points} {incr k} {
        set top [hold::figure $figures hold_over_top_mv_$k]
        set bottom [hold::figure $figures hold_over_bottom_mv_$k]
        lappend excursions [expr {max($top, $bottom)}]
    }
    return $excursions
}

proc hold::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# ---- Command line -------------------------------------------------------------

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh hold.tcl RUN_LOG"
        exit 2
    }
    if {[catch {
        set figures [hold::read_figures [lindex $::argv 0]]
        hold::check_settled $figures 10
        lassign [hold::steps $figures 10] drifts strobes
        set excursions [hold::excursions $figures 10]
        set index 0
        foreach drift $drifts strobe $strobes {
            puts [format "drift_point_%d_lsb = %.4f" $index $drift]
            puts [format "strobe_point_%d_lsb = %.4f" $index $strobe]
            puts [format "excursion_point_%d_mv = %.1f" $index [lindex $excursions $index]]
            incr index
        }
        puts [format "excursion_mv = %.1f" [tcl::mathfunc::max {*}$excursions]]
        puts [format "drift_lsb = %.4f" [expr {abs([hold::worst $drifts])}]]
        puts [format "strobe_step_lsb = %.4f" [expr {abs([hold::worst $strobes])}]]
        puts "ck_moves = [hold::ck_moves $figures 10]"
    } message]} {
        puts stderr "hold.tcl: $message"
        exit 1
    }
}
