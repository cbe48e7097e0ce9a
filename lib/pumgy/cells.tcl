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

# rail_regulator: the gyrator rail vddg from vdd through a pMOS pass device,
# set by two loops. Each device is {instance entry side nodes count}: entry
# names a device of the design's regulation section (inv1 is the unit's own
# transconductor), side the part of it (n, p, xhigh, high or mim), nodes are
# drain gate source body, the two ends and the substrate of a resistor, or a
# MiM's top and bottom plates, and count a key of the section's counts that
# sets m. The enables come first, as a tree of gates made by EnableTree,
# whose output any is high while any unit is on.
#
# With follow high the regulator is shut down whatever the word, and its
# rail pull-down is released as well, so that the copy's core runs from a
# rail that another copy's regulator makes through the vddg pin. on is
# any and not follow, off its complement, and drain (the pull-down's gate)
# is high only while every unit is off and follow is low.
namespace eval ::pumgy::cells {
    variable rail_regulator {
        {leader} {
            {xldn logic n {lead follow vss vss} {}} {xldp logic p {lead follow vdd vdd} {}}
            {xofn1 logic n {off any ofs vss} {}} {xofn2 logic n {ofs lead vss vss} {}}
            {xofp1 logic p {off any vdd vdd} {}} {xofp2 logic p {off lead vdd vdd} {}}
            {xonn logic n {on off vss vss} {}} {xonp logic p {on off vdd vdd} {}}
            {xdrp1 logic p {drs any vdd vdd} {}} {xdrp2 logic p {drain follow drs vdd} {}}
            {xdrn1 logic n {drain any vss vss} {}} {xdrn2 logic n {drain follow vss vss} {}}
        }
        {reference current} {
            {xmn1 mirror n {nb nb vss vss} reference} {xmn2 mirror n {pb nb rs vss} multiplier}
            {xrbias bias xhigh {rs vss vss} {}}
            {xmp1 mirror p {nb pb vdd vdd} reference} {xmp2 mirror p {pb pb vdd vdd} reference}
            {xcpb bias_line mim {pb vdd} {}} {xcnb bias_line mim {nb vss} {}}
        }
        {start-up and shutdown} {
            {xstart switch n {pb su vss vss} {}} {xsup pullup p {su off vdd vdd} {}}
            {xsun mirror n {su nb vss vss} startup} {xsud switch n {su off vss vss} {}}
            {xsdp switch p {pb on vdd vdd} {}} {xsdn switch n {nb off vss vss} {}}
            {xrail rail_switch n {vddg drain vss vss} {}}
        }
        {replica rail} {
            {xhead head p {vtop off vddg vddg} {}} {xfoot foot n {vbot on vss vss} {}}
            {xtn trip n {cm cm vbot vss} {}} {xtp trip p {cm cm vtop vddg} {}}
        }
        {input step} {
            {xia mirror p {sa pb vdd vdd} step} {xib mirror n {sb nb vss vss} step}
            {xrsa step xhigh {sa cm vss} {}} {xrsb step xhigh {cm sb vss} {}}
        }
        {replica pair} {
            {xran inv1 n {sx sa vbot vss} {}} {xrap inv1 p {sx sa vtop vddg} {}}
            {xrbn inv1 n {sy sb vbot vss} {}} {xrbp inv1 p {sy sb vtop vddg} {}}
        }
        {reference output current} {
            {xix mirror p {sx pb vdd vdd} injection} {xiy mirror n {sy nb vss vss} injection}
        }
        {sense loads} {
            {xlxn sense n {sx sx vbot vss} {}} {xlxp sense p {sx sx vtop vddg} {}}
            {xlyn sense n {sy sy vbot vss} {}} {xlyp sense p {sy sy vtop vddg} {}}
        }
        {integrator} {
            {xit mirror n {ti nb vss vss} integrator}
            {xi1 integrator n {id sy ti vss} {}} {xi2 integrator n {o1 sx ti vss} {}}
            {xil1 integrator p {id id vdd vdd} {}} {xil2 integrator p {o1 id vdd vdd} {}}
            {xvp output p {vset o1 vdd vdd} {}} {xvn mirror n {vset nb vss vss} sink}
            {xcint hold mim {hz o1} {}} {xrz zero xhigh {vset hz vss} {}}
            {xo1u hold_p p {o1 on vdd vdd} {}} {xvsd hold_n n {vset off vss vss} {}}
        }
        {rail divider} {
            {xdt divider_top high {vddg fb vss} {}} {xdb divider_bottom high {fb vss vss} {}}
        }
        {rail buffer} {
            {xat mirror n {at nb vss vss} amplifier}
            {xa1 amplifier n {ad vset at vss} {}} {xa2 amplifier n {s1 fb at vss} {}}
            {xal1 amplifier p {ad ad vdd vdd} {}} {xal2 amplifier p {s1 ad vdd vdd} {}}
            {xbd mirror n {s1 s1 vss vss} {}} {xsb mirror p {s1 pb vdd vdd} bias}
            {xbn mirror n {pg s1 vss vss} stage} {xbp mirror p {pg pb vdd vdd} load}
            {xs1d switch n {s1 off vss vss} {}} {xpgu switch p {pg on vdd vdd} {}}
        }
        {pass device and decoupling} {
            {xpass pass p {vddg pg vdd vdd} {}} {xdec decoupling mim {vddg vss} {}}
        }
    }
}

# The OR of the enables on the net any, as levels of NOR and NAND gates of
# at most four inputs each, so no stack is deeper than four
proc ::pumgy::cells::EnableTree {enables} {
    set devices {}
    set signals $enables
    set positive 1
    set level 0
    while {[llength $signals] > 1 || !$positive} {
        if {[llength $signals] == 1} {
            set output any
            lappend devices [list xany logic n [list any $signals vss vss] {}] \
                [list xanyp logic p [list any $signals vdd vdd] {}]
            set signals any
            set positive 1
            break
        }
        set outputs {}
        set gate 0
        for {set first 0} {$first < [llength $signals]} {incr first 4} {
            set inputs [lrange $signals $first $first+3]
            set output [expr {[llength $signals] <= 4 && !$positive ? "any" : "or${level}_$gate"}]
            # NOR: nMOS in parallel, pMOS in series; NAND the other way round
            set parallel [expr {$positive ? "n" : "p"}]
            set series [expr {$positive ? "p" : "n"}]
            set rail(n) vss
            set rail(p) vdd
            set index 0
            set node $rail($series)
            foreach input $inputs {
                lappend devices [list xg${level}_${gate}${parallel}$index logic $parallel \
                    [list $output $input $rail($parallel) $rail($parallel)] {}]
                set next [expr {$index == [llength $inputs] - 1 ? $output : "t${level}_${gate}_$index"}]
                lappend devices [list xg${level}_${gate}${series}$index logic $series \
                    [list $next $input $node $rail($series)] {}]
                set node $next
                incr index
            }
            lappend outputs $output
            incr gate
        }
        set signals $outputs
        set positive [expr {!$positive}]
        incr level
    }
    if {$signals ne "any"} {
        error "cells: the enable tree ends on $signals, not any"
    }
    return $devices
}

# Every device of rail_regulator for a word structure, and its ports
proc ::pumgy::cells::rail_regulator {notch} {
    variable rail_regulator
    set enables {}
    foreach group {1 2} total [list [dict get $notch gm1] [dict get $notch gm2]] {
        foreach index [Indices $total] {
            lappend enables g${group}_$index
        }
    }
    set groups [dict create enables [EnableTree $enables]]
    dict for {label group} $rail_regulator {
        dict set groups $label $group
    }
    set names [lmap device [concat {*}[dict values $groups]] {lindex $device 0}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "cells: rail_regulator names an instance twice"
    }
    dict create ports [concat $enables follow vddg vdd vss] groups $groups
}

# notch: the core and its regulator, which share the enables and vddg. vddg
# is a pin, so that the two copies of an I/Q pair can share one rail: the
# copy with follow low makes it, the one with follow high runs from it.
proc ::pumgy::cells::notch {notch} {
    set core [notch_core $notch]
    set inputs [lrange [dict get $core ports] 0 end-3]
    set enables [lrange [dict get [rail_regulator $notch] ports] 0 end-4]
    set devices [list [list xcore notch_core [dict get $core ports]] \
        [list xreg rail_regulator [concat $enables follow vddg vdd vss]]]
    dict create ports [concat $inputs follow vddg vdd vss] devices $devices
}
