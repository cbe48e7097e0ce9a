# The cells' devices and nets, written once for the netlist writer, the
# design reader and the layout generators
namespace eval ::pumgy::cells {
    # gm_unit: every transistor as {instance entry side drain gate source
    # body}, in groups whose label heads them in the netlist. The inverters
    # are inv1 (inp to outn) and inv2 (inn to outp), the diode loads inv3 and
    # inv6, and the cross-coupled pair inv4 (outp to outn) and inv5. The
    # common-centroid layout splits every device of the pairs into two
    # halves, so their finger counts must be even.
    variable gm_unit {
        ports {inp inn outp outn en enb vddg vss}
        groups {
            transconductors {
                {xn1 inv1 n outn inp vbot vss} {xp1 inv1 p outn inp vtop vddg}
                {xn2 inv2 n outp inn vbot vss} {xp2 inv2 p outp inn vtop vddg}
            }
            {diode loads} {
                {xn3 inv3 n outp outp vbot vss} {xp3 inv3 p outp outp vtop vddg}
                {xn6 inv6 n outn outn vbot vss} {xp6 inv6 p outn outn vtop vddg}
            }
            {cross-coupled pair} {
                {xn4 inv4 n outn outp vbot vss} {xp4 inv4 p outn outp vtop vddg}
                {xn5 inv5 n outp outn vbot vss} {xp5 inv5 p outp outn vtop vddg}
            }
            {enable switches} {
                {xhead header p vtop enb vddg vddg} {xfoot footer n vbot en vss vss}
            }
        }
        pairs {{inv1 inv2} {inv3 inv6} {inv4 inv5}}
    }
}

proc ::pumgy::cells::Description {cell} {
    variable $cell
    if {![info exists $cell]} {
        return -code error "cells: cell $cell has no description"
    }
    set $cell
}

proc ::pumgy::cells::ports {cell} {
    dict get [Description $cell] ports
}

proc ::pumgy::cells::pairs {cell} {
    dict get [Description $cell] pairs
}

proc ::pumgy::cells::groups {cell} {
    dict get [Description $cell] groups
}

# Every device of a cell, {instance entry side drain gate source body}
proc ::pumgy::cells::devices {cell} {
    set devices {}
    dict for {label group} [groups $cell] {
        lappend devices {*}$group
    }
    return $devices
}

# The entries of a cell and the sides each one has, in order
proc ::pumgy::cells::entries {cell} {
    set entries [dict create]
    foreach device [devices $cell] {
        lassign $device instance entry side
        dict lappend entries $entry $side
    }
    return $entries
}

# An inverter entry's input and output, from its nMOS gate and drain
proc ::pumgy::cells::inverter_nets {cell} {
    set nets [dict create]
    foreach device [devices $cell] {
        lassign $device instance entry side drain gate
        if {$side eq "n" && [string match inv* $entry]} {
            dict set nets $entry [list $gate $drain]
        }
    }
    return $nets
}

# cgyr_bank: per bit, a MiM capacitor from each of G+ and G- to its own node,
# the series switch between the two nodes with its gate on the bit, and an
# off pull-down on each node, which leaks it to vss and holds it there
# while the bit is off. A MiM's top plate is listed first and faces G. Each
# device is {instance kind nodes size}, kind mim (size {w l m}) or a
# transistor side n (size {w l nf}).
proc ::pumgy::cells::cgyr_bank {notch} {
    set cgyr [dict get $notch cgyr]
    set pulldown [dict get $notch pulldown]
    set devices {}
    set bit 0
    foreach entry [dict get $cgyr bits] {
        set unit [list w [dict get $cgyr w] l [dict get $cgyr l] m [dict get $entry units]]
        lappend devices [list xcp$bit mim [list gp a$bit] $unit] [list xcn$bit mim [list gn b$bit] $unit] \
            [list xs$bit n [list a$bit cg_$bit b$bit vss] [dict get $entry switch]] \
            [list xda$bit n [list a$bit vss vss vss] $pulldown] [list xdb$bit n [list b$bit vss vss vss] $pulldown]
        incr bit
    }
    dict create ports [concat gp gn [lmap index [Indices $bit] {expr {"cg_$index"}}] vss] devices $devices
}

# notch_core: Cnotch from each pin to its port node (top plate at P), Gm1's
# units from P to G and Gm2's from G back to P cross-wired, each unit
# enabled by its own bit with an inverter making the header's gate, and the
# bank at G
proc ::pumgy::cells::notch_core {notch} {
    set total1 [dict get $notch gm1]
    set total2 [dict get $notch gm2]
    set bits [llength [dict get $notch cgyr bits]]
    set cnotch [dict get $notch cnotch]
    set enable [dict get $notch enable]
    set mim [list w [dict get $cnotch w] l [dict get $cnotch l] m [dict get $cnotch count]]
    set devices [list [list xcp mim {pp inp} $mim] [list xcn mim {pn inn} $mim]]
    foreach {group total pins} [list 1 $total1 {pp pn gp gn} 2 $total2 {gp gn pn pp}] {
        foreach index [Indices $total] {
            set bit g${group}_$index
            set bar g${group}b_$index
            lappend devices [list xu${group}_$index gm_unit [concat $pins $bit $bar vddg vss]] \
                [list xen${group}_$index n [list $bar $bit vss vss] [dict get $enable n]] \
                [list xep${group}_$index p [list $bar $bit vdd vdd] [dict get $enable p]]
        }
    }
    lappend devices [list xbank cgyr_bank [concat gp gn [lmap index [Indices $bits] {expr {"cg_$index"}}] vss]]
    set ports [list inp inn]
    foreach {group total} [list 1 $total1 2 $total2] {
        lappend ports {*}[lmap index [Indices $total] {expr {"g${group}_$index"}}]
    }
    lappend ports {*}[lmap index [Indices $bits] {expr {"cg_$index"}}] vddg vdd vss
    dict create ports $ports devices $devices
}

proc ::pumgy::cells::Indices {count} {
    set indices {}
    for {set index 0} {$index < $count} {incr index} {
        lappend indices $index
    }
    return $indices
}
