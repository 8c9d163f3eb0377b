# ----------------------------------------------------------------------------
# elltick_core_png.tcl: layout picture of the core, for Magic
# ----------------------------------------------------------------------------

# Batch Magic has no display colours for its own PNM plot, so the flattened
# cell is written as CIF, its boxes are painted here layer by layer, and the
# picture is written with tcllib's png package.

package require png

set root    [file normalize [file join [file dirname [info script]] ..]]
set gds     [file join $root build layout elltick_core.gds]
set cif     [file join $root build layout elltick_core_flat.cif]
set picture [file join $root doc elltick_core_layout.png]
set width   720
set margin  8

# Drawn layers, bottom first, with colour and opacity
set layers {
    NWELL  {230 230 180} 0.5
    DIFF   { 40 170  60} 0.7
    POLY   {200  40  40} 0.7
    MET1   { 40  90 230} 0.45
    MET2   {190  60 200} 0.4
    MET3   { 40 190 200} 0.4
    MET4   {230 150  30} 0.4
    MET5   {120 120 120} 0.3
    MIM    { 80  80  80} 0.4
}
set bit 1
foreach {name colour alpha} $layers {
    set layer_bit($name) $bit
    set bit [expr {$bit << 1}]
}

# ---- Flat CIF from the GDS -------------------------------------------------
gds read $gds
load elltick_core
flatten elltick_core_flat
load elltick_core_flat
cif write [file rootname $cif]

# ---- Boxes -------------------------------------------------------------------
set file [open $cif]
set scale 1.0
set layer {}
set boxes {}
set xmin 1e30; set xmax -1e30; set ymin 1e30; set ymax -1e30
while {[gets $file line] >= 0} {
    set line [string trim $line " ;"]
    switch -regexp -matchvar fields -- $line {
        {^DS \d+ (\d+) (\d+)} {
            lassign $fields - a b
            set scale [expr {0.01 * $a / $b}]
        }
        {^L (\S+)} {
            set layer [lindex $fields 1]
        }
        {^B (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {
            if {![info exists layer_bit($layer)]} { continue }
            lassign [lrange $fields 1 end] w h cx cy
            set x1 [expr {($cx - $w / 2.0) * $scale}]
            set x2 [expr {($cx + $w / 2.0) * $scale}]
            set y1 [expr {($cy - $h / 2.0) * $scale}]
            set y2 [expr {($cy + $h / 2.0) * $scale}]
            lappend boxes $layer $x1 $y1 $x2 $y2
            set xmin [expr {min($xmin, $x1)}]; set xmax [expr {max($xmax, $x2)}]
            set ymin [expr {min($ymin, $y1)}]; set ymax [expr {max($ymax, $y2)}]
        }
        {^B } {
            puts stderr "elltick_core_png: rotated box not handled: $line"
            exit 1
        }
    }
}
close $file
if {[llength $boxes] == 0} {
    puts stderr "elltick_core_png: no boxes in $cif"
    exit 1
}

# ---- Paint -------------------------------------------------------------------
# Each pixel holds a bit mask of the layers over it
set pixels_per_um [expr {($width - 2 * $margin) / ($xmax - $xmin)}]
set height [expr {int(ceil(($ymax - $ymin) * $pixels_per_um)) + 2 * $margin}]
set mask [lrepeat [expr {$width * $height}] 0]
foreach {name x1 y1 x2 y2} $boxes {
    set c1 [expr {$margin + int(round(($x1 - $xmin) * $pixels_per_um))}]
    set c2 [expr {$margin + int(round(($x2 - $xmin) * $pixels_per_um))}]
    set r1 [expr {$margin + int(round(($ymax - $y2) * $pixels_per_um))}]
    set r2 [expr {$margin + int(round(($ymax - $y1) * $pixels_per_um))}]
    if {$c2 == $c1} { incr c2 }
    if {$r2 == $r1} { incr r2 }
    for {set row $r1} {$row < $r2} {incr row} {
        set index [expr {$row * $width + $c1}]
        for {set column $c1} {$column < $c2} {incr column; incr index} {
            lset mask $index [expr {[lindex $mask $index] | $layer_bit($name)}]
        }
    }
}

# ---- Colours -----------------------------------------------------------------
proc colour {bits} {
    global layers layer_bit
    lassign {255.0 255.0 255.0} red green blue
    foreach {name colour alpha} $layers {
        if {!($bits & $layer_bit($name))} { continue }
        lassign $colour r g b
        set red   [expr {(1 - $alpha) * $red   + $alpha * $r}]
        set green [expr {(1 - $alpha) * $green + $alpha * $g}]
        set blue  [expr {(1 - $alpha) * $blue  + $alpha * $b}]
    }
    return [format #%02x%02x%02x [expr {int($red)}] [expr {int($green)}] [expr {int($blue)}]]
}

set rows {}
for {set row 0} {$row < $height} {incr row} {
    set pixels {}
    foreach bits [lrange $mask [expr {$row * $width}] [expr {($row + 1) * $width - 1}]] {
        if {![info exists cache($bits)]} { set cache($bits) [colour $bits] }
        lappend pixels $cache($bits)
    }
    lappend rows $pixels
}
png::write $picture $rows
png::addComment $picture Software "layout/elltick_core_png.tcl"
puts "elltick_core_png: generated $picture ($width x $height) from $gds"
quit -noprompt
