# ----------------------------------------------------------------------------
# elltick_core.tcl: drawn core of the gated ring, for Magic
# ----------------------------------------------------------------------------

# Coordinates are in um on the 5 nm grid, each cell in its own frame. A cell
# saved by an earlier run would be loaded under the new drawing, so the
# build folder is cleared of them first.

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]
file delete {*}[glob -nocomplain *.mag *.ext]

# ============================================================================
# Primitives
# ============================================================================

proc rect {layer args} {
    foreach {x1 y1 x2 y2} $args {
        set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
        box values {*}[lmap value $corners {format %.3fum $value}]
        paint $layer
    }
}

# Rectangle by centre and half sizes
proc spot {layer x y half_x {half_y {}}} {
    if {$half_y eq ""} { set half_y $half_x }
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc line {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    }
}

# One via with its landings, long in direction DIR (v or h)
proc via {level x y {dir v}} {
    lassign [expr {$dir eq "v" ? {0.105 0.145} : {0.145 0.105}}] half_x half_y
    spot m$level $x $y $half_x $half_y
    spot m[expr {$level + 1}] $x $y $half_x $half_y
    spot via$level $x $y 0.1
}

# Contact column from poly or metal FROM up to metal TOP, with minimum-area
# pads on the layers in PADS. A poly contact that only lands on metal1 has
# the bare 0.05 um end cap in direction DIR.
proc column {x y from top {dir v} {pads {}}} {
    if {$from eq "poly"} {
        spot poly $x $y 0.15
        spot pc $x $y 0.08
        spot m1 $x $y {*}[expr {$dir eq "v" ? {0.08 0.13} : {0.13 0.08}}]
        set from 1
    }
    for {set level $from} {$level < $top} {incr level} {
        via $level $x $y $dir
    }
    foreach layer $pads {
        spot $layer $x $y 0.15 [expr {$layer eq "m1" ? 0.15 : 0.24}]
    }
}

# Gate contact beside its gate, on a poly flag over the next region
proc flag {gate x y {top 1} {pads {}}} {
    rect poly [expr {min($gate, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($gate, $x) + 0.15}] [expr {$y + 0.15}]
    column $x $y poly $top v $pads
}

# Transistors on one diffusion, from (X, Y) and W wide. ITEMS alternate
# regions and gates, starting and ending with a region. A region is NET,
# NET:SIZE or NET:SIZE:OFFSET (contact centre from its start), a gate is NET
# or NET:LENGTH. The row runs along x, or along y with the option "up".
# Channels under 0.3 um get contact heads 0.3 um wide. Option "narrow" draws
# 0.16 um metal1 with end caps, "bare" leaves the contacts out. Returns the
# contact centres of the regions and the gate centres, along the row.
proc mos {kind x y w items args} {
    lassign [expr {$kind eq "n" ? {ndiff ndc} : {pdiff pdc}}] diff cont
    set head [expr {$w < 0.3}]
    lassign [expr {$head ? {0.37 0.44 0.22} : {0.34 0.38 0.19}}] end inner gap
    lassign [expr {"up" in $args ? [list $y $x] : [list $x $y]}] along side
    set middle [expr {$side + $w / 2}]
    set last [expr {[llength $items] - 1}]
    # Shapes along and across the row, diffusion first with its end filled in last
    set shapes [list $diff $along $side {} [expr {$side + $w}]]
    lassign {} regions gates

    for {set i 0} {$i <= $last} {incr i} {
        lassign [split [lindex $items $i] :] net size offset
        if {$i % 2} {
            if {$size eq ""} { set size 0.13 }
            lappend shapes poly $along [expr {$side - 0.18}] [expr {$along + $size}] [expr {$side + $w + 0.18}]
            lappend gates [expr {$along + $size / 2}]
            set along [expr {$along + $size}]
            continue
        }

        # Contact next to the gate in a standard end region, else as given
        set default [expr {$i == 0 || $i == $last ? $end : $inner}]
        if {$size eq ""} { set size $default }
        if {$offset eq ""} {
            set offset [expr {$i == 0 ? ($size == $default ? $size - $gap : 0.15)
                : $i == $last ? ($size == $default ? $gap : $size - 0.15) : $size / 2}]
        }
        set centre [expr {$along + $offset}]
        lappend regions $centre
        set along [expr {$along + $size}]
        if {$head && "bare" ni $args} {
            foreach {layer half_u half_v} [list $diff 0.15 0.15 $cont 0.08 0.08 m1 0.13 0.08] {
                lappend shapes $layer [expr {$centre - $half_u}] [expr {$middle - $half_v}] \
                    [expr {$centre + $half_u}] [expr {$middle + $half_v}]
            }
        } elseif {"bare" ni $args} {
            lassign [expr {"narrow" in $args ? {0.08 0.02} : {0.13 0.07}}] half cap
            lappend shapes $cont [expr {$centre - 0.08}] [expr {$side + 0.07}] [expr {$centre + 0.08}] [expr {$side + $w - 0.07}]
            lappend shapes m1 [expr {$centre - $half}] [expr {$side + $cap}] [expr {$centre + $half}] [expr {$side + $w - $cap}]
        }
    }
    foreach {layer u1 v1 u2 v2} [lreplace $shapes 3 3 $along] {
        if {"up" in $args} { rect $layer $v1 $u1 $v2 $u2 } else { rect $layer $u1 $v1 $u2 $v2 }
    }
    return [list $regions $gates]
}

# Substrate or well tap row under a rail, with contacts every PITCH
proc tap_row {kind x1 x2 y {pitch 0.51} {first {}}} {
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    if {$first eq ""} { set first [expr {$x1 + 0.15}] }
    for {set x $first} {$x + 0.15 <= $x2 + 1e-6} {set x [expr {$x + $pitch}]} {
        spot [expr {$kind eq "n" ? "nsc" : "psc"}] $x $y 0.08
    }
}

# Label, and port where PORT is set. The small square holds the label in this
# cell where the metal under it is a subcell's.
proc net_label {name layer x y {port 0}} {
    spot $layer $x $y 0.08
    box values {*}[lmap value [list $x $y $x $y] {format %.3fum $value}]
    label $name center $layer
    if {$port} { port make }
}

# ============================================================================
# Ring stage
# ============================================================================

# A stage is a column 5.1 um wide: the VDD rail shared with the latch row,
# the pull-up stack, the input pair and tap inverter with the ring tracks over
# their well gap, the pull-down stack and the VSS rail. Its latch below fills
# the right 3.06 um.

set pitch 5.1
set latch_offset [expr {$pitch - 3.06}]
array set pin   {in 2.20  out 3.50  tap 3.97  gap 13.095  bottom -0.30}
array set track {A 13.395  B 12.795}
array set strap {VBP 4.0  ENB 8.11  EN 17.08  VBN 21.90}
set top_rail 27.02

# Starve device, 14 fingers from the rail, then the gate device, 5 fingers.
# X lies between them, S between the gate device and the input pair.
proc stack_items {rail starve gate} {
    set items X
    foreach finger {1 2 3 4 5 6 7} { lappend items $starve $rail $starve X }
    foreach finger {1 2 3 4 5} { lappend items $gate [expr {$finger % 2 ? "S" : "X"}] }
    return $items
}

# One side of a stage, fingers stacked up from Y. X is contacted on the left
# half and S and the rail on the right half, so that the small metal on X
# runs beside no other net. The S stripe next to the input pair runs across
# to both of its sources. A dummy ties every terminal to the rail.
proc stack {kind x y width items rail reach dummy} {
    global strap
    set right [expr {$x + $width}]
    set middle [expr {$x + $width / 2}]
    set bar [expr {$right + 0.33}]
    lassign [mos $kind $x $y $width $items up bare] regions gates
    set nets [lmap item $items {lindex [split $item :] 0}]

    # Contact stripes
    foreach centre $regions {net gate} $nets {
        if {$dummy} { set net rail }
        lassign [list [expr {$dummy ? $x + 0.02 : $middle}] [expr {$right - 0.02}]] x1 x2
        if {$net eq "X"} {
            lassign [list [expr {$x + 0.02}] $middle] x1 x2
        } elseif {$net eq "S"} {
            set x2 [expr {$right - 0.41}]
            if {$centre in [lreplace $regions 1 end-1]} { set x1 [expr {$x + 0.02}] }
        }
        rect [expr {$kind eq "n" ? "ndc" : "pdc"}] [expr {$x1 + 0.05}] [expr {$centre - 0.08}] [expr {$x2 - 0.05}] [expr {$centre + 0.08}]
        rect m1 $x1 [expr {$centre - 0.08}] $x2 [expr {$centre + 0.08}]
        lappend rows($net) [expr {$centre - 0.08}] [expr {$centre + 0.08}]
    }

    # Spines: X and S beside their stripes, the rail on to the tap inverter
    foreach {net spine} [list X [expr {$x + 0.10}] S [expr {$right - 0.49}]] {
        if {[info exists rows($net)]} {
            set ends [lsort -real $rows($net)]
            line m1 0.16 $spine [lindex $ends 0] $spine [lindex $ends end]
        }
    }
    line m1 0.16 [expr {$right - 0.10}] $rail [expr {$right - 0.10}] $reach

    # Gate bars, contacted under their straps
    foreach centre $gates {region net} $nets {
        if {$centre ne ""} { lappend bars([expr {$dummy ? "rail" : $net}]) $centre }
    }
    foreach {net centres} [array get bars] {
        set centres [lsort -real $centres]
        rect poly [expr {$bar - 0.15}] [expr {[lindex $centres 0] - 0.065}] [expr {$bar + 0.15}] [expr {[lindex $centres end] + 0.065}]
    }
    foreach net [lsort -unique [lmap {region net} [lrange $nets 0 end-1] {set net}]] {
        if {$dummy} {
            column $bar $strap($net) poly 1 v m1
            rect m1 [expr {$right - 0.18}] [expr {$strap($net) - 0.13}] $bar [expr {$strap($net) + 0.13}]
        } else {
            column $bar $strap($net) poly 3 v {m1 m2}
        }
    }
}

proc ring_stage {name dummy} {
    global pitch pin track top_rail
    load $name -force

    # Rails and stacks
    foreach {y kind} [list 0 n $top_rail p] {
        line m1 0.30 0 $y $pitch $y
        tap_row $kind 0 $pitch $y 0.51 0.255
    }
    lassign [expr {$dummy ? {13.175 14.74} : {12.65 13.545}}] reach_up reach_down
    stack p 0.47 0.38 4.0 [stack_items VDD VBP ENB:0.15] 0 $reach_up $dummy
    stack n 2.47 14.72 2.0 [lreverse [stack_items VSS VBN:0.26 EN]] $top_rail $reach_down $dummy

    # Pin stubs over both tracks, tied to VDD in a dummy
    foreach x [list $pin(in) $pin(out)] {
        via 1 $x $pin(gap)
        line m2 0.21 $x [expr {$track(B) - 0.145}] $x [expr {$track(A) + 0.145}]
    }
    if {$dummy} {
        rect m1 2.05 [expr {$pin(gap) - 0.08}] 4.45 [expr {$pin(gap) + 0.08}]
        return
    }
    net_label XP m1 0.57 0.53
    net_label XN m1 2.57 17.42

    # Input pair and tap inverter, with IN and the tap gate in the well gap
    mos p 2.29 10.72 2.0  {SP IN OUT IN SP} narrow
    mos n 2.29 13.47 1.0  {SN IN OUT IN SN} narrow
    mos p 3.82 12.42 0.3  {TAP:0.37:0.15 OUT VDD}
    mos n 3.82 13.55 0.15 {TAP OUT VSS}
    rect poly 2.63 12.72 2.76 13.47  3.14 12.72 3.27 13.47  4.19 12.72 4.32 13.55  $pin(in) 13.025 3.27 13.165
    column $pin(in) $pin(gap) poly 1 v m1
    column 4.255 $pin(gap) poly 1 h

    # Sources to the stacks, OUT to the tap gate and its pin
    foreach x {2.44 3.46} {
        rect m1 [expr {$x - 0.08}] 10.32 [expr {$x + 0.08}] 10.74  [expr {$x - 0.08}] 14.45 [expr {$x + 0.08}] 14.95
    }
    rect m1 2.87 12.70 3.03 13.49  2.87 13.015 4.385 13.175

    # TAP across the gap on metal2, then down to the latch on metal4
    foreach y {12.57 13.625} {
        via 1 $pin(tap) $y
        spot m1 $pin(tap) $y 0.105 0.215
    }
    line m2 0.2 $pin(tap) 11.0 $pin(tap) 13.625
    column $pin(tap) 11.0 2 4 v m3
    line m4 0.2 $pin(tap) $pin(bottom) $pin(tap) 11.145
}

# ============================================================================
# Sampling latch
# ============================================================================

# Drawn downwards from the VDD rail that it shares with the stage, reference
# side (dref, set) left and tap side (damp, reset) right. Lines between bands
# run on metal3 columns (0.51 set, 1.02 dref, 2.04 damp, 2.55 reset).

proc sampling_latch {} {
    load core_latch -force

    # Rails and wells
    foreach {y kind} {0 n  -2.18 p  -5.805 n  -8.49 p  -12.78 n  -15.11 p} {
        line m1 0.30 0 $y 3.06 $y
        tap_row $kind 0 3.06 $y 0.51 0.255
    }
    rect nwell 0 -1.09 3.06 0.39  0 -6.20 3.06 -4.70  0 -7.33 3.06 -6.20  0 -13.90 3.06 -10.60

    # Input and strobe inverters
    mos p -0.19 -0.78   0.3  {VDD:0.38:0.19 STB stbb}
    mos p  2.40 -0.78   0.3  {amp IN VDD:0.38:0.19}
    mos n -0.19 -1.70   0.3  {VSS:0.38:0.19 STB stbb}
    mos n  2.34 -1.625  0.15 {amp IN VSS:0.44:0.22}

    # Tail switch, input pair, kickback caps, precharge
    mos n -0.19 -3.92   1.0  {VSS:0.38:0.19 STB tail}
    mos n  0.87 -3.52   0.6  {dref VM tail amp damp}
    mos n  2.40 -3.92   1.0  {tail STB VSS:0.38:0.19}
    mos n  0.87 -4.37   0.3  {STB VM STB amp STB}
    mos p  0.81 -5.325  0.15 {dref STB VDD STB damp}

    # Cross-coupled latch stage
    mos p -0.19 -7.02   0.6  {VDD:0.38:0.19 stbb ltail}
    mos p  0.87 -6.82   0.4  {set reset ltail set reset}
    mos n  0.81 -8.01   0.2  {set reset VSS set reset}

    # Hold-downs, two fingers each. Their outer sources sit on the cell edges,
    # shared with the mirrored neighbour, so that the row fits under the rail.
    mos n -0.19 -9.27   0.3  {VSS:0.38:0.19 dref set dref VSS:1.40 damp reset damp VSS:0.38:0.19}

    # Set and reset inverters, output pull-ups, keepers, pull-downs
    mos n  0.81 -10.115 0.15 {setb set VSS reset resetb}
    mos p -0.19 -12.30  1.0  {VDD:0.38:0.19 setb Q}
    mos p  0.87 -11.60  0.3  {setb set VDD reset resetb}
    mos p  2.40 -11.60  0.3  {qb resetb VDD:0.38:0.19}
    mos p  0.44 -13.41  0.15 {Q qb:0.5 VDD Q:0.5 qb}
    mos n  0.44 -14.63  0.15 {Q qb:0.5 VSS Q:0.5 qb}
    mos n  0.87 -16.09  0.5  {Q reset VSS set qb}

    # Gate poly and bare poly contacts
    rect poly -0.15 -1.24 0.32 -0.94   1.78 -1.16 2.87 -1.02   2.71 -1.30 2.87 -0.96   0.19 -4.15 0.32 -4.05 \
              2.74 -4.15 2.87 -4.05    0.85 -3.96 1.34 -3.66   1.72 -3.96 2.21 -3.66   1.18 -5.03 1.88 -4.73 \
              1.18 -7.63 1.34 -7.00    1.72 -7.63 1.88 -7.00   1.23 -7.21 1.53 -6.91   1.53 -7.69 1.83 -7.39 \
              0.19 -9.75 0.83 -9.45     2.23 -9.75 2.87 -9.45   1.18 -11.12 1.34 -10.295 1.72 -11.12 1.88 -10.295 \
              1.22 -10.60 1.52 -10.30  1.54 -11.19 1.84 -10.89 0.19 -11.12 0.32 -10.92 2.74 -11.12 2.87 -10.44 \
              0.81 -14.30 1.31 -13.59  1.75 -14.30 2.25 -13.59 1.21 -16.58 1.34 -16.27 1.72 -17.06 1.85 -16.27
    rect pc   1.30 -7.14 1.46 -6.98    1.60 -7.62 1.76 -7.46   1.29 -10.53 1.45 -10.37 1.61 -11.12 1.77 -10.96 \
              0.98 -13.785 1.14 -13.625 1.92 -14.265 2.08 -14.105
    foreach {x y} {0.255 -4.26  2.805 -4.26  0.255 -7.30  0.255 -10.92  2.805 -10.44  1.275 -16.43  1.785 -16.91} {
        column $x $y poly 1
    }
    foreach {x y} {1.53 -4.88  0.51 -9.60  2.55 -9.60} {
        column $x $y poly 1 h
    }
    column 0    -1.09 poly 2 v m1
    column 1.00 -3.81 poly 2 v m1
    column 2.06 -3.81 poly 2 v m1
    column 1.93 -1.09 poly 4 v {m1 m2 m3}

    # Metal1
    rect m1 -0.13 -0.71 0.13 -0.15    -0.13 -2.03 0.13 -1.47    2.93 -0.71 3.19 -0.15    2.93 -2.03 3.19 -1.47 \
             0.43 -1.47 0.59 -0.71     2.45 -1.47 2.61 -0.71    0.43 -2.67 2.63 -2.51    -0.13 -2.99 0.13 -2.33 \
             2.93 -2.99 3.19 -2.33     0.43 -2.99 0.59 -2.67    1.45 -2.99 1.61 -2.67    2.47 -2.99 2.63 -2.67 \
            -0.105 -4.405 0.36 -4.115  2.70 -4.405 3.165 -4.115 0.89 -4.41 1.15 -4.30    1.40 -4.41 1.66 -4.30 \
             1.91 -4.41 2.17 -4.30     0.89 -4.57 2.17 -4.41    1.40 -4.80 1.66 -4.41    1.45 -5.655 1.61 -5.33 \
             0.43 -6.295 1.61 -6.135  -0.13 -6.49 0.13 -5.955   0.43 -6.49 0.59 -6.135   1.45 -6.49 1.61 -6.135 \
             0.175 -7.445 0.615 -7.155 1.30 -7.19 1.46 -6.93    1.30 -7.14 2.17 -6.98    0.93 -7.62 1.81 -7.46 \
             0.93 -7.83 1.09 -6.75     2.01 -7.83 2.17 -6.75    1.45 -8.34 1.61 -7.99    1.45 -9.125 1.61 -8.64 \
            -0.13 -9.20 0.13 -8.64     2.93 -9.20 3.19 -8.64    0.51 -9.68 1.02 -9.52    2.04 -9.68 2.55 -9.52 \
             1.45 -9.965 1.61 -9.125   0.92 -11.37 1.08 -10.04  1.98 -11.37 2.14 -10.04  1.265 -10.555 1.695 -10.345 \
             1.585 -11.185 1.795 -10.755 0.175 -11.00 1.08 -10.84 1.98 -10.52 2.885 -10.36 0.43 -12.08 1.125 -11.92 \
             2.47 -12.08 2.63 -11.53   1.935 -12.08 2.63 -11.92 -0.13 -12.63 0.13 -11.37 2.93 -12.63 3.19 -11.37 \
             1.45 -12.63 1.61 -11.53   1.45 -12.93 1.61 -13.255 1.45 -14.96 1.61 -14.475 0.93 -13.785 2.55 -13.625 \
             2.39 -14.475 2.55 -13.415 0.51 -14.265 2.13 -14.105 0.51 -14.475 0.67 -13.415 1.45 -15.26 1.61 -15.66 \
             1.195 -16.51 2.655 -16.35 0.405 -16.99 1.865 -16.83
    foreach {x y} {1.00 -5.25  2.06 -5.25  0.51 -9.12  2.55 -9.12} {
        spot m1 $x $y 0.15
    }

    # Vias and upper metal
    foreach {x y} {0.51 -1.09  2.53 -1.09  1.02 -3.20  2.04 -3.20  1.02 -5.25  2.04 -5.25  0.51 -7.30
                   0.51 -9.12   2.55 -9.12   1.02 -9.60   2.04 -9.60   1.02 -12.0  2.04 -12.0  2.04 -13.705
                   1.02 -14.185  1.02 -15.84  2.04 -15.84  2.55 -16.43  0.51 -16.91} {
        column $x $y 1 3 v m2
    }
    column 1.53 -4.49 1 4
    column 1.53 -3.81 2 4
    foreach x {0 3.06} {
        via 1 $x -4.26
        column $x -4.49 2 4 v m3
    }
    foreach {x y} {0.96 -7.91  2.10 -7.91  1.37 -10.45  1.69 -11.04} { via 1 $x $y }
    foreach {x y} {2.55 -3.81  0.51 -7.91  2.55 -7.91  0.51 -10.45  2.55 -11.04} { via 2 $x $y }
    rect m2 -0.15 -5.025 0.15 -4.115    2.91 -5.025 3.21 -4.115    0.895 -3.91 1.635 -3.71   1.955 -3.91 2.655 -3.71 \
            1.38 -4.73 1.68 -4.25       0.405 -8.01 1.065 -7.81    1.995 -8.01 2.655 -7.81   0.405 -10.55 1.475 -10.35 \
            1.585 -11.14 2.655 -10.94  -0.10 -4.26 0.10 -1.235
    rect m3 1.38 -3.955 1.68 -3.475  1.38 -4.825 1.68 -4.345
    foreach {x y1 y2} {2.55 -1.09 -3.81  0.51 -1.09 -7.30  1.02 -3.20 -9.60   2.04 -3.20 -9.60
                       2.04 -12.0 -15.84  0.51 -7.91 -16.91  2.55 -7.91 -16.43  1.02 -12.0 -17.30} {
        line m3 0.2 $x $y1 $x $y2
    }
    line m4 0.2 1.93 -1.235 1.93 0.15
    line m4 0.2 0 -3.81 3.06 -3.81
    line m4 0.2 0 -4.49 3.06 -4.49
}

# ============================================================================
# Clock block and mid-rail reference
# ============================================================================

# Three rows on their own rails, left of the core's rows, with the reference
# capacitors below them. hold and hold_b run up metal3 columns on the left
# edge. T0 arrives on metal4 at 5.0 and STB at 2.10.

proc clock_block {} {
    set hold_b -11.75
    set hold -11.25
    load core_clock -force

    # Rails, supply columns and wells. The upper well joins the stage row's.
    foreach {y kind} {0.80 p  3.58 n  7.24 p  12.53 n} {
        line m1 0.30 -12.95 $y -11.9 $y
        line m1 0.30 -12.0 $y -3.75 $y
        tap_row $kind -11.70 -4.05 $y
    }
    foreach {y net} {0 VDD  -2.18 VSS  -5.805 VDD  -8.49 VSS  -12.78 VDD  -15.11 VSS  0.80 VSS  3.58 VDD  7.24 VSS  12.53 VDD} {
        via 1 [expr {$net eq "VSS" ? -12.85 : -12.35}] $y
    }
    line m2 0.21 -12.85 -15.26 -12.85 12.68
    line m2 0.21 -12.35 -15.26 -12.35 12.68
    rect nwell -12.0 2.19 -3.75 5.45  -12.0 9.85 -3.60 12.92

    # Hold NAND and the strobe delay (L 0.3)
    mos n -10.90 1.28 0.6 {hold_b STB nand_mid:0.90 stb_late VSS}
    mos p -10.90 2.50 0.6 {hold_b STB VDD:0.90 stb_late hold_b}
    foreach x {-8.85 -7.60 -6.35 -5.10} {
        mos n $x 1.28 0.15 {OUT IN:0.3 VSS}
        mos p $x 2.80 0.3 {OUT:0.37:0.15 IN:0.3 VDD:0.37:0.22}
        rect poly [expr {$x + 0.37}] 1.61 [expr {$x + 0.67}] 2.62
        rect pc [expr {$x + 0.44}] 2.02 [expr {$x + 0.60}] 2.18
        rect m1 [expr {$x + 0.44}] 1.97 [expr {$x + 0.60}] 2.23  [expr {$x + 0.07}] 1.435 [expr {$x + 0.23}] 2.87 \
            [expr {$x + 0.76}] 0.95 [expr {$x + 1.02}] 1.275  [expr {$x + 0.76}] 3.03 [expr {$x + 1.02}] 3.43
        if {$x > -8.85} { rect m1 [expr {$x - 0.81}] 2.02 [expr {$x + 0.23}] 2.18 }
    }

    # Hold inverter, reference diodes, hysteresis stage with its feedback
    mos p -10.90 4.06  0.8  {hold hold_b VDD}
    mos n -10.90 6.36  0.4  {hold hold_b VSS}
    mos p -9.85  4.06  0.3  {VDD VM VM}
    mos n -9.88  6.61  0.15 {VSS VM VM}
    mos p -8.60  4.06  0.15 {VSS Y:0.8 upper}
    mos n -8.60  6.61  0.15 {lower Y:0.8 VDD}
    mos p -6.85  4.06  0.7  {VDD A upper A Y}
    mos n -6.85  6.26  0.5  {VSS A lower A Y}

    # CK latch: output and store inverters, feedback, pass gate
    mos n -10.00 8.45  0.8  {CK store_bar VSS}
    mos p -10.00 10.45 1.6  {CK store_bar VDD}
    mos n -8.95  8.45  0.4  {store_bar store VSS}
    mos p -8.95  10.45 0.8  {store_bar store VDD}
    mos n -7.93  8.45  0.3  {VSS store_bar feed_down hold store}
    mos p -7.93  10.45 0.6  {VDD store_bar feed_up hold_b store}
    mos n -6.40  8.45  0.4  {store hold_b CKRAW}
    mos p -6.40  10.45 0.8  {store hold CKRAW}

    # Gate poly and contacts
    rect poly -10.56 2.06 -10.43 2.32  -9.53 2.06 -9.40 2.32   -10.56 5.04 -10.43 6.18  -9.51 4.54 -9.38 6.43 \
              -8.23 4.39 -7.43 6.43    -6.51 4.94 -6.38 6.08   -6.00 4.94 -5.87 6.08    -6.81 5.43 -5.87 5.57 \
              -9.66 9.43 -9.53 10.27   -8.61 8.85 -8.48 10.27  -7.59 8.93 -7.46 10.27   -6.06 11.20 -5.93 11.42 \
              -7.08 11.20 -6.95 11.92  -6.06 7.84 -5.93 8.27
    flag -10.495 -10.23 2.19 4 {m1 m2 m3}
    flag -10.495 -10.24 5.45 1 m1
    foreach {gate x y} {-9.465 -9.73 2.19  -9.445 -9.70 5.45  -9.595 -9.34 9.55  -8.545 -8.29 9.55} {
        flag $gate $x $y
    }
    column -7.525 10.05 poly 1
    column -6.66  5.50  poly 4 v {m1 m2 m3}
    column -7.83  4.60  poly 3 v {m1 m2}
    foreach {x y dir} {-5.995 11.52 v  -7.015 12.02 v  -5.995 7.74 h  -7.015 8.18 h} {
        column $x $y poly 2 $dir m1
    }

    # Metal1
    rect m1 -10.79 1.81 -10.63 2.57   -9.34 0.95 -9.08 1.35    -10.11 3.03 -9.85 3.43   -11.855 1.50 -10.58 1.66 \
            -9.81 2.11 -8.62 2.27     -4.685 1.955 -4.30 2.245 -10.79 4.79 -10.63 6.43  -11.355 4.42 -10.63 4.58 \
            -10.37 3.73 -10.11 4.13   -10.37 6.69 -10.11 7.09  -9.25 4.29 -9.09 6.605   -9.78 5.37 -9.09 5.53 \
            -9.83 3.73 -9.57 4.135    -9.86 6.765 -9.60 7.09   -7.29 4.135 -7.13 5.13   -6.27 4.69 -6.11 5.13 \
            -7.29 4.97 -6.11 5.13     -8.53 5.87 -8.37 6.685   -6.27 5.87 -6.11 6.33    -8.53 5.87 -6.11 6.03 \
            -6.79 3.73 -6.53 4.13     -6.79 6.69 -6.53 7.09    -5.76 4.69 -5.60 6.33    -9.89 9.18 -9.73 10.52 \
            -8.88 8.78 -8.72 10.52    -9.34 9.47 -8.72 9.63    -8.88 9.97 -7.445 10.13  -6.84 8.52 -6.13 8.78 \
            -6.84 10.52 -6.13 10.68   -6.57 8.68 -6.41 10.52   -8.37 9.47 -6.41 9.63    -5.82 8.78 -5.66 10.52 \
            -5.81 6.42 -5.35 6.58     -5.82 9.705 -5.345 9.995 -7.40 8.52 -7.14 8.87
    foreach x {-9.34 -8.29 -7.78} {
        rect m1 [expr {$x - 0.13}] 7.39 [expr {$x + 0.13}] 8.52  [expr {$x - 0.13}] 10.90 [expr {$x + 0.13}] 12.38
    }

    # Vias and upper metal
    foreach {x y} [list $hold_b 1.58  $hold 4.50  -9.17 5.95  -5.68 4.60] {
        column $x $y 1 3 v m2
    }
    column -4.58 2.10 1 4 v {m2 m3}
    foreach {x y} {-10.71 2.80  -9.21 2.80  -10.24 5.45  -5.45 6.50  -5.45 9.85} { via 1 $x $y }
    foreach {x y} [list $hold_b 5.45  $hold_b 7.74  $hold_b 12.02  $hold 11.52] { via 2 $x $y }
    via 2 $hold 8.18 h
    foreach {x head rail} {-8.45 4.135 7.24  -7.21 6.685 3.58} {
        via 1 $x $head
        spot m1 $x $head 0.15
        line m2 0.21 $x $head $x $rail
        via 1 $x $rail h
    }
    rect m2 -10.815 2.70 -9.105 2.90  $hold_b 5.35 -10.135 5.55
    line m2 0.21 -5.45 6.50 -5.45 9.85
    foreach {x y x2} [list $hold 11.52 -5.89  $hold_b 12.02 -6.91  $hold_b 7.74 -5.85  $hold 8.18 -6.91] {
        line m2 0.2 $x $y $x2 $y
    }
    line m3 0.2 -7.935 4.60 -5.575 4.60
    line m3 0.2 $hold_b 1.58 $hold_b 12.02
    line m3 0.2 $hold 4.50 $hold 11.52
    line m4 0.2 -10.375 2.10 -3.40 2.10
    line m4 0.2 -6.76 5.00 -3.40 5.00
    line m4 0.2 -6.66 4.90 -6.66 5.645

    # Reference capacitors, drawn as the kit's generator draws a 6 x 6 um
    # cap_cmim so that the top-plate wiring lies in the cell of the plate
    foreach y {-8.8 -16.8} {
        rect m5 -10.5 $y -3.3 [expr {$y + 7.2}]
        rect mimcap -9.9 [expr {$y + 0.6}] -3.9 [expr {$y + 6.6}]
        rect mimcc -9.7 [expr {$y + 0.8}] -4.1 [expr {$y + 6.4}]
    }
    foreach y {-2.18 -12.78} {
        rect m5 -3.40 [expr {$y - 0.30}] -1.60 [expr {$y + 0.30}]
        foreach x {-2.45 -1.85} { column $x $y 1 5 v {m2 m3 m4} }
    }
    rect m6 -7.90 -10.80 -5.90 -7.60  -4.50 -4.65 -0.80 -2.97
    rect m5 -2.00 -4.21 -1.20 -3.41
    rect via5 -1.91 -4.12 -1.29 -3.50
    via 4 -1.60 -3.81

    # STB up to the strobe delay, VM up to the reference diodes
    foreach {x y1 y2} {-3.50 -4.49 2.10  -9.17 -3.81 5.95} {
        line m3 0.2 $x $y1 $x $y2
        via 3 $x $y1
    }
    via 3 -3.50 2.10
}

# ============================================================================
# Core
# ============================================================================

# Stage order along the row. A ring wire runs from an output to the input two
# positions on, and at the ends of the fold to the neighbouring position. The
# clock block moves left by as much as a stage is wider than a latch.
set fold {0 6 1 5 2 4 3}
set clock_shift [expr {3.06 - $pitch}]

# x of a point drawn at X in a cell at POSITION
proc at {position x} {
    global pitch
    set left [expr {$position * $pitch}]
    expr {$position % 2 ? $left + $pitch - $x : $left + $x}
}

proc place {cell position name {offset 0}} {
    box values 0 0 0 0
    set x [format %.3fum [at $position $offset]]
    getcell $cell {*}[expr {$position % 2 ? "h" : ""}] child 0 0 parent $x 0
    identify $name
}

proc ring_tracks {} {
    global fold pin track pitch

    # The seven ring wires, all as long as the longest
    foreach stage {0 1 2 3 4 5 6} {
        set from [at [lsearch $fold $stage] $pin(out)]
        set to [at [lsearch $fold [expr {($stage + 1) % 7}]] $pin(in)]
        set span($stage) [list {*}[lsort -real [list $from $to]] $from $to]
    }
    set length [tcl::mathfunc::max {*}[lmap {stage ends} [array get span] {expr {[lindex $ends 1] - [lindex $ends 0]}}]]
    foreach stage {0 1 2 3 4 5 6} {
        lassign $span($stage) x1 x2 from to
        # The two wires that turn at the fold ends get a stub outwards
        if {$x1 + $x2 > 7 * $pitch} {
            set x2 [expr {$x1 + $length}]
        } else {
            set x1 [expr {$x2 - $length}]
        }
        set y [expr {$stage < 3 ? $track(A) : $track(B)}]
        line m3 0.2 [expr {$x1 - 0.105}] $y [expr {$x2 + 0.105}] $y
        via 2 $from $y
        via 2 $to $y
        net_label N$stage m3 [expr {($x1 + $x2) / 2}] $y
    }

    # Track A continues over the dummies to a pin tied to VDD
    foreach {inner tie} [list [at 0 $pin(in)] [at -1 $pin(out)] [at 6 $pin(out)] [at 7 $pin(in)]] {
        line m3 0.2 [expr {min($inner, $tie) - 0.105}] $track(A) [expr {max($inner, $tie) + 0.105}] $track(A)
        via 2 $tie $track(A)
    }
}

proc elltick_core {} {
    global fold pitch pin strap latch_offset clock_shift top_rail
    ring_stage core_stage 0
    ring_stage core_dummy 1
    sampling_latch
    clock_block
    load elltick_core -force

    # ---- Placement ---------------------------------------------------------
    foreach stage $fold {
        set position [lsearch $fold $stage]
        place core_stage $position XS$stage
        place core_latch $position XL$stage $latch_offset
        net_label T$stage m4 [at $position $pin(tap)] 2.0
    }
    place core_dummy -1 XD0
    place core_dummy 7 XD1
    box values 0 0 0 0
    getcell core_clock child 0 0 parent [format %.3fum $clock_shift] 0
    identify XCLOCK
    ring_tracks

    # Latch 3 has no mirrored partner. A VSS line stands in for the partner's
    # reset column, so that its reset is loaded as the other latches' are.
    set stand_in [at 7 [expr {$latch_offset + 2.55}]]
    line m3 0.2 $stand_in -16.43 $stand_in -7.91
    column $stand_in -8.49 1 3 v m2

    # The stage row's well meets the clock block's, and the latch bands run on
    # through the gaps between latches
    rect nwell [expr {$clock_shift - 3.75}] -0.70 [expr {8 * $pitch + 0.6}] 13.10
    foreach {y1 y2} {-1.09 0.39  -7.33 -4.70  -13.90 -10.60} {
        rect nwell [expr {$latch_offset - 0.6}] $y1 [expr {7 * $pitch + 0.6}] $y2
    }

    # ---- Supplies ----------------------------------------------------------
    set right [expr {8 * $pitch + 1.2}]
    array set column [list VDD [expr {$right - 0.6}] VSS [expr {$right - 0.1}]]
    foreach {y net} [list 0 VDD  -2.18 VSS  -5.805 VDD  -8.49 VSS  -12.78 VDD  -15.11 VSS  $top_rail VSS] {
        line m1 0.30 [expr {$y == $top_rail ? -$pitch : $clock_shift - 12.95}] $y $right $y
        via 1 $column($net) $y
    }
    foreach net {VDD VSS} {
        line m2 0.21 $column($net) -15.26 $column($net) [expr {$top_rail + 0.15}]
    }

    # ---- Straps: latches on metal4, stages on metal3 -------------------------
    set end [expr {7 * $pitch + 0.8}]
    line m4 0.2 [expr {$clock_shift - 3.60}] -4.49 $end -4.49
    line m4 0.2 [expr {$clock_shift - 9.27}] -3.81 $end -3.81
    line m4 0.2 [expr {$clock_shift - 3.40}] 5.00 [expr {$pin(tap) + 0.10}] 5.00
    foreach net {VBP ENB EN VBN} {
        line m3 0.2 -$pitch $strap($net) [expr {8 * $pitch + 0.3}] $strap($net)
    }

    # ---- Pins, in the order of the schematic's subcircuit ------------------
    foreach net {EN ENB STB VBP VBN} {
        if {$net eq "STB"} {
            net_label STB m4 [expr {$end - 0.2}] -4.49 1
        } else {
            net_label $net m3 [expr {8 * $pitch + 0.2}] $strap($net) 1
        }
    }
    foreach stage {0 1 2 3 4 5 6} {
        net_label PH$stage m3 [at [lsearch $fold $stage] [expr {$latch_offset + 1.02}]] -17.20 1
    }
    net_label CK m1 [expr {$clock_shift - 9.81}] 9.85 1
    net_label VDD m2 $column(VDD) 5.0 1
    net_label VSS m2 $column(VSS) 5.0 1
    net_label VM m4 [expr {$latch_offset - 0.4}] -3.81
    net_label CKRAW m1 [expr {$clock_shift - 5.68}] 5.20
}

# ============================================================================
# Build, check, extract
# ============================================================================

random seed 1
elltick_core

select top cell
drc style drc(full)
drc check
drc catchup
set report [open elltick_core.magic_drc.txt w]
puts $report "count [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts $report "[llength $boxes] $why"
}
close $report

gds write elltick_core.gds

# Extract a flattened copy, because the hierarchy loses substrate and rail
# connections where cells overlap. layout.mk renames its subcircuit.
flatten elltick_core_flat
load elltick_core_flat
extract style ngspice()
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o elltick_core.lvs.spice
ext2spice cthresh 0
ext2spice -o elltick_core.ext.spice
quit -noprompt
