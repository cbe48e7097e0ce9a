# Drawing helpers shared by the PUMGY layout generators (Magic, sky130A)

namespace eval pumgy::draw {
    variable grid 0.005
    variable tap_half 0.25
    variable ring_metal_half 0.165
    namespace export rule on_grid box_um rect device place via1 via2 ring port_label
}

# Rule value from the ruleset of the kit's device generator (sky130A.tcl, loaded by the magicrc)
proc pumgy::draw::rule {name} {
    if {![info exists ::sky130::ruleset]} {
        error "the kit's sky130::ruleset is not loaded, start Magic with the sky130A magicrc"
    }
    if {![dict exists $::sky130::ruleset $name]} {
        error "the kit's sky130::ruleset has no rule $name"
    }
    dict get $::sky130::ruleset $name
}

# Coordinates are in um, snapped to the manufacturing grid
proc pumgy::draw::on_grid {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc pumgy::draw::box_um {x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

proc pumgy::draw::rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# Device from the kit generator; returns the cell name and its measured geometry
proc pumgy::draw::device {model params} {
    # The generator reads the box in internal units
    units internal
    set cell [magic::gencell_makecell sky130::$model {*}$params]
    units microns
    if {[string match *nfet* $model]} {
        set difftypes ndiff,ndc
    } else {
        set difftypes pdiff,pdc
    }
    set top [cellname list self]
    load $cell
    select top cell
    set bbox [box values]
    select clear
    select area $difftypes
    set diff [select bbox]
    box values {*}$bbox
    select clear
    select area pc
    set pc [select bbox]
    select clear
    load $top
    if {[llength $diff] != 4 || [llength $pc] != 4} {
        error "generator gave no diffusion or poly contact for $model $params"
    }
    return [dict create cell $cell diff $diff gate_y [expr {([lindex $pc 1] + [lindex $pc 3]) / 2.0}]]
}

# Place a generated cell so that its own origin lands on (x, y)
proc pumgy::draw::place {cell name x y} {
    box position [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0
    identify $name
}

# Contacts and vias; a via is drawn with its landing metals grown as the kit's via procedures do
proc pumgy::draw::via1 {x y {w 0.26} {h 0.26}} {
    set hw [expr {max($w, 0.26) / 2.0}]
    set hh [expr {max($h, 0.26) / 2.0}]
    rect m1 [expr {$x - $hw}] [expr {$y - $hh - 0.05}] [expr {$x + $hw}] [expr {$y + $hh + 0.05}]
    rect m2 [expr {$x - $hw - 0.05}] [expr {$y - $hh}] [expr {$x + $hw + 0.05}] [expr {$y + $hh}]
    rect via1 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc pumgy::draw::via2 {x y {w 0.28} {h 0.28}} {
    set hw [expr {max($w, 0.28) / 2.0}]
    set hh [expr {max($h, 0.28) / 2.0}]
    rect m2 [expr {$x - $hw}] [expr {$y - $hh - 0.05}] [expr {$x + $hw}] [expr {$y + $hh + 0.05}]
    rect m3 [expr {$x - $hw - 0.05}] [expr {$y - $hh - 0.025}] [expr {$x + $hw + 0.05}] [expr {$y + $hh + 0.025}]
    rect via2 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Tap ring on the centre line x1..x2, y1..y2, with li, mcon and m1 all round.
# Contacts stop short of the corners, as the kit's guard ring procedure does.
proc pumgy::draw::ring {kind x1 y1 x2 y2} {
    variable tap_half
    variable ring_metal_half
    if {$kind eq "ptap"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    set t $tap_half
    set m $ring_metal_half
    set inset 0.4
    rect $diff [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y1 + $t}]
    rect $diff [expr {$x1 - $t}] [expr {$y2 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}]
    rect $diff [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x1 + $t}] [expr {$y2 + $t}]
    rect $diff [expr {$x2 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}]
    foreach layer {li m1} {
        rect $layer [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y1 + $m}]
        rect $layer [expr {$x1 - $m}] [expr {$y2 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
        rect $layer [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x1 + $m}] [expr {$y2 + $m}]
        rect $layer [expr {$x2 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    }
    foreach layer [list $cont mcon] size [list [rule contact_size] [rule via_size]] {
        set half [expr {$size / 2.0}]
        rect $layer [expr {$x1 + $inset}] [expr {$y1 - $half}] [expr {$x2 - $inset}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 + $inset}] [expr {$y2 - $half}] [expr {$x2 - $inset}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 + $inset}] [expr {$x1 + $half}] [expr {$y2 - $inset}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 + $inset}] [expr {$x2 + $half}] [expr {$y2 - $inset}]
    }
}

# Port label on a metal area, numbered in the order of the schematic
proc pumgy::draw::port_label {name index layer x1 y1 x2 y2} {
    select clear
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    # Magic's port command fails when called inside a namespace
    uplevel #0 [list port make $index]
}
