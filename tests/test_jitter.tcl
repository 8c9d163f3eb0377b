# ----------------------------------------------------------------------------
# test_jitter.tcl: tests of the jitter estimate
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl jitter.tcl]
set cases [file join $here cases jitter]

proc case {name} {
    file join $::cases $name
}

proc estimate_case {log spectrum} {
    jitter::estimate [jitter::read_figures [case $log]] [jitter::read_spectrum [case $spectrum]]
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# White plus 1/f noise current power, 10 points a decade from 1 kHz to 100 GHz
proc spectrum {white corner} {
    set points {}
    for {set index 0} {$index <= 80} {incr index} {
        set frequency [expr {1e3 * 10 ** ($index / 10.0)}]
        lappend points [list $frequency [expr {sqrt($white * (1 + $corner / $frequency))}]]
    }
    return $points
}

set figures [dict create jitter_zhigh 145.4466 jitter_slope 2e10 jitter_stage_ps 35]

# ---- Known answer: a kit resistor ------------------------------------------------
# resistor.log and resistor_noise.txt come from resistor.sp: rppd, 0.5 x 19 um,
# 9788.49 Ohm at 27 C, with 100 uA through it for flicker noise. Its white noise
# current is sqrt(4kT/R) = 1.3013 pA/rtHz. With 10.94 fF (145.45 Ohm at 100 GHz),
# 20 mV/ps and 35 ps, one edge is sqrt(4kT/R * 35 ps / 2) / 218.9 uA = 24.87 fs
# and a 4 ns window sqrt(114.3) times that, 265.9 fs or 0.007598 LSB. The flicker
# noise makes the reading at 10 kHz 3.865 pA/rtHz, 2.97 times the white floor.

test white-resistor {white noise current of the resistor is 4kT/R} -body {
    near [dict get [estimate_case resistor.log resistor_noise.txt] white_pa] 1.3013 0.005
} -result 1

test node-resistor {node capacitance from the impedance at 100 GHz} -body {
    format %.2f [dict get [estimate_case resistor.log resistor_noise.txt] node_ff]
} -result 10.94

test edge-resistor {timing error of one edge} -body {
    near [dict get [estimate_case resistor.log resistor_noise.txt] edge_fs] 24.87 0.005
} -result 1

test window-resistor {white jitter over the 4 ns window} -body {
    near [dict get [estimate_case resistor.log resistor_noise.txt] lsb_rms] 0.007598 0.005
} -result 1

test corner-resistor {the resistor's flicker noise is found and kept apart} -body {
    set corner [dict get [estimate_case resistor.log resistor_noise.txt] corner_hz]
    expr {$corner > 3e4 && $corner < 3e5}
} -result 1

# ---- Known answer: white plus 1/f --------------------------------------------------
# 2 pA/rtHz white with a 1 MHz corner: flicker 4e-18 A^2. Over 1 kHz to 50 MHz
# that is sqrt(4e-18 * ln 5e4) = 6.578 nA against 218.9 uA, a gain error of
# 30.05 ppm, so 0.1202 ps or 0.003435 LSB over the 4 ns window. The white part
# is 2 / 1.3013 times the resistor's window jitter, 0.011677 LSB.

test white-flicker {white part of a white plus 1/f spectrum} -body {
    set result [jitter::estimate $figures [spectrum 4e-24 1e6]]
    list [format %.4f [dict get $result white_pa]] [format %.4g [dict get $result corner_hz]] \
         [near [dict get $result lsb_rms] 0.011677 0.002]
} -result {2.0000 1e+06 1}

test flicker-known {flicker part as a slow gain error} -body {
    set result [jitter::estimate $figures [spectrum 4e-24 1e6]]
    list [near [dict get $result gain_error_ppm] 30.05 0.002] \
         [near [dict get $result flicker_lsb_rms] 0.003435 0.002]
} -result {1 1}

test white-alone {a white spectrum has no flicker part} -body {
    expr {[dict get [jitter::estimate $figures [spectrum 4e-24 0]] flicker_lsb_rms] < 1e-6}
} -result 1

# ---- Scaling -------------------------------------------------------------------------

test power-doubled {twice the noise power gives sqrt(2) times the jitter} -body {
    set single [jitter::estimate $figures [spectrum 4e-24 1e6]]
    set double [jitter::estimate $figures [spectrum 8e-24 1e6]]
    list [format %.4f [expr {[dict get $double lsb_rms] / [dict get $single lsb_rms]}]] \
         [format %.4f [expr {[dict get $double flicker_lsb_rms] / [dict get $single flicker_lsb_rms]}]]
} -result {1.4142 1.4142}

test window-doubled {a window twice as long: white sqrt(2), flicker 2} -body {
    set single [jitter::estimate $figures [spectrum 4e-24 1e6]]
    set jitter::window_ns 8.0
    set double [jitter::estimate $figures [spectrum 4e-24 1e6]]
    list [format %.4f [expr {[dict get $double lsb_rms] / [dict get $single lsb_rms]}]] \
         [format %.4f [expr {[dict get $double flicker_lsb_rms] / [dict get $single flicker_lsb_rms]}]]
} -cleanup {
    set jitter::window_ns 4.0
} -result {1.4142 2.0000}

test slope-doubled {twice the slope halves the jitter} -body {
    set single [jitter::estimate $figures [spectrum 4e-24 1e6]]
    set steep [jitter::estimate [dict replace $figures jitter_slope 4e10] [spectrum 4e-24 1e6]]
    format %.4f [expr {[dict get $steep lsb_rms] / [dict get $single lsb_rms]}]
} -result 0.5000

# ---- Swapped signs and edges --------------------------------------------------------

test falling-slope {a slope measured on the falling edge fails} -body {
    estimate_case falling.log resistor_noise.txt
} -returnCodes error -result {jitter_slope is not positive}

test reversed-spectrum {a spectrum listed from high to low frequency fails} -body {
    estimate_case resistor.log reversed_noise.txt
} -returnCodes error -match glob -result {frequencies do not rise*}

test rising-flicker {a spectrum that falls towards low frequencies fails} -body {
    set points {}
    foreach point [spectrum 4e-24 0] {
        lassign $point frequency current
        lappend points [list $frequency [expr {$current * sqrt(1 / (1 + 1e6 / $frequency))}]]
    }
    jitter::estimate $figures $points
} -returnCodes error -match glob -result {spectrum falls towards low frequencies*}

test bump {a spectrum that is not white plus 1/f fails} -body {
    set points {}
    foreach point [spectrum 4e-24 1e4] {
        lassign $point frequency current
        if {$frequency > 1e8 && $frequency < 1e9} {
            set current [expr {$current * 2}]
        }
        lappend points [list $frequency $current]
    }
    jitter::estimate $figures $points
} -returnCodes error -match glob -result {spectrum is not white plus 1/f*}

# ---- Missing and garbled inputs -------------------------------------------------------

test missing-log {a missing run log fails} -body {
    estimate_case absent.log resistor_noise.txt
} -returnCodes error -match glob -result {cannot read*}

test missing-spectrum {a missing spectrum fails} -body {
    estimate_case resistor.log absent_noise.txt
} -returnCodes error -match glob -result {cannot read*}

test missing-figure {a run log without the slope fails} -body {
    estimate_case missing.log resistor_noise.txt
} -returnCodes error -result {missing figure jitter_slope}

test garbled-figure {a value that is not a number fails} -body {
    estimate_case garbled.log resistor_noise.txt
} -returnCodes error -match glob -result {garbled value*}

test garbled-spectrum {a spectrum line that is not two numbers fails} -body {
    estimate_case resistor.log garbled_noise.txt
} -returnCodes error -match glob -result {garbled spectrum line*}

test short-spectrum {a spectrum of a few points fails} -body {
    estimate_case resistor.log short_noise.txt
} -returnCodes error -match glob -result {spectrum has 5 points*}

test narrow-band {a spectrum that stops below the fitted band's points fails} -body {
    jitter::estimate [dict replace $figures jitter_stage_ps 1e8] [spectrum 4e-24 0]
} -returnCodes error -match glob -result {spectrum has * points below*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
