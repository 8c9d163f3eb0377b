# ============================================================================
# staircase.tcl
# Mean code per step, line fit and power
# ============================================================================

namespace eval staircase {
    variable warmup_cycles   4
    variable steps           16
    variable cycles_per_step 4
    variable tau_step_ns     0.25
    variable modulus         896
    variable log_figures     {supply_charge_fc supply_span_ns supply_volts}
}

# ---- Schedule ---------------------------------------------------------------

proc staircase::tau_ns {step} {
    variable tau_step_ns
    return [expr {$tau_step_ns * ($step + 1)}]
}

proc staircase::step_cycles {step} {
    variable warmup_cycles
    variable cycles_per_step
    set first [expr {$warmup_cycles + $step * $cycles_per_step}]
    set cycles {}
    for {set i 0} {$i < $cycles_per_step} {incr i} {
        lappend cycles [expr {$first + $i}]
    }
    return $cycles
}

proc staircase::last_cycle {} {
    variable steps
    return [lindex [step_cycles [expr {$steps - 1}]] end]
}

# ---- Input files ------------------------------------------------------------

proc staircase::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc staircase::is_count {text} {
    return [regexp {^[0-9]+$} $text]
}

proc staircase::read_text {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Returns a dict of cycle -> {valid code margin_ns}
proc staircase::read_codes {path} {
    variable modulus
    set codes [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path:$number: expected 'cycle valid code margin_ns': $line"
        }
        lassign $fields cycle valid code margin
        if {![is_count $cycle] || $valid ni {0 1} || ![is_count $code]
                || ![is_number $margin]} {
            error "$path:$number: does not parse: $line"
        }
        scan $cycle %d cycle
        scan $code %d code
        if {$code >= $modulus} {
            error "$path:$number: code $code is out of range"
        }
        if {[dict exists $codes $cycle]} {
            error "$path:$number: cycle $cycle appears twice"
        }
        dict set codes $cycle [list $valid $code [expr {double($margin)}]]
    }
    for {set cycle 0} {$cycle <= [last_cycle]} {incr cycle} {
        if {![dict exists $codes $cycle]} {
            error "$path: cycle $cycle is missing"
        }
    }
    return $codes
}

# Returns a dict of the supply figures, the last value printed for each
proc staircase::read_log {path} {
    variable log_figures
    set text [read_text $path]
    set figures [dict create]
    foreach name $log_figures {
        set pattern [string map [list NAME $name] {^[ \t]*NAME[ \t]*=[ \t]*(\S+)}]
        set lines [regexp -all -inline -line $pattern $text]
        if {[llength $lines] == 0} {
            error "$path: no '$name = ' line"
        }
        set value [lindex $lines end]
        if {![is_number $value]} {
            error "$path: $name is not a number: $value"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# ---- Figures ----------------------------------------------------------------

proc staircase::step_means {codes} {
    variable steps
    set means {}
    for {set step 0} {$step < $steps} {incr step} {
        set sum 0
        set count 0
        foreach cycle [step_cycles $step] {
            lassign [dict get $codes $cycle] valid code
            if {$valid} {
                incr sum $code
                incr count
            }
        }
        if {$count == 0} {
            error [format "step %d (tau %.2f ns) has no valid code" $step [tau_ns $step]]
        }
        lappend means [expr {double($sum) / $count}]
    }
    return $means
}

proc staircase::invalid_codes {codes} {
    variable steps
    set invalid 0
    for {set step 0} {$step < $steps} {incr step} {
        foreach cycle [step_cycles $step] {
            if {![lindex [dict get $codes $cycle] 0]} {
                incr invalid
            }
        }
    }
    return $invalid
}

# Returns {rise step}: the least rise and the step that it rises to
proc staircase::least_rise {means} {
    if {[llength $means] < 2} {
        error "a rise needs two steps"
    }
    set least {}
    set where {}
    for {set step 1} {$step < [llength $means]} {incr step} {
        set rise [expr {[lindex $means $step] - [lindex $means $step-1]}]
        if {$least eq "" || $rise < $least} {
            set least $rise
            set where $step
        }
    }
    return [list $least $where]
}

# Least-squares line y = gain * x + offset; returns {gain offset}
proc staircase::line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line fit needs two or more points, paired"
    }
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
    }
    if {$sxx == 0.0} {
        error "a line fit needs two distinct x values"
    }
    set gain [expr {$sxy / $sxx}]
    return [list $gain [expr {$y_mean - $gain * $x_mean}]]
}

proc staircase::settle_margin {codes} {
    variable steps
    set least {}
    foreach cycle [step_cycles [expr {$steps - 1}]] {
        set margin [lindex [dict get $codes $cycle] 2]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    return $least
}

# fC times V over ns is µW. A supply that delivers no charge, or a sign
# slip in the deck's integral, must not pass a maximum on power.
proc staircase::power_uw {volts charge_fc span_ns} {
    foreach {name value} [list supply_volts $volts supply_charge_fc $charge_fc \
                              supply_span_ns $span_ns] {
        if {$value <= 0} {
            error "$name must be positive, not $value"
        }
    }
    return [expr {$volts * $charge_fc / $span_ns}]
}

# Returns the figures as an ordered list of names and values
proc staircase::figures {codes_path log_path} {
    variable steps
    set codes [read_codes $codes_path]
    set supply [read_log $log_path]
    set means [step_means $codes]

    set taus {}
    for {set step 0} {$step < $steps} {incr step} {
        lappend taus [tau_ns $step]
    }
    lassign [line_fit $taus $means] gain offset
    if {$gain <= 0} {
        error [format "gain %.4f LSB/ns is not positive" $gain]
    }

    set result {}
    for {set step 0} {$step < $steps} {incr step} {
        lappend result [format mean_step_%02d $step] [format %.4f [lindex $means $step]]
    }
    lappend result min_rise_lsb     [format %.4f [lindex [least_rise $means] 0]]
    lappend result gain_per_ns      [format %.4f $gain]
    lappend result offset_lsb       [format %.4f $offset]
    lappend result lsb_ps           [format %.4f [expr {1000.0 / $gain}]]
    lappend result invalid_codes    [invalid_codes $codes]
    lappend result settle_margin_ns [format %.4f [settle_margin $codes]]
    lappend result power_uw         [format %.4f [power_uw \
        [dict get $supply supply_volts] [dict get $supply supply_charge_fc] \
        [dict get $supply supply_span_ns]]]
    return $result
}

# One line a step: step, tau, the codes of its cycles (- where not valid), mean.
proc staircase::step_table {codes_path} {
    variable steps
    set codes [read_codes $codes_path]
    set means [step_means $codes]
    set lines {}
    for {set step 0} {$step < $steps} {incr step} {
        set row {}
        foreach cycle [step_cycles $step] {
            lassign [dict get $codes $cycle] valid code
            lappend row [expr {$valid ? [format %4d $code] : "   -"}]
        }
        lappend lines [format "%4d %6.2f  %s  %8.2f" $step [tau_ns $step] [join $row] [lindex $means $step]]
    }
    return [join $lines \n]
}

# ---- Command line -----------------------------------------------------------

if {[info script] eq $::argv0} {
    if {[llength $::argv] == 2 && [lindex $::argv 0] eq "--steps"} {
        if {[catch {staircase::step_table [lindex $::argv 1]} result]} {
            puts stderr "staircase: $result"
            exit 1
        }
        puts "step tau_ns  codes                mean"
        puts $result
        exit 0
    }
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh staircase.tcl CODES_FILE RUN_LOG | --steps CODES_FILE"
        exit 1
    }
    if {[catch {staircase::figures {*}$::argv} result]} {
        puts stderr "staircase: $result"
        exit 1
    }
    foreach {name value} $result {
        puts "$name = $value"
    }
}
