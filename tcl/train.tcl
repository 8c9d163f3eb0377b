# ----------------------------------------------------------------------------
# train.tcl: phase advance, gain and offset over a window train
# ----------------------------------------------------------------------------

namespace eval train {
    variable ring_nodes 7
    variable settle_ns  1.0
}

# ---- Waveform -------------------------------------------------------------------

# Reads ngspice wrdata output with one time column and vector names: time,
# v(en) and the ring nodes. Returns a dict of column lists.
proc train::read_waveform {path} {
    variable ring_nodes
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] != $ring_nodes + 2} {
        close $channel
        error "expected time, en and $ring_nodes nodes, found: $header"
    }
    set columns [lrepeat [llength $names] {}]
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {
            continue
        }
        if {[llength $values] != [llength $names]} {
            close $channel
            error "row $row has [llength $values] values, expected [llength $names]"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} {
                close $channel
                error "garbled value in row $row: $value"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    close $channel
    if {[llength [lindex $columns 0]] < 2} {
        error "no samples in $path"
    }
    return [dict create time [lindex $columns 0] en [lindex $columns 1] \
                        nodes [lrange $columns 2 end]]
}

# Times at which a sampled signal crosses a level, interpolated linearly.
# direction is rise, fall or both.
proc train::crossings {times values level direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous < $level && $value >= $level}]
        set falling [expr {$previous >= $level && $value < $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend found [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# ---- Ring phase -------------------------------------------------------------------

# Phase 0 to 13 of a seven-stage ring from its node levels, or -1 for a state
# with other than one pending node. Node i follows node i-1, so in a valid
# state exactly one node equals its input, the one about to switch. At phase
# p < 7 that node is p and is at p mod 2; at p >= 7 it is p - 7 and inverted.
proc train::ring_phase {bits} {
    variable ring_nodes
    set pending {}
    for {set i 0} {$i < $ring_nodes} {incr i} {
        if {[lindex $bits $i] == [lindex $bits [expr {($i + $ring_nodes - 1) % $ring_nodes}]]} {
            lappend pending $i
        }
    }
    if {[llength $pending] != 1} {
        return -1
    }
    set i [lindex $pending 0]
    return [expr {[lindex $bits $i] == $i % 2 ? $i : $i + $ring_nodes}]
}

# Unwrapped phase after every node crossing, as a list of time and phase. A
# node that crosses back (a glitch on a held node) takes its step back, so
# only real progress of the ring counts.
proc train::phase_steps {waveform half} {
    variable ring_nodes
    set times [dict get $waveform time]
    set nodes [dict get $waveform nodes]
    set events {}
    set bits {}
    set index 0
    foreach node $nodes {
        lappend bits [expr {[lindex $node 0] >= $half}]
        foreach time [train::crossings $times $node $half rise] {
            lappend events [list $time $index 1]
        }
        foreach time [train::crossings $times $node $half fall] {
            lappend events [list $time $index 0]
        }
        incr index
    }
    set period [expr {2 * $ring_nodes}]
    set last [train::ring_phase $bits]
    set count 0
    set steps {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event time node level
        lset bits $node $level
        set phase [train::ring_phase $bits]
        if {$phase < 0} {
            continue
        }
        if {$last >= 0} {
            set step [expr {($phase - $last + $period) % $period}]
            if {$step > $ring_nodes} {
                set step [expr {$step - $period}]
            }
            incr count $step
        }
        set last $phase
        lappend steps $time $count
    }
    return $steps
}

# Phase count just before a given time
proc train::count_at {steps time} {
    set count 0
    foreach {step value} $steps {
        if {$step >= $time} {
            break
        }
        set count $value
    }
    return $count
}

# Time of the first forward step at or after a given time
proc train::first_step {steps time} {
    set previous {}
    foreach {step value} $steps {
        if {$step >= $time && $previous ne "" && $value > $previous} {
            return $step
        }
        set previous $value
    }
    return {}
}

# ---- Phase per window -------------------------------------------------------------

# The phase held after window k is read from the delay d between the next
# opening and the ring's first step after it, which is the held fraction's
# remainder plus a restart latency that is the same in every window. The
# advance in window k is then N(k) + (d(k) - d(k+1)) / t_stage, with N(k) the
# phase steps between the two openings, and the latency cancels.
proc train::analyse {waveform vdd} {
    variable settle_ns
    if {$vdd <= 0} {
        error "supply $vdd is not positive"
    }
    set half [expr {$vdd / 2.0}]
    set times [dict get $waveform time]
    set openings [train::crossings $times [dict get $waveform en] $half rise]
    set closings [train::crossings $times [dict get $waveform en] $half fall]
    if {[llength $closings] < 1 || [llength $openings] < 3} {
        error "too few windows: [llength $openings] openings"
    }
    set steps [train::phase_steps $waveform $half]

    # Free-running stage delay, before the first closing
    set free_end [lindex $closings 0]
    set first {}
    foreach {time count} $steps {
        if {$time > $settle_ns * 1e-9 && $time < $free_end} {
            if {$first eq ""} {
                set first [list $time $count]
            }
            set last [list $time $count]
        }
    }
    if {$first eq "" || [lindex $last 1] - [lindex $first 1] < 8} {
        error "too few free-running edges"
    }
    set stage [expr {([lindex $last 0] - [lindex $first 0]) / double([lindex $last 1] - [lindex $first 1])}]

    # Phase count and first-step delay per opening
    set counts {}
    set delays {}
    set widths {}
    set spacing {}
    set count [llength $openings]
    for {set k 0} {$k < $count} {incr k} {
        set open [lindex $openings $k]
        set start [train::first_step $steps $open]
        if {$start eq ""} {
            error "no ring edge after opening [expr {$k + 1}]"
        }
        lappend delays [expr {$start - $open}]
        if {$k + 1 < $count} {
            set next [lindex $openings [expr {$k + 1}]]
            lappend counts [expr {[train::count_at $steps $next] - [train::count_at $steps $open]}]
        }
        set close {}
        foreach closing $closings {
            if {$closing > $open} {
                set close $closing
                break
            }
        }
        if {$close eq ""} {
            set close [lindex $times end]
        }
        lappend widths [expr {$close - $open}]
        lappend spacing [expr {$k == 0 ? 0 : $open - [lindex $openings [expr {$k - 1}]]}]
    }

    # Advance of every window but the last, which only reads, and the ring's
    # speed inside it: the phase steps from 0.2 ns after the opening to the
    # closing, in LSB/ns
    set advances {}
    set gains {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set advance [expr {[lindex $counts $k] + ([lindex $delays $k] - [lindex $delays [expr {$k + 1}]]) / $stage}]
        lappend advances $advance
        set open [lindex $openings $k]
        set close [expr {$open + [lindex $widths $k]}]
        set inside {}
        foreach {time value} $steps {
            if {$time > $open + 0.2e-9 && $time < $close} {
                lappend inside $time $value
            }
        }
        if {[llength $inside] < 20} {
            error "too few ring edges inside window [expr {$k + 1}]"
        }
        set span [expr {[lindex $inside end-1] - [lindex $inside 0]}]
        lappend gains [expr {([lindex $inside end] - [lindex $inside 1]) / ($span * 1e9)}]
    }
    return [dict create stage $stage advances $advances gains $gains widths [lrange $widths 0 end-1] \
                        spacing [lrange $spacing 0 end-1]]
}

# The gap is the first opening that follows a longer spacing than the one
# before; the steady gain is the mean of the five windows before it. The
# offset is the part of a steady window that the ring does not run at its
# steady speed, in LSB.
proc train::summary {result} {
    set gains [dict get $result gains]
    set spacing [dict get $result spacing]
    set gap -1
    for {set k 2} {$k < [llength $spacing]} {incr k} {
        if {[lindex $spacing $k] > 1.5 * [lindex $spacing 1]} {
            set gap $k
            break
        }
    }
    if {$gap < 6} {
        error "no gap after at least six windows in the train"
    }
    set steady 0.0
    for {set k [expr {$gap - 5}]} {$k < $gap} {incr k} {
        set steady [expr {$steady + [lindex $gains $k] / 5.0}]
    }
    if {$steady <= 0} {
        error "steady gain $steady is not positive"
    }
    set memory 0.0
    foreach gain $gains {
        set deviation [expr {abs($gain / $steady - 1.0) * 100.0}]
        if {$deviation > $memory} {
            set memory $deviation
        }
    }
    set offset 0.0
    set advance 0.0
    for {set k [expr {$gap - 5}]} {$k < $gap} {incr k} {
        set ideal [expr {[lindex [dict get $result widths] $k] * 1e9 * $steady}]
        set offset [expr {$offset + ($ideal - [lindex [dict get $result advances] $k]) / 5.0}]
        set advance [expr {$advance + [lindex [dict get $result advances] $k] / 5.0}]
    }
    set spread 0.0
    foreach value [dict get $result advances] {
        set deviation [expr {abs($value / $advance - 1.0) * 100.0}]
        if {$deviation > $spread} {
            set spread $deviation
        }
    }
    return [dict create steady $steady memory $memory offset $offset gap $gap spread $spread \
                        first [lindex $gains 0] tenth [lindex $gains 9] after_gap [lindex $gains $gap]]
}

# ---- Command line -------------------------------------------------------------

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh train.tcl WAVEFORM VDD"
        exit 2
    }
    if {[catch {
        lassign $::argv path vdd
        set result [train::analyse [train::read_waveform $path] $vdd]
        set summary [train::summary $result]
        set stage [dict get $result stage]
        set index 1
        foreach advance [dict get $result advances] gain [dict get $result gains] {
            puts [format "window_%d_lsb = %.3f" $index $advance]
            puts [format "window_%d_gain = %.4f" $index $gain]
            incr index
        }
        puts [format "stage_ps = %.3f" [expr {$stage * 1e12}]]
        puts [format "gain_first = %.4f" [dict get $summary first]]
        puts [format "gain_tenth = %.4f" [dict get $summary tenth]]
        puts [format "gain_after_gap = %.4f" [dict get $summary after_gap]]
        puts [format "gain_steady = %.4f" [dict get $summary steady]]
        puts [format "memory_pct = %.4f" [dict get $summary memory]]
        puts [format "advance_spread_pct = %.4f" [dict get $summary spread]]
        puts [format "offset_lsb = %.3f" [dict get $summary offset]]
        puts [format "offset_ps = %.2f" [expr {[dict get $summary offset] / [dict get $summary steady] * 1e3}]]
    } message]} {
        puts stderr "train.tcl: $message"
        exit 1
    }
}
