# gm_unit layout generator: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/gm_unit.tcl
# PUMGY_DESIGN names the design file and PUMGY_GDS the GDS to write.

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
source [file join $root layout lib.tcl]
if {[catch {package require pumgy} message]} {
    puts stderr "gm_unit layout: $message"
    exit 1
}

namespace eval gm_unit {
    namespace import ::pumgy::draw::*

    # Nets of each inverter (input, output), pairs and ports, from the cells' description
    variable inverter_nets [::pumgy::cells::inverter_nets gm_unit]
    variable pairs [::pumgy::cells::pairs gm_unit]

    # Largest distance allowed between the gate centroids of a pair (um)
    variable centroid_tolerance 0.05

    # Routing pitch (um)
    variable gap 0.6
    variable clear 0.45
    variable bus_space 0.4
    variable bus_max 1.5
    variable rail_max 4.0
    # A row's buses share at least this height, so that the rails of a row
    # of narrow fingers stay wide enough for the switch drop
    variable band_min 10.0
    variable chan_width 0.4
    variable chan_pitch 0.8
    variable strap_width 0.6
    variable jumper_width 0.3
    variable channel_nets {en inp inn outp outn enb}
    variable ports [::pumgy::cells::ports gm_unit]
}

# One segment: a device half, a switch or a dummy, with the nets of its strips and gate
proc gm_unit::segment {side size nf gate drain source} {
    dict create side $side w [dict get $size w] l [dict get $size l] nf $nf \
        gate $gate drain $drain source $source
}

proc gm_unit::dummy {side size} {
    set rail [expr {$side eq "n" ? "vss" : "vddg"}]
    segment $side $size 1 $rail $rail $rail
}

# Columns from left to right; each holds an nMOS and a pMOS segment, or the output straps
proc gm_unit::columns {design} {
    variable inverter_nets
    variable pairs
    set footer [pumgy::design::size $design gm_unit footer n]
    set header [pumgy::design::size $design gm_unit header p]
    set first [lindex $pairs 0 0]
    set last [lindex $pairs end 0]

    # The switches are split over the two row ends, so the rails feed the row from both sides
    set columns {}
    lappend columns [dict create kind dummy name dummy1 n [dummy n $footer] p [dummy p $header]]
    lappend columns [switch_column $footer $header 0]
    lappend columns [dict create kind dummy name dummy2 \
        n [dummy n [pumgy::design::size $design gm_unit $first n]] \
        p [dummy p [pumgy::design::size $design gm_unit $first p]]]
    set index 0
    foreach pair $pairs {
        if {$index > 0} {
            lappend columns [dict create kind strap]
        }
        lassign $pair a b
        foreach {entry half} [list $a a $b a $b b $a b] {
            lassign [dict get $inverter_nets $entry] in out
            set column [dict create kind pair name $entry half $half]
            foreach side {n p} {
                set size [pumgy::design::size $design gm_unit $entry $side]
                set source [expr {$side eq "n" ? "vbot" : "vtop"}]
                dict set column $side [segment $side $size \
                    [expr {[dict get $size nf] / 2}] $in $out $source]
            }
            lappend columns $column
        }
        incr index
    }
    lappend columns [dict create kind dummy name dummy3 \
        n [dummy n [pumgy::design::size $design gm_unit $last n]] \
        p [dummy p [pumgy::design::size $design gm_unit $last p]]]
    lappend columns [switch_column $footer $header 1]
    lappend columns [dict create kind dummy name dummy4 n [dummy n $footer] p [dummy p $header]]
    return $columns
}

# One half of the footer and header; an odd finger count puts the extra finger on the right
proc gm_unit::switch_column {footer header right} {
    set column [dict create kind switch name {footer header}]
    foreach side {n p} size [list $footer $header] gate {en enb} drain {vbot vtop} source {vss vddg} {
        set nf [dict get $size nf]
        set half [expr {$right ? $nf - $nf / 2 : $nf / 2}]
        dict set column $side [segment $side $size $half $gate $drain $source]
    }
    return $column
}

# Diffusion contact between two gates, a contact with diff_surround on each side
proc gm_unit::contact_region {} {
    expr {[rule contact_size] + 2 * [rule diff_surround]}
}

proc gm_unit::finger_pitch {segment} {
    expr {[dict get $segment l] + 2 * [rule gate_to_diffcont]}
}

# The kit's generator (sky130::mos_draw) steps its fingers by one pitch and
# closes the row with one more contact region. This holds only while the width
# is at least one contact region, which the design's 0.42 um minimum keeps.
proc gm_unit::diff_width {segment} {
    expr {[dict get $segment nf] * [finger_pitch $segment] + [contact_region]}
}

# Bus centres and widths in the band of a row; the rails carry the unit current and
# take three shares of the band, the outputs one
proc gm_unit::buses {low high nets rails} {
    variable bus_space
    variable bus_max
    variable rail_max
    set shares 0
    foreach net $nets {
        incr shares [expr {$net in $rails ? 3 : 1}]
    }
    set share [expr {($high - $low - $bus_space * [llength $nets]) / double($shares)}]
    set result {}
    set y $low
    foreach net $nets {
        set rail [expr {$net in $rails}]
        set room [expr {$share * ($rail ? 3 : 1) + $bus_space}]
        set width [expr {min($rail ? $rail_max : $bus_max, $room - $bus_space)}]
        dict set result $net [list [expr {$y + $room / 2.0}] $width]
        set y [expr {$y + $room}]
    }
    return $result
}

proc gm_unit::draw {design gds} {
    variable gap
    variable clear
    variable band_min
    variable chan_width
    variable chan_pitch
    variable strap_width
    variable jumper_width
    variable channel_nets
    variable ports
    set t $::pumgy::draw::tap_half
    set rm $::pumgy::draw::ring_metal_half
    set region [contact_region]

    set columns [columns $design]
    set nmodel [pumgy::design::model $design n]
    set pmodel [pumgy::design::model $design p]

    drc off
    snap internal
    cellname create gm_unit
    load gm_unit
    units microns

    # Generate every distinct device once
    set cache {}
    set devices {}
    foreach column $columns {
        if {[dict get $column kind] eq "strap"} continue
        foreach side {n p} {
            set seg [dict get $column $side]
            set key [list $side [dict get $seg w] [dict get $seg l] [dict get $seg nf]]
            if {![dict exists $cache $key]} {
                if {$side eq "n"} {
                    set params [list topc 1 botc 0]
                    set model $nmodel
                } else {
                    set params [list topc 0 botc 1]
                    set model $pmodel
                }
                lappend params w [dict get $seg w] l [dict get $seg l] nf [dict get $seg nf] \
                    guard 0 viasrc 100 viadrn 100 viagate 100 full_metal 1
                dict set cache $key [device $model $params]
            }
        }
    }

    # Column positions
    set xl 0.0
    set x [expr {$xl + $t + $clear}]
    set placed {}
    foreach column $columns {
        if {[dict get $column kind] eq "strap"} {
            set width [expr {3 * $strap_width}]
        } else {
            set width [expr {max([diff_width [dict get $column n]], [diff_width [dict get $column p]])}]
        }
        dict set column x1 $x
        dict set column x2 [expr {$x + $width}]
        dict set column xc [expr {$x + $width / 2.0}]
        lappend placed $column
        set x [expr {$x + $width + $gap}]
    }
    set columns $placed
    set xr [expr {$x - $gap + $clear + $t}]
    set row_x1 [expr {[dict get [lindex $columns 0] x1] - 0.2}]
    set row_x2 [expr {[dict get [lindex $columns end] x2] + 0.2}]

    # Heights of the two rows
    set wn 0
    set wp 0
    foreach column $columns {
        if {[dict get $column kind] eq "strap"} continue
        set wn [expr {max($wn, [dict get $column n w])}]
        set wp [expr {max($wp, [dict get $column p w])}]
    }
    set hn [expr {max($wn, $band_min)}]
    set hp [expr {max($wp, $band_min)}]

    # Vertical plan, bottom to top
    set ring_n_bottom $t
    set n_low [expr {$ring_n_bottom + $t + $clear}]
    set n_top [expr {$n_low + $hn}]
    set n_gate [expr {$n_top + [rule gate_to_polycont]}]
    set ring_n_top [expr {$n_gate + 0.165 + $clear + $t}]
    set chan_low [expr {$ring_n_top + $t + $clear}]
    set chan {}
    set k 0
    foreach net $channel_nets {
        set y [expr {$chan_low + $k * $chan_pitch}]
        dict set chan $net [list $y [expr {$y + $chan_width}]]
        incr k
    }
    set nwell_low [expr {$chan_low + ($k - 1) * $chan_pitch + $chan_width + $clear}]
    set ring_p_bottom [expr {$nwell_low + 0.18 + $t}]
    set p_gate [expr {$ring_p_bottom + $t + $clear + 0.165}]
    # The pfet generator sets its own gate_to_polycont of 0.32 um, which the ruleset does not hold
    set p_low [expr {$p_gate + 0.32}]
    set p_top [expr {$p_low + $hp}]
    set ring_p_top [expr {$p_top + $clear + $t}]

    set nbus [buses [expr {$n_low + 0.2}] [expr {$n_top - 0.2}] {vss vbot outn outp} {vss vbot}]
    set pbus [buses [expr {$p_low + 0.2}] [expr {$p_top - 0.2}] {outp outn vtop vddg} {vtop vddg}]

    # Wells and rings
    rect nwell [expr {$xl - $t - 0.18}] $nwell_low [expr {$xr + $t + 0.18}] [expr {$ring_p_top + $t + 0.18}]
    ring ptap $xl $ring_n_bottom $xr $ring_n_top
    ring ntap $xl $ring_p_bottom $xr $ring_p_top

    # Devices, strips and gate bars
    set rows {n {} p {}}
    set index 0
    foreach column $columns {
        if {[dict get $column kind] eq "strap"} continue
        foreach side {n p} {
            set seg [dict get $column $side]
            set key [list $side [dict get $seg w] [dict get $seg l] [dict get $seg nf]]
            set dev [dict get $cache $key]
            lassign [dict get $dev diff] dx1 dy1 dx2 dy2
            set xc [dict get $column xc]
            set ox [expr {$xc - ($dx1 + $dx2) / 2.0}]
            if {$side eq "n"} {
                set oy [expr {$n_top - $dy2}]
                set bus $nbus
            } else {
                set oy [expr {$p_low - $dy1}]
                set bus $pbus
            }
            place [dict get $dev cell] x$side$index $ox $oy
            set name [dict get $column name]
            if {[dict get $column kind] eq "switch"} {
                set name [lindex $name [expr {$side eq "p"}]]
            }
            dict lappend rows $side [list $name.$side [dict get $column kind] \
                [lmap v [list [expr {$dx1 + $ox}] [expr {$dy1 + $oy}] [expr {$dx2 + $ox}] [expr {$dy2 + $oy}]] {on_grid $v}]]
            set gate_y [expr {[dict get $dev gate_y] + $oy}]
            set left [expr {$dx1 + $ox}]
            set pitch [finger_pitch $seg]
            set nf [dict get $seg nf]

            # Strips reach across the whole bus band
            for {set j 0} {$j <= $nf} {incr j} {
                set sx [expr {$left + $region / 2.0 + $j * $pitch}]
                if {$side eq "n"} {
                    rect m1 [expr {$sx - 0.115}] $n_low [expr {$sx + 0.115}] [expr {$n_top - 0.01}]
                } else {
                    rect m1 [expr {$sx - 0.115}] [expr {$p_low + 0.01}] [expr {$sx + 0.115}] $p_top
                }
                set net [dict get $seg [expr {$j % 2 ? "drain" : "source"}]]
                lassign [dict get $bus $net] by bw
                via1 $sx $by 0.26 [expr {$bw - 0.12}]
            }

            # Gate bar over the poly contacts
            set gx1 [expr {$left + $region}]
            set gx2 [expr {$left + [diff_width $seg] - $region}]
            rect m1 $gx1 [expr {$gate_y - 0.115}] $gx2 [expr {$gate_y + 0.115}]
            if {[dict get $column kind] eq "dummy"} {
                if {$side eq "n"} {
                    rect m1 [expr {$xc - 0.15}] $gate_y [expr {$xc + 0.15}] $ring_n_top
                } else {
                    rect m1 [expr {$xc - 0.15}] $ring_p_bottom [expr {$xc + 0.15}] $gate_y
                }
            }
        }
        incr index
    }

    # Gate jumpers from the bars to the channel buses
    set hj [expr {$jumper_width / 2.0}]
    foreach column $columns {
        if {[dict get $column kind] in {strap dummy}} continue
        set xc [dict get $column xc]
        set ny [expr {$n_gate + 0.05}]
        set py [expr {$p_gate - 0.05}]
        set nnet [dict get $column n gate]
        set pnet [dict get $column p gate]
        set ncy [expr {[tcl::mathop::+ {*}[dict get $chan $nnet]] / 2.0}]
        set pcy [expr {[tcl::mathop::+ {*}[dict get $chan $pnet]] / 2.0}]
        via1 $xc $ny 0.36 0.26
        via1 $xc $py 0.36 0.26
        if {$nnet eq $pnet} {
            rect m2 [expr {$xc - $hj}] [expr {$ny - 0.18}] [expr {$xc + $hj}] [expr {$py + 0.18}]
            via1 $xc $ncy
        } else {
            rect m2 [expr {$xc - $hj}] [expr {$ny - 0.18}] [expr {$xc + $hj}] [expr {$ncy + 0.18}]
            rect m2 [expr {$xc - $hj}] [expr {$pcy - 0.18}] [expr {$xc + $hj}] [expr {$py + 0.18}]
            via1 $xc $ncy
            via1 $xc $pcy
        }
    }

    # Row buses; the rails run on to the ring sides
    foreach {bus low high rail} [list $nbus $row_x1 $row_x2 vss $pbus $row_x1 $row_x2 vddg] {
        dict for {net place} $bus {
            lassign $place by bw
            set x1 $low
            set x2 $high
            if {$net eq $rail} {
                set x1 [expr {$xl - $rm}]
                set x2 [expr {$xr + $rm}]
                via1 $xl $by 0.26 [expr {$bw - 0.12}]
                via1 $xr $by 0.26 [expr {$bw - 0.12}]
            }
            rect m2 $x1 [expr {$by - $bw / 2.0}] $x2 [expr {$by + $bw / 2.0}]
        }
    }

    # Channel buses
    set chan_x1 [expr {$xl + $rm + 0.3}]
    set chan_x2 [expr {$xr - $rm - 0.3}]
    dict for {net span} $chan {
        rect m1 $chan_x1 [lindex $span 0] $chan_x2 [lindex $span 1]
    }

    # Output straps on m3 from the nMOS buses through the channel to the pMOS buses
    foreach column $columns {
        if {[dict get $column kind] ne "strap"} continue
        set xc [dict get $column xc]
        foreach net {outp outn} offset [list [expr {-$strap_width}] $strap_width] {
            set sx [expr {$xc + $offset}]
            set ny [lindex [dict get $nbus $net] 0]
            set py [lindex [dict get $pbus $net] 0]
            set cy [expr {[tcl::mathop::+ {*}[dict get $chan $net]] / 2.0}]
            rect m3 [expr {$sx - $strap_width / 2.0}] [expr {$ny - 0.2}] [expr {$sx + $strap_width / 2.0}] [expr {$py + 0.2}]
            via2 $sx $ny 0.4 0.4
            via2 $sx $py 0.4 0.4
            via2 $sx $cy
            via1 $sx $cy
        }
    }

    # Ports, in the order of the schematic
    set lx1 $chan_x1
    set lx2 [expr {$chan_x1 + 0.4}]
    set index 1
    foreach net $ports {
        switch -- $net {
            vddg {port_label vddg $index m1 [expr {$xl - $rm}] [expr {$ring_p_bottom + 1}] [expr {$xl + $rm}] [expr {$ring_p_bottom + 1.4}]}
            vss {port_label vss $index m1 [expr {$xl - $rm}] [expr {$ring_n_bottom + 1}] [expr {$xl + $rm}] [expr {$ring_n_bottom + 1.4}]}
            default {port_label $net $index m1 $lx1 [lindex [dict get $chan $net] 0] $lx2 [lindex [dict get $chan $net] 1]}
        }
        incr index
    }

    # Inner rails, named at the middle of the row, where the drop is largest, for the benches' probes
    foreach {net bus} [list vbot $nbus vtop $pbus] {
        lassign [dict get $bus $net] by bw
        set mid [expr {($row_x1 + $row_x2) / 2.0}]
        box_um [expr {$mid - 0.2}] [expr {$by - 0.1}] [expr {$mid + 0.2}] [expr {$by + 0.1}]
        label $net c m2
    }

    select top cell
    file mkdir [file dirname $gds]
    gds write $gds
    describe [file rootname $gds].layout.json $rows
}

# What the layout means to hold, for the layout check: rows with their end dummies,
# common-centroid pairs and the guard ring of each device group
proc gm_unit::describe {path rows} {
    variable pairs
    variable centroid_tolerance
    package require json::write
    json::write indented true
    set row_list {}
    set rings {}
    foreach side {n p} name {nmos pmos} tap {ptap ntap} {
        set segments {}
        set devices {}
        foreach segment [dict get $rows $side] {
            lassign $segment device kind box
            lappend segments [json::write object device [json::write string $device] \
                dummy [expr {$kind eq "dummy" ? "true" : "false"}] box [json::write array {*}$box]]
            if {$device ni $devices} {
                lappend devices $device
            }
        }
        lappend row_list [json::write object name [json::write string $name] \
            segments [json::write array {*}$segments]]
        lappend rings [json::write object tap [json::write string $tap] \
            devices [json::write array {*}[lmap d $devices {json::write string $d}]]]
    }
    set pair_list {}
    foreach pair $pairs {
        foreach side {n p} {
            lappend pair_list [json::write array {*}[lmap d $pair {json::write string $d.$side}]]
        }
    }
    set text [json::write object \
        cell [json::write string gm_unit] \
        generator [json::write string layout/gm_unit.tcl] \
        centroid_tolerance_um $centroid_tolerance \
        rows [json::write array {*}$row_list] \
        pairs [json::write array {*}$pair_list] \
        rings [json::write array {*}$rings]]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

if {[catch {
    set design_file [expr {[info exists env(PUMGY_DESIGN)] ? $env(PUMGY_DESIGN) : "design/notch.tcl"}]
    set gds_file [expr {[info exists env(PUMGY_GDS)] ? $env(PUMGY_GDS) : "build/gds/gm_unit.gds"}]
    gm_unit::draw [pumgy::design::read $design_file] $gds_file
} message options]} {
    puts stderr "gm_unit layout: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
exit 0
