# ----------------------------------------------------------------------------
# jitter.tcl: window jitter estimate from the jitter bench's figures
# ----------------------------------------------------------------------------

namespace eval jitter {
    variable window_ns   4.0
    variable figures     {jitter_zlow jitter_zhigh jitter_vn_low jitter_vn_freq jitter_slope jitter_stage_ps}
    variable high_hz     100e9
}

proc jitter::read_figures {path} {
    variable figures
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(jitter_\w+)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "garbled value in line: $line"
            }
            dict set found $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "missing figure $name"
        }
        if {[dict get $found $name] <= 0} {
            error "$name is not positive"
        }
    }
    return $found
}

# The stage's noise current (open-loop output noise over its output impedance)
# is integrated over one stage delay and divided by the switching current
# (node capacitance times slope) to give the timing error of one edge.
# Edges are taken as independent, so a window of N stage delays has sqrt(N)
# times that error.
proc jitter::estimate {found} {
    variable window_ns
    variable high_hz
    set noise_current [expr {[dict get $found jitter_vn_low] / [dict get $found jitter_zlow]}]
    set capacitance [expr {1.0 / (2 * acos(-1) * $high_hz * [dict get $found jitter_zhigh])}]
    set stage [expr {[dict get $found jitter_stage_ps] * 1e-12}]
    set charge [expr {sqrt($noise_current ** 2 * $stage / 2)}]
    set edge [expr {$charge / ($capacitance * [dict get $found jitter_slope])}]
    set window [expr {$edge * sqrt($window_ns * 1e-9 / $stage)}]
    return [dict create edge_fs [expr {$edge * 1e15}] \
                        node_ff [expr {$capacitance * 1e15}] \
                        lsb_rms [expr {$window / $stage}]]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh jitter.tcl RUN_LOG"
        exit 2
    }
    if {[catch {
        set result [jitter::estimate [jitter::read_figures [lindex $::argv 0]]]
        puts [format "jitter_edge_fs = %.1f" [dict get $result edge_fs]]
        puts [format "jitter_node_ff = %.2f" [dict get $result node_ff]]
        puts [format "jitter_lsb_rms = %.4f" [dict get $result lsb_rms]]
    } message]} {
        puts stderr "jitter.tcl: $message"
        exit 1
    }
}
