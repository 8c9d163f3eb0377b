# ----------------------------------------------------------------------------
# test_train.tcl: tests of the window-train analysis
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl train.tcl]
set cases [file join $here cases train]
set scratch [file join [file normalize [pwd]] build tests]
file mkdir $scratch

# ---- Synthetic ring ---------------------------------------------------------------
# An ideal seven-node ring whose phase advances at 1/stage while it runs. Crossing
# j of the ring falls on node j mod 7, and every node ramps linearly through
# mid-supply over one LSB. The ring starts `start` after EN rises and stops
# `stop` after EN falls. rates gives a speed factor per window (1-based).

proc ring_phase {time segments} {
    set phase 0.0
    foreach {from to rate} $segments {
        if {$time <= $from} {
            break
        }
        set phase [expr {$phase + (min($time, $to) - $from) * $rate}]
    }
    return $phase
}

# Node i starts at i mod 2, so phase 0 is a valid ring state with node 0
# pending, and each of its crossings, at phase i + 7 m, inverts it.
proc node_level {node phase vdd} {
    set m [expr {max(0, round(($phase - $node) / 7.0))}]
    set before [expr {($node % 2) ^ ($m % 2)}]
    set ramp [expr {min(1.0, max(0.0, 0.5 + ($phase - $node - 7.0 * $m)))}]
    return [expr {$vdd * ($before + (1 - 2 * $before) * $ramp)}]
}

proc write_ring {path args} {
    array set option {-stage 37e-12 -width 2e-9 -start 50e-12 -stop 50e-12
                      -rates {} -vdd 1.2 -openings {} -glitch 0}
    array set option $args
    if {$option(-openings) eq ""} {
        set option(-openings) {10 20 30 40 50 60 70 80 90 100 130 140 150}
    }
    set rate [expr {1.0 / $option(-stage)}]
    set segments [list 0.0 3e-9 $rate]
    set index 0
    foreach open $option(-openings) {
        set speed [lindex $option(-rates) $index]
        if {$speed eq ""} {
            set speed 1.0
        }
        set open [expr {$open * 1e-9}]
        lappend segments [expr {$open + $option(-start)}] \
                         [expr {$open + $option(-width) + $option(-stop)}] [expr {$rate * $speed}]
        incr index
    }
    # a 5 ps grid plus every kink, so no interpolation straddles one
    set end [expr {[lindex $option(-openings) end] * 1e-9 + $option(-width) + 1e-9}]
    set points {}
    for {set step 0} {$step * 5e-12 <= $end} {incr step} {
        lappend points [expr {$step * 5e-12}]
    }
    foreach {from to speed} $segments {
        lappend points $from $to
    }
    set edges [list 3e-9]
    foreach open $option(-openings) {
        set open [expr {$open * 1e-9}]
        lappend edges $open [expr {$open + $option(-width)}]
    }
    foreach edge $edges {
        lappend points $edge [expr {$edge + 1e-12}]
    }
    lappend points 55.0e-9 55.001e-9 55.2e-9 55.201e-9
    set channel [open $path w]
    puts $channel "time v(en) v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.n4) v(xcore.n5) v(xcore.n6)"
    foreach time [lsort -real -unique $points] {
        set en 0.0
        if {$time <= 3e-9} {
            set en $option(-vdd)
        }
        foreach open $option(-openings) {
            set open [expr {$open * 1e-9}]
            if {$time > $open && $time <= $open + $option(-width)} {
                set en $option(-vdd)
            }
        }
        set phase [ring_phase $time $segments]
        set row [list $time $en]
        for {set node 0} {$node < 7} {incr node} {
            lappend row [node_level $node $phase $option(-vdd)]
        }
        # a held node pulled across mid-supply and back during one hold
        if {$option(-glitch) && $time > 55e-9 && $time < 55.2e-9} {
            set pending [expr {round(fmod($phase, 7.0))}]
            lset row [expr {2 + $pending}] [expr {$option(-vdd) - [lindex $row [expr {2 + $pending}]]}]
        }
        puts $channel $row
    }
    close $channel
}

proc analyse_ring {args} {
    set path [file join $::scratch ring.txt]
    write_ring $path {*}$args
    set result [train::analyse [train::read_waveform $path] 1.2]
    return [dict merge $result [train::summary $result]]
}

# ---- Known answers ----------------------------------------------------------------
# 2 ns at 37 ps a stage is 54.054 LSB a window, 27.027 LSB/ns.

test stage-known {free-running stage delay} -body {
    format %.2f [expr {[dict get [analyse_ring] stage] * 1e12}]
} -result 37.00

test advance-known {advance of a window with no memory} -body {
    format %.3f [lindex [dict get [analyse_ring] advances] 3]
} -result 54.054

test steady-known {steady gain} -body {
    format %.3f [dict get [analyse_ring] steady]
} -result 27.027

test half-stage {a ring twice as slow reads half the gain} -body {
    format %.3f [dict get [analyse_ring -stage 74e-12] steady]
} -result 13.514

test glitch {a held node that crosses and returns adds nothing} -body {
    format %.3f [lindex [dict get [analyse_ring -glitch 1] advances] 4]
} -result 54.054

test offset-known {a 30 ps later start loses 0.811 LSB} -body {
    format %.3f [dict get [analyse_ring -start 80e-12] offset]
} -result 0.811

test offset-sign {a later stop gains phase: negative offset} -body {
    format %.3f [dict get [analyse_ring -stop 80e-12] offset]
} -result -0.811

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test memory-first {a first window 1 % fast} -body {
    set result [analyse_ring -rates {1.01}]
    list [near [dict get $result memory] 1.0 0.01] [near [dict get $result first] 27.297 0.003]
} -result {1 1}

test memory-after-gap {the first window after the gap 2 % slow, worst of two} -body {
    set result [analyse_ring -rates {1.01 1 1 1 1 1 1 1 1 1 0.98}]
    list [near [dict get $result memory] 2.0 0.01] [near [dict get $result after_gap] 26.486 0.003]
} -result {1 1}

test memory-order {the larger deviation wins in either order} -body {
    set result [analyse_ring -rates {0.98 1 1 1 1 1 1 1 1 1 1.01}]
    near [dict get $result memory] 2.0 0.01
} -result 1

test phase-decode {ring states decode to their phase, and a bubble to -1} -body {
    list [train::ring_phase {0 1 0 1 0 1 0}] [train::ring_phase {1 1 0 1 0 1 0}] \
         [train::ring_phase {1 0 1 0 1 0 1}] [train::ring_phase {0 0 0 1 0 1 0}]
} -result {0 1 7 -1}

test gap-found {the window after the two skipped openings} -body {
    dict get [analyse_ring] gap
} -result 10

# ---- Bad inputs ---------------------------------------------------------------------

test missing-file {a missing waveform fails} -body {
    train::read_waveform [file join $cases absent.txt]
} -returnCodes error -match glob -result {cannot read*}

test garbled {a value that is not a number fails} -body {
    train::read_waveform [file join $cases garbled.txt]
} -returnCodes error -match glob -result {garbled value*}

test short-row {a row with a value missing fails} -body {
    train::read_waveform [file join $cases short_row.txt]
} -returnCodes error -match glob -result {row 3 has 8 values*}

test wrong-columns {a waveform without EN fails} -body {
    train::read_waveform [file join $cases no_en.txt]
} -returnCodes error -match glob -result {expected time, en and 7 nodes*}

test no-gap {a train without skipped openings fails} -body {
    analyse_ring -openings {10 20 30 40 50 60 70 80 90 100 110}
} -returnCodes error -result {no gap after at least six windows in the train}

test no-supply {a supply of zero fails} -body {
    train::analyse [dict create time {0 1} en {0 0} nodes {}] 0
} -returnCodes error -result {supply 0 is not positive}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
