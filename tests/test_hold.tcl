# ----------------------------------------------------------------------------
# test_hold.tcl: tests of the hold bench's drift measurement
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl hold.tcl]
set cases [file join $here cases hold]

proc run_case {name} {
    hold::steps [hold::read_figures [file join $::cases $name]] 10
}

# ---- Known answers --------------------------------------------------------------

test drift-known {drift of each point in LSB, with its sign} -body {
    lassign [run_case known.log] drifts strobes
    list [format %.3f [lindex $drifts 3]] [format %.3f [lindex $drifts 7]] [format %.3f [lindex $drifts 0]]
} -result {0.100 -0.200 0.000}

test strobe-known {strobe step of each point in LSB} -body {
    lassign [run_case known.log] drifts strobes
    list [format %.3f [lindex $strobes 5]] [format %.3f [hold::worst $strobes]]
} -result {0.050 0.050}

# ---- Edges counted a ring period apart ------------------------------------------
# Point 2's long gap counts an edge one period (560 ps) later and 4 ps late;
# point 5's reference counts an edge one period later than its long gap.

test drift-wrapped {a period between the counted edges is taken out} -body {
    lassign [run_case wrapped.log] drifts strobes
    list [format %.3f [lindex $drifts 2]] [format %.3f [lindex $drifts 5]] [format %.3f [lindex $strobes 5]]
} -result {-0.100 0.000 0.050}

test drift-wrapped-worst {the worst drift after wrapping} -body {
    lassign [run_case wrapped.log] drifts strobes
    format %.3f [hold::worst $drifts]
} -result {-0.200}

# ---- Worst picked by magnitude, in either order -----------------------------------

test worst-negative-later {larger negative drift after a smaller positive one} -body {
    lassign [run_case known.log] drifts strobes
    format %.3f [hold::worst $drifts]
} -result {-0.200}

test worst-negative-first {larger negative drift before a smaller positive one} -body {
    lassign [run_case reversed.log] drifts strobes
    format %.3f [hold::worst $drifts]
} -result {-0.200}

test worst-positive {larger positive drift before a smaller negative one} -body {
    lassign [run_case positive.log] drifts strobes
    format %.3f [hold::worst $drifts]
} -result {0.300}

# ---- CK movement while the latch is closed ------------------------------------------

test ck-moves-known {swings past half the supply are counted, small ones are not} -body {
    hold::ck_moves [hold::read_figures [file join $::cases known.log]] 10
} -result 2

test ck-moves-none {no swing, no move} -body {
    hold::ck_moves [hold::read_figures [file join $::cases reversed.log]] 10
} -result 0

# ---- Rails and the reference gap ----------------------------------------------------
# known.log: point 4 goes 25 mV over VDD, point 7 60 mV under VSS, the others
# stay 30 to 40 mV inside. 1 % of 1.32 V is 13.2 mV.

test excursion-known {each point's largest excursion past a rail} -body {
    set excursions [hold::excursions [hold::read_figures [file join $::cases known.log]] 10]
    list [lindex $excursions 4] [lindex $excursions 7] [lindex $excursions 0] [tcl::mathfunc::max {*}$excursions]
} -result {25 60 -30 60}

test settled {gates within 1 % of the supply pass} -body {
    hold::check_settled [hold::read_figures [file join $::cases known.log]] 10
} -result {}

test unsettled {a reference gap that ends 25 mV from the rails fails} -body {
    hold::check_settled [hold::read_figures [file join $::cases unsettled.log]] 10
} -returnCodes error -result {reference gap of point 6 ends with the gates 25 mV from their rails}

# ---- Bad inputs -----------------------------------------------------------------

test missing-file {a missing run log fails} -body {
    run_case absent.log
} -returnCodes error -match glob -result {cannot read*}

test missing-point {a point without its strobed case fails} -body {
    run_case missing.log
} -returnCodes error -result {missing figure hold_after_92}

test garbled-value {a value that is not a number fails} -body {
    run_case garbled.log
} -returnCodes error -match glob -result {garbled value*}

test no-values {the worst of nothing fails} -body {
    hold::worst {}
} -returnCodes error -result {no values}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
