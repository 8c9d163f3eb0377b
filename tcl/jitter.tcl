# ----------------------------------------------------------------------------
# jitter.tcl: ring jitter estimate from the jitter bench's .noise
# ----------------------------------------------------------------------------

namespace eval jitter {
    variable window_ns     4.0
    variable high_hz       100e9
    variable record_hz     1e3
    variable slow_hz       50e6
    variable least_points  21
    variable fit_tolerance 0.5
    variable figures       {jitter_zhigh jitter_slope jitter_stage_ps}
}

# ---- Inputs ------------------------------------------------------------------

proc jitter::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc jitter::read_figures {path} {
    variable figures
    set found [dict create]
    foreach line [split [read_text $path] \n] {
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

# The spectrum is ngspice's wrdata of inoise_spectrum: frequency and noise
# current (A/rtHz) on each line.
proc jitter::read_spectrum {path} {
    variable least_points
    set points {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
                || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            error "garbled spectrum line: $line"
        }
        lassign $fields frequency current
        if {$current <= 0} {
            error "noise current not positive at $frequency Hz"
        }
        if {[llength $points] > 0 && $frequency <= [lindex $points end 0]} {
            error "frequencies do not rise at $frequency Hz"
        }
        lappend points [list $frequency $current]
    }
    if {[llength $points] < $least_points} {
        error "spectrum has [llength $points] points, fewer than $least_points"
    }
    return $points
}

# ---- White and flicker parts ---------------------------------------------------
# The noise current power is fitted as S(f) = white + flicker / f, each point
# weighted by its own size so that every decade counts alike. A spectrum that
# this form does not follow within the tolerance is refused. The stage's own
# spectrum rises by about 20 % in power from 1 to 15 GHz at typical, so the
# tolerance is half the power.

proc jitter::fit {points} {
    variable fit_tolerance
    set uu 0.0
    set uv 0.0
    set vv 0.0
    set u1 0.0
    set v1 0.0
    foreach point $points {
        lassign $point frequency current
        set power [expr {$current ** 2}]
        set u [expr {1.0 / $power}]
        set v [expr {1.0 / ($frequency * $power)}]
        set uu [expr {$uu + $u * $u}]
        set uv [expr {$uv + $u * $v}]
        set vv [expr {$vv + $v * $v}]
        set u1 [expr {$u1 + $u}]
        set v1 [expr {$v1 + $v}]
    }
    set determinant [expr {$uu * $vv - $uv * $uv}]
    if {$determinant <= 0} {
        error "spectrum cannot be fitted"
    }
    set white [expr {($u1 * $vv - $v1 * $uv) / $determinant}]
    set flicker [expr {($uu * $v1 - $uv * $u1) / $determinant}]
    if {$white <= 0} {
        error "spectrum has no white floor"
    }

    # A pure white spectrum fits a flicker term of either sign at rounding
    # level, so only a negative term that shows at the lowest frequency fails.
    set lowest [lindex $points 0 0]
    if {$flicker < 0} {
        if {-$flicker / $lowest > 0.01 * $white} {
            error "spectrum falls towards low frequencies"
        }
        set flicker 0.0
    }

    foreach point $points {
        lassign $point frequency current
        set model [expr {$white + $flicker / $frequency}]
        set deviation [expr {$model / $current ** 2 - 1.0}]
        if {abs($deviation) > $fit_tolerance} {
            error [format "spectrum is not white plus 1/f: %+.0f %% at %.3g Hz" \
                       [expr {100 * $deviation}] $frequency]
        }
    }
    return [list $white $flicker]
}

# ---- Estimate ------------------------------------------------------------------
# White part: the noise current integrated over one stage delay, over the
# switching current (node capacitance times slope), is one edge's timing
# error. Edges are independent, so a window of N stage delays has sqrt(N)
# times that error.
# Flicker part: below half the reference rate it changes little within a
# window and acts as a slow error of the stage current, so of the gain. It is
# integrated from record_hz (a 1 ms record) to slow_hz and taken as common
# to every edge, as the share from the bias lines is, so the error grows in
# proportion to the window's length.

proc jitter::estimate {found points} {
    variable window_ns
    variable high_hz
    variable record_hz
    variable slow_hz
    variable least_points
    set stage [expr {[dict get $found jitter_stage_ps] * 1e-12}]
    set window [expr {$window_ns * 1e-9}]

    # Noise above 1 / (2 t_stage) averages out within one edge and is not fitted.
    set band {}
    foreach point $points {
        if {[lindex $point 0] <= 0.5 / $stage} {
            lappend band $point
        }
    }
    if {[llength $band] < $least_points} {
        error "spectrum has [llength $band] points below [format %.3g [expr {0.5 / $stage}]] Hz,\
               fewer than $least_points"
    }
    lassign [fit $band] white flicker

    set capacitance [expr {1.0 / (2 * acos(-1) * $high_hz * [dict get $found jitter_zhigh])}]
    set current [expr {$capacitance * [dict get $found jitter_slope]}]

    set edge [expr {sqrt($white * $stage / 2) / $current}]
    set white_window [expr {$edge * sqrt($window / $stage)}]
    set gain_error [expr {sqrt($flicker * log($slow_hz / $record_hz)) / $current}]
    set flicker_window [expr {$gain_error * $window}]

    return [dict create \
        white_pa        [expr {sqrt($white) * 1e12}] \
        corner_hz       [expr {$flicker / $white}] \
        node_ff         [expr {$capacitance * 1e15}] \
        edge_fs         [expr {$edge * 1e15}] \
        gain_error_ppm  [expr {$gain_error * 1e6}] \
        lsb_rms         [expr {$white_window / $stage}] \
        flicker_lsb_rms [expr {$flicker_window / $stage}]]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 2} {
        puts stderr "usage: tclsh jitter.tcl RUN_LOG ?SPECTRUM?"
        exit 2
    }
    if {[catch {
        set log [lindex $::argv 0]
        set spectrum [file join [file dirname $log] jitter_noise.txt]
        if {[llength $::argv] == 2} {
            set spectrum [lindex $::argv 1]
        }
        set result [jitter::estimate [jitter::read_figures $log] [jitter::read_spectrum $spectrum]]
        puts [format "jitter_white_pa = %.4g" [dict get $result white_pa]]
        puts [format "jitter_corner_hz = %.4g" [dict get $result corner_hz]]
        puts [format "jitter_node_ff = %.3f" [dict get $result node_ff]]
        puts [format "jitter_edge_fs = %.2f" [dict get $result edge_fs]]
        puts [format "jitter_gain_error_ppm = %.4g" [dict get $result gain_error_ppm]]
        puts [format "jitter_lsb_rms = %.4g" [dict get $result lsb_rms]]
        puts [format "jitter_flicker_lsb_rms = %.4g" [dict get $result flicker_lsb_rms]]
    } message]} {
        puts stderr "jitter.tcl: $message"
        exit 1
    }
}
