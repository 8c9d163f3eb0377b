# ============================================================================
# test_staircase.tcl
# Tests of the staircase measurement
# ============================================================================

package require tcltest 2
namespace import ::tcltest::test

set here    [file dirname [file normalize [info script]]]
set cases   [file join $here cases staircase]
set script  [file join $here .. tcl staircase.tcl]
source $script

proc case {name} {
    return [file join $::cases $name]
}

proc figures_of {codes {log known_answer.log}} {
    return [dict create {*}[staircase::figures [case $codes] [case $log]]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Runs the command line and returns {exit_code stdout stderr}
proc run_script {args} {
    set out [file join [tcltest::temporaryDirectory] staircase.out]
    set err [file join [tcltest::temporaryDirectory] staircase.err]
    set code [catch {exec [info nameofexecutable] $::script {*}$args >$out 2>$err}]
    set result [list $code [tcltest::viewFile $out] [tcltest::viewFile $err]]
    file delete $out $err
    return $result
}

# ---- Step table -------------------------------------------------------------

test step-table {one line a step, invalid codes shown as -} -body {
    set lines [split [staircase::step_table [case known_answer.codes]] \n]
    list [llength $lines] [lindex [regexp -all -inline {\S+} [lindex $lines 0]] 1] \
        [lindex [regexp -all -inline {\S+} [lindex $lines end]] 1]
} -result {16 0.25 4.00}

# ---- Known answer -----------------------------------------------------------

# Codes are round(5 + 27.3 tau) with four dithered cycles and four invalid ones
test known-gain {line fit recovers 27.3 LSB/ns within 1 %} -body {
    set gain [dict get [figures_of known_answer.codes] gain_per_ns]
    near $gain 27.3 0.273
} -result 1

test known-offset {line fit recovers the 5 LSB offset} -body {
    near [dict get [figures_of known_answer.codes] offset_lsb] 5.0 0.5
} -result 1

test known-lsb {LSB is 1000 / gain} -body {
    near [dict get [figures_of known_answer.codes] lsb_ps] [expr {1000 / 27.3}] 0.37
} -result 1

test known-means {dithered steps and invalid cycles give the expected means} -body {
    set figures [figures_of known_answer.codes]
    list [dict get $figures mean_step_00] [dict get $figures mean_step_02] \
        [dict get $figures mean_step_05] [dict get $figures mean_step_14]
} -result {12.0000 25.2500 46.0000 106.7500}

test known-invalid {invalid step cycles are counted, warm-up ones are not} -body {
    dict get [figures_of known_answer.codes] invalid_codes
} -result 2

test known-least-rise {least rise on a rising staircase} -body {
    dict get [figures_of known_answer.codes] min_rise_lsb
} -result 5.7500

test known-line {exact line through known points} -body {
    lassign [staircase::line_fit {0.25 0.5 1.0 2.0} {-3.0 -6.0 -12.0 -24.0}] gain offset
    list [format %.6f $gain] [format %.6f $offset]
} -result {-12.000000 0.000000}

# ---- Least rise in both orders -----------------------------------------------

test rise-first-worse {worst fall before a smaller one} -body {
    staircase::least_rise {10 17 24 31 38 35 42 49 56 63 70 68 75}
} -result {-3 5}

test rise-last-worse {worst fall after a smaller one} -body {
    staircase::least_rise {10 17 24 31 38 36 43 50 57 64 71 68 75}
} -result {-3 11}

test rise-file-first {falls of -3 then -2 in a codes file} -body {
    dict get [figures_of falls_at_5.codes] min_rise_lsb
} -result -3.0000

test rise-file-last {falls of -2 then -3 in a codes file} -body {
    dict get [figures_of falls_at_11.codes] min_rise_lsb
} -result -3.0000

# ---- Settle margin in both orders ---------------------------------------------

# Both files also hold 0.1 ns in step 14, which must not count
test margin-low-first {least margin early in the last step} -body {
    dict get [figures_of margin_low_first.codes] settle_margin_ns
} -result 0.4000

test margin-low-last {least margin late in the last step} -body {
    dict get [figures_of margin_low_last.codes] settle_margin_ns
} -result 0.4000

test margin-known {least margin of the known answer} -body {
    dict get [figures_of known_answer.codes] settle_margin_ns
} -result 0.8500

# ---- Power --------------------------------------------------------------------

test power-numbers {1.2 V, 240000 fC over 640 ns is 450 uW} -body {
    staircase::power_uw 1.2 240000.0 640.0
} -result 450.0

test power-log {last value of each name in the run log} -body {
    dict get [figures_of known_answer.codes] power_uw
} -result 450.0000

test power-negative {a negative charge is an error} -body {
    staircase::power_uw 1.2 -240000.0 640.0
} -returnCodes error -match glob -result {supply_charge_fc must be positive*}

# ---- Bad inputs ---------------------------------------------------------------

test fail-missing-file {missing codes file} -body {
    staircase::read_codes [case no_such.codes]
} -returnCodes error -match glob -result {no such file*}

test fail-garbled {garbled line} -body {
    staircase::read_codes [case garbled.codes]
} -returnCodes error -match glob -result {*:38: does not parse*}

test fail-missing-cycle {missing cycle} -body {
    staircase::read_codes [case missing_cycle.codes]
} -returnCodes error -match glob -result {*cycle 41 is missing}

test fail-missing-step {codes file ends before the last step} -body {
    staircase::read_codes [case missing_step.codes]
} -returnCodes error -match glob -result {*cycle 64 is missing}

test fail-duplicate {duplicated cycle} -body {
    staircase::read_codes [case duplicate.codes]
} -returnCodes error -match glob -result {*cycle 20 appears twice}

test fail-step-invalid {step with no valid code} -body {
    figures_of step_invalid.codes
} -returnCodes error -match glob -result {step 9 *has no valid code}

test fail-gain {falling staircase has a negative gain} -body {
    figures_of falling_gain.codes
} -returnCodes error -match glob -result {gain * is not positive}

test fail-log-figure {run log without supply_span_ns} -body {
    figures_of known_answer.codes no_span.log
} -returnCodes error -match glob -result {*no 'supply_span_ns = ' line}

test fail-log-missing {missing run log} -body {
    figures_of known_answer.codes no_such.log
} -returnCodes error -match glob -result {no such file*}

# ---- Command line -------------------------------------------------------------

test cli-figures {prints every figure as name = number} -body {
    lassign [run_script [case known_answer.codes] [case known_answer.log]] code out
    set names {}
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
            return "bad line: $line"
        }
        lappend names $name
    }
    list $code [llength $names] [lrange $names 16 end]
} -result {0 23 {min_rise_lsb gain_per_ns offset_lsb lsb_ps invalid_codes settle_margin_ns power_uw}}

test cli-garbled {garbled input exits 1 with a message} -body {
    lassign [run_script [case garbled.codes] [case known_answer.log]] code out err
    list $code [string match "staircase:*does not parse*" $err] $out
} -result {1 1 {}}

test cli-missing-log {missing run log exits 1} -body {
    lindex [run_script [case known_answer.codes] [case no_such.log]] 0
} -result 1

test cli-usage {wrong argument count exits 1} -body {
    lindex [run_script [case known_answer.codes]] 0
} -result 1

# cleanupTests resets the counts, so read them first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
