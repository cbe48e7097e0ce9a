# Design file reader
namespace eval ::pumgy::design {
    # limits
    variable kit sky130A
    variable models {
        nmos sky130_fd_pr__nfet_01v8_lvt
        pmos sky130_fd_pr__pfet_01v8_lvt
        mim sky130_fd_pr__cap_mim_m3_1
    }
    # the MiM model is needed only with a notch section
    variable optional_models {mim}
    # cap_mim_m3_1 units in um, as the kit's generator draws them
    variable mim_min 2.0
    variable mim_max 30.0
    # The kit allows a shorter nfet_01v8_lvt, but pfet_01v8_lvt has no model
    # below 0.35 um, so both devices keep this minimum.
    variable min_length 0.35
    variable min_width 0.42

    # entries of each cell and the sides they need, and its common-centroid
    # pairs, from the cells' description
    variable cells [dict create gm_unit [::pumgy::cells::entries gm_unit]]
    variable pairs [dict create gm_unit [::pumgy::cells::pairs gm_unit]]

    # the regulator's devices and the parts each has, and its multiplicities
    variable regulator_devices {
        mirror {n p} logic {n p} switch {n p} rail_switch n hold_n n hold_p p pullup p head p foot n
        trip {n p} sense {n p} amplifier {n p} integrator {n p} output p
        bias xhigh step xhigh zero xhigh divider_top high divider_bottom high hold mim decoupling mim bias_line mim
    }
    variable regulator_counts {reference multiplier startup step injection integrator sink amplifier bias stage load}
    variable xhigh_widths {0.35 0.69 1.41 2.85 5.73}

    variable usage {kit NAME supply VOLTS device {ROLE MODEL} cell {NAME BODY} notch BODY regulation BODY}
    variable loaded
}

proc ::pumgy::design::read {path} {
    variable usage
    variable loaded
    set name [::pumgy::display $path]
    if {[catch {::pumgy::read_file $path} text]} {
        return -code error "design: $text"
    }

    # The child knows only the four design commands.
    set child [interp create -safe]
    set commands [$child eval {info commands}]
    set spaces [$child eval {namespace children ::}]
    foreach command $commands {
        $child hide $command
    }
    foreach space $spaces {
        $child invokehidden namespace delete $space
    }
    foreach command [dict keys $usage] {
        $child alias $command ::pumgy::design::Command $command
    }

    # run one command at a time to know its line
    set loaded [dict create devices {} cells {}]
    set chunk ""
    set start 1
    set line 0
    try {
        foreach row [split $text \n] {
            incr line
            append chunk $row \n
            if {![info complete $chunk]} {
                continue
            }
            if {[catch {$child eval $chunk} message options]} {
                lassign [dict get $options -errorcode] class kind what command
                if {"$class $kind $what" eq "TCL LOOKUP COMMAND"} {
                    set message "unknown command $command, a design file has only kit, supply, device, cell, notch and regulation"
                }
                return -code error "design: $name line $start: [string map {\n { }} $message]"
            }
            set chunk ""
            set start [expr {$line + 1}]
        }
        if {[string trim $chunk] ne ""} {
            return -code error "design: $name line $start: command is not closed (missing brace, bracket or quote)"
        }
    } finally {
        interp delete $child
    }

    if {[catch {Check $loaded} design]} {
        return -code error "design: $name: $design"
    }
    dict set design file $name
    return $design
}

proc ::pumgy::design::Command {command args} {
    variable usage
    variable loaded
    set form [dict get $usage $command]
    if {[llength $args] != [llength $form]} {
        error "wrong # args: should be \"$command $form\""
    }
    switch $command {
        kit - supply {
            if {[dict exists $loaded $command]} {
                error "$command given twice"
            }
            dict set loaded $command [lindex $args 0]
        }
        device {
            lassign $args role model
            if {$role ni {nmos pmos mim}} {
                error "device role $role is unknown, expected nmos, pmos or mim"
            }
            if {[dict exists $loaded devices $role]} {
                error "device $role given twice"
            }
            dict set loaded devices $role $model
        }
        cell {
            lassign $args cell body
            if {[dict exists $loaded cells $cell]} {
                error "cell $cell given twice"
            }
            dict set loaded cells $cell $body
        }
        notch - regulation {
            if {[dict exists $loaded $command]} {
                error "$command given twice"
            }
            dict set loaded $command [lindex $args 0]
        }
    }
    return
}

# Checks the loaded design and returns it with every size in canonical order.
proc ::pumgy::design::Check {design} {
    variable kit
    variable models
    variable cells

    foreach key {kit supply} {
        if {![dict exists $design $key]} {
            error "$key is missing"
        }
    }
    if {[dict get $design kit] ne $kit} {
        error "kit [dict get $design kit] is not installed, only $kit"
    }
    set supply [dict get $design supply]
    if {![IsNumber $supply] || $supply <= 0} {
        error "supply $supply is not a positive number of volts"
    }

    variable optional_models
    dict for {role wanted} $models {
        if {![dict exists $design devices $role]} {
            if {$role in $optional_models && ![dict exists $design notch]} {
                continue
            }
            error "device $role is missing"
        }
        set model [dict get $design devices $role]
        if {$model eq $wanted} {
            continue
        }
        if {[regexp {^(.+?)__} $model -> library] && [string first ${library}__ $wanted] != 0} {
            error "device $role model $model is from $library, not from kit $kit (the project's $role is $wanted)"
        }
        error "device $role model $model is not the project's $role $wanted"
    }

    foreach cell [dict keys [dict get $design cells]] {
        if {![dict exists $cells $cell]} {
            error "cell $cell is unknown, expected one of: [dict keys $cells]"
        }
    }
    set checked {}
    dict for {cell entries} $cells {
        if {![dict exists $design cells $cell]} {
            error "cell $cell is missing"
        }
        dict set checked $cell [CheckCell $cell [dict get $design cells $cell]]
    }
    set result [dict create kit $kit supply $supply devices [dict get $design devices] cells $checked]
    if {[dict exists $design notch]} {
        dict set result notch [CheckNotch [dict get $design notch]]
    }
    if {[dict exists $design regulation]} {
        dict set result regulation [CheckRegulation [dict get $design regulation] $supply]
    }
    return $result
}

# Word structure and capacitors: unit counts, Cnotch per pin and the bank
# per half in MiM units, the bank's bits from the least with their switches
proc ::pumgy::design::CheckNotch {body} {
    IsDict notch $body
    Keys notch $body {gm1 gm2 cnotch cgyr enable pulldown}
    foreach key {gm1 gm2} {
        Count "notch $key" [dict get $body $key]
    }
    set cnotch [dict get $body cnotch]
    IsDict "notch cnotch" $cnotch
    Keys "notch cnotch" $cnotch {count w l}
    Count "notch cnotch count" [dict get $cnotch count]
    MimSide "notch cnotch" $cnotch
    set cgyr [dict get $body cgyr]
    IsDict "notch cgyr" $cgyr
    Keys "notch cgyr" $cgyr {w l bits}
    MimSide "notch cgyr" $cgyr
    set bits [dict get $cgyr bits]
    if {[llength $bits] == 0} {
        error "notch cgyr has no bits"
    }
    set checked {}
    set index 0
    foreach bit $bits {
        set where "notch cgyr bit $index"
        IsDict $where $bit
        Keys $where $bit {units switch}
        Count "$where units" [dict get $bit units]
        lappend checked [dict create units [dict get $bit units] \
            switch [CheckSize "$where switch" [dict get $bit switch] {}]]
        incr index
    }
    set enable [dict get $body enable]
    IsDict "notch enable" $enable
    Keys "notch enable" $enable {n p}
    dict create gm1 [dict get $body gm1] gm2 [dict get $body gm2] \
        cnotch [dict create count [dict get $cnotch count] w [dict get $cnotch w] l [dict get $cnotch l]] \
        cgyr [dict create w [dict get $cgyr w] l [dict get $cgyr l] bits $checked] \
        enable [dict create n [CheckSize "notch enable n" [dict get $enable n] {}] \
            p [CheckSize "notch enable p" [dict get $enable p] {}]] \
        pulldown [CheckSize "notch pulldown" [dict get $body pulldown] {}]
}

# The gm target of one unit (mS) and the rail vddg (V) that the sizer
# predicts per corner, the regulator's pass device, the strap between the
# vddg pins of an I/Q pair, the sizes of its other devices and their
# multiplicities
proc ::pumgy::design::CheckRegulation {body supply} {
    variable regulator_devices
    variable regulator_counts
    IsDict regulation $body
    Keys regulation $body {gm_ms vddg_v pass strap devices counts}
    foreach key {gm_ms vddg_v} {
        set values [dict get $body $key]
        IsDict "regulation $key" $values
        if {[dict size $values] == 0} {
            error "regulation $key names no corner"
        }
        dict for {corner value} $values {
            if {![IsNumber $value] || $value <= 0} {
                error "regulation $key $corner: $value is not a positive number"
            }
            if {$key eq "vddg_v" && $value > $supply} {
                error "regulation vddg_v $corner: $value V is above the supply of $supply V"
            }
        }
    }
    if {[lsort [dict keys [dict get $body gm_ms]]] ne [lsort [dict keys [dict get $body vddg_v]]]} {
        error "regulation gm_ms and vddg_v name different corners"
    }

    set strap [dict get $body strap]
    IsDict "regulation strap" $strap
    Keys "regulation strap" $strap {w l}
    foreach key {w l} {
        if {![IsNumber [dict get $strap $key]] || [dict get $strap $key] <= 0} {
            error "regulation strap: $key [dict get $strap $key] is not a positive number of um"
        }
    }

    set devices [dict get $body devices]
    IsDict "regulation devices" $devices
    Keys "regulation devices" $devices [dict keys $regulator_devices] device
    set checked [dict create]
    dict for {name sides} $regulator_devices {
        set given [dict get $devices $name]
        IsDict "regulation devices $name" $given
        Keys "regulation devices $name" $given $sides part
        foreach side $sides {
            set where "regulation devices $name $side"
            set size [dict get $given $side]
            switch -- $side {
                n - p { set size [CheckSize $where $size {}] }
                xhigh - high { set size [CheckResistor $where $side $size] }
                mim {
                    IsDict $where $size
                    Keys $where $size {w l m}
                    MimSide $where $size
                    Count "$where m" [dict get $size m]
                    set size [dict create w [dict get $size w] l [dict get $size l] m [dict get $size m]]
                }
            }
            dict set checked $name $side $size
        }
    }
    set counts [dict get $body counts]
    IsDict "regulation counts" $counts
    Keys "regulation counts" $counts $regulator_counts count
    dict for {name value} $counts {
        Count "regulation counts $name" $value
    }
    dict create gm_ms [dict get $body gm_ms] vddg_v [dict get $body vddg_v] \
        pass [CheckSize "regulation pass" [dict get $body pass] {}] \
        strap [dict create w [dict get $strap w] l [dict get $strap l]] devices $checked \
        counts [dict create {*}[concat {*}[lmap name $regulator_counts {list $name [dict get $counts $name]}]]]
}

# A poly resistor: res_xhigh_po comes only in the kit's widths
proc ::pumgy::design::CheckResistor {where type size} {
    variable min_length
    variable xhigh_widths
    IsDict $where $size
    Keys $where $size {w l}
    dict with size {}
    foreach key {w l} {
        if {![IsNumber [set $key]] || [set $key] <= 0} {
            error "$where: $key [set $key] is not a positive number of um"
        }
    }
    if {$type eq "xhigh" && $w ni $xhigh_widths} {
        error "$where: w $w um is not one of the widths of res_xhigh_po ($xhigh_widths um)"
    }
    if {$type eq "high" && $w < 0.35} {
        error "$where: w $w um is under the kit's minimum of 0.35 um"
    }
    return [dict create w $w l $l]
}

# every key of a section, and only those; noun names a key in the messages
proc ::pumgy::design::Keys {where body keys {noun key}} {
    foreach key [dict keys $body] {
        if {$key ni $keys} {
            error "$where: $noun $key is unknown, expected $keys"
        }
    }
    foreach key $keys {
        if {![dict exists $body $key]} {
            error "$where: [expr {$noun eq "key" ? "" : "$noun "}]$key is missing"
        }
    }
}

proc ::pumgy::design::Count {where value} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "$where $value is not a positive integer"
    }
}

proc ::pumgy::design::MimSide {where body} {
    variable mim_min
    variable mim_max
    foreach key {w l} {
        set value [dict get $body $key]
        if {![IsNumber $value] || $value < $mim_min || $value > $mim_max} {
            error "$where: $key $value um is outside the MiM unit's $mim_min to $mim_max um"
        }
    }
}

# sections of the design that a generator needs
proc ::pumgy::design::notch {design} {
    if {![dict exists $design notch]} {
        return -code error "design: [dict get $design file] has no notch section"
    }
    dict get $design notch
}

proc ::pumgy::design::regulation {design} {
    if {![dict exists $design regulation]} {
        return -code error "design: [dict get $design file] has no regulation section"
    }
    dict get $design regulation
}

proc ::pumgy::design::CheckCell {cell body} {
    variable cells
    variable pairs
    set entries [dict get $cells $cell]

    IsDict "cell $cell body" $body
    foreach entry [dict keys $body] {
        if {![dict exists $entries $entry]} {
            error "cell $cell: entry $entry is unknown, expected one of: [dict keys $entries]"
        }
    }

    set checked {}
    dict for {entry sides} $entries {
        if {![dict exists $body $entry]} {
            error "cell $cell: entry $entry is missing"
        }
        set pair {}
        foreach candidate [dict get $pairs $cell] {
            if {$entry in $candidate} {
                set pair $candidate
            }
        }
        set given [dict get $body $entry]
        IsDict "cell $cell $entry" $given
        Keys "cell $cell $entry" $given $sides side
        foreach side $sides {
            dict set checked $entry $side \
                [CheckSize "cell $cell $entry $side" [dict get $given $side] $pair]
        }
    }
    return $checked
}

proc ::pumgy::design::CheckSize {where size pair} {
    variable min_length
    variable min_width

    IsDict $where $size
    Keys $where $size {w l nf}
    dict with size {}
    foreach key {w l} {
        if {![IsNumber [set $key]]} {
            error "$where: $key [set $key] is not a number"
        }
    }
    if {$l < $min_length} {
        error "$where: l $l um is under the project's minimum of $min_length um"
    }
    if {$w < $min_width} {
        error "$where: w $w um is under the kit's minimum of $min_width um"
    }
    if {![regexp {^[1-9][0-9]*$} $nf]} {
        error "$where: nf $nf is not a positive integer"
    }
    if {$pair ne "" && $nf % 2} {
        error "$where: nf $nf is odd, but the common-centroid layout splits\
            each device of the [join $pair /] pair into two halves"
    }
    return [dict create w $w l $l nf $nf]
}

# A plain decimal number, so Inf, NaN, hex and octal are refused.
proc ::pumgy::design::IsNumber {value} {
    regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc ::pumgy::design::IsDict {where value} {
    if {[catch {dict size $value} count] || [llength $value] != 2 * $count} {
        error "$where is not a dict of distinct keys"
    }
}

# helpers for the generators
proc ::pumgy::design::size {design cell entry side} {
    if {![dict exists $design cells $cell $entry $side]} {
        return -code error "design: no size for $cell $entry $side"
    }
    dict get $design cells $cell $entry $side
}

proc ::pumgy::design::model {design side} {
    set roles {n nmos p pmos}
    if {![dict exists $roles $side]} {
        return -code error "design: side $side is unknown, expected n or p"
    }
    dict get $design devices [dict get $roles $side]
}
