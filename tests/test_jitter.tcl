# ----------------------------------------------------------------------------
# test_jitter.tcl: tests of the jitter estimate
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl jitter.tcl]
set cases [file join $here cases jitter]

proc estimate_case {name} {
    jitter::estimate [jitter::read_figures [file join $::cases $name]]
}

# ---- Known answer ----------------------------------------------------------------
# 0.1 nA/rtHz over 35 ps, 15.92 fF at 20 mV/ps: 1314 fs an edge, 0.401 LSB
# over the 4 ns window.

test edge-known {timing error of one edge} -body {
    format %.0f [dict get [estimate_case known.log] edge_fs]
} -result 1314

test node-known {node capacitance from the high-frequency impedance} -body {
    format %.2f [dict get [estimate_case known.log] node_ff]
} -result 15.92

test window-known {window jitter in LSB} -body {
    format %.3f [dict get [estimate_case known.log] lsb_rms]
} -result 0.401

# ---- Bad inputs --------------------------------------------------------------------

test missing-file {a missing run log fails} -body {
    estimate_case absent.log
} -returnCodes error -match glob -result {cannot read*}

test missing-figure {a run log without the slope fails} -body {
    estimate_case missing.log
} -returnCodes error -result {missing figure jitter_slope}

test garbled-figure {a value that is not a number fails} -body {
    estimate_case garbled.log
} -returnCodes error -match glob -result {garbled value*}

test falling-slope {a slope measured on the wrong edge fails} -body {
    estimate_case falling.log
} -returnCodes error -result {jitter_slope is not positive}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
