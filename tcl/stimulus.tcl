# ----------------------------------------------------------------------------
# stimulus.tcl: REF and DIV edges for the staircase bench
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] staircase.tcl]

namespace eval stimulus {
    variable first_edge_ns 10.0
    variable period_ns     10.0
    variable edge_ns       0.03
    variable tail_cycles   2
}

# Window of each reference cycle: warm-up and tail cycles at the widest step.
proc stimulus::tau_of_cycle {cycle} {
    variable tail_cycles
    set last [staircase::last_cycle]
    if {$cycle < $staircase::warmup_cycles || $cycle > $last} {
        return [staircase::tau_ns [expr {$staircase::steps - 1}]]
    }
    set step [expr {($cycle - $staircase::warmup_cycles) / $staircase::cycles_per_step}]
    return [staircase::tau_ns $step]
}

proc stimulus::cycles {} {
    variable tail_cycles
    return [expr {[staircase::last_cycle] + 1 + $tail_cycles}]
}

# A square wave with its rising edges at the given times and 50 % duty.
proc stimulus::pwl {name node rises} {
    variable period_ns
    variable edge_ns
    set points [list "0 0"]
    foreach rise $rises {
        set fall [expr {$rise + $period_ns / 2}]
        foreach {time level} [list $rise 0 [expr {$rise + $edge_ns}] {{vdd}} \
                                   $fall {{vdd}} [expr {$fall + $edge_ns}] 0] {
            lappend points [format "%.4fn %s" $time $level]
        }
    }
    set lines [list "$name $node 0 PWL("]
    foreach {a b c d} $points {
        lappend lines [string trimright "+ $a $b $c $d"]
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc stimulus::deck_text {} {
    variable first_edge_ns
    variable period_ns
    set ref {}
    set div {}
    for {set cycle 0} {$cycle < [cycles]} {incr cycle} {
        set start [expr {$first_edge_ns + $cycle * $period_ns}]
        lappend ref $start
        lappend div [expr {$start + [tau_of_cycle $cycle]}]
    }
    set span_start [expr {$first_edge_ns + $staircase::warmup_cycles * $period_ns}]
    set span_stop [expr {$first_edge_ns + ([staircase::last_cycle] + 1) * $period_ns}]
    set stop [expr {$first_edge_ns + [cycles] * $period_ns - 1.0}]
    return [join [list \
        "* staircase_stimulus.inc: written by tcl/stimulus.tcl, not edited by hand" \
        [format ".param span_start=%.1fn span_stop=%.1fn tran_stop=%.1fn" $span_start $span_stop $stop] \
        [pwl VREFIN refin $ref] \
        [pwl VDIVIN divin $div] ""] \n]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh stimulus.tcl OUTPUT"
        exit 2
    }
    set channel [open [lindex $::argv 0] w]
    puts -nonewline $channel [stimulus::deck_text]
    close $channel
}
