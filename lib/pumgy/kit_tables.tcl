# Switch, MiM capacitor, poly resistor and mismatch tables, and their lookup
namespace eval ::pumgy::tables {
    variable capacitor_model sky130_fd_pr__cap_mim_m3_1
    variable capacitor_sizes {{5 5} {10 10} {20 20} {30 30} {10 30}}

    # type codes of the resistor table
    variable resistor_types {1 res_high_po 2 res_xhigh_po}
    variable resistor_names {high 1 xhigh 2 res_high_po 1 res_xhigh_po 2}
    # res_xhigh_po comes in fixed widths (0.35, 0.69, 1.41, 2.85, 5.73 um)
    variable resistor_width 0.69
    variable resistor_lengths {10 20}
    variable drop 1e-3
    # the switch devices in the sizer's fingers, 2.5 um (nMOS) and 5 um (pMOS)
    variable switch_fingers {n 4 p 2}

    variable samples 50
    variable seed 1
    variable mismatch_rails {0.6 0.7 0.8 0.9 1 1.1 1.2}

    # switches, MiM capacitors and poly resistors of one corner in one run
    variable kit_deck {* {{TITLE}}
{{MODELS}}

{{PARTS}}

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
{{STEPS}}
.endc
.end
}

    # The kit draws each instance's AGAUSS while the netlist is read, before
    # the control block runs, so the seed is an option of the netlist and
    # not "set rndseed" in the control block.
    variable mismatch_deck {* {{TITLE}}
{{MODELS}}
.option seed={{SEED}}
.options klu

vdd rail 0 1.2
{{INVERTERS}}

.control
set filetype=ascii
{{SAVES}}
{{RAILS}}
.endc
.end
}
}

# One deck for the kinds of the kit group, each adding its part of the
# netlist and its steps of the control block
proc ::pumgy::tables::KitDeck {kinds corner lengths name} {
    variable kit_deck
    set parts {}
    set steps {}
    set names {}
    foreach kind $kinds {
        switch -- $kind {
            switch { lassign [SwitchPart $lengths] part step printed }
            capacitor { lassign [CapacitorPart] part step printed }
            resistor { lassign [ResistorPart] part step printed }
        }
        lappend parts $part
        lappend steps $step
        lappend names {*}$printed
    }
    set text [::pumgy::spice::fill $kit_deck [dict create \
        TITLE "[join $kinds {, }] tables at [Describe $corner]" MODELS [::pumgy::spice::models $corner] \
        PARTS [join $parts \n\n] STEPS [join $steps \n]]]
    list [list $name.sp $text] $names
}

# switches

proc ::pumgy::tables::SwitchPart {lengths} {
    variable rails
    variable width
    variable switch_fingers
    variable frequency
    variable drop
    set nmos [Model nfet_01v8_lvt]
    set pmos [Model pfet_01v8_lvt]
    set omega "(2 * pi * $frequency)"

    set switches {}
    set off {}
    set capacitances {}
    set index 0
    foreach length $lengths {
        incr index
        set size "w=$width l=$length nf=[dict get $switch_fingers n] [::pumgy::netlist::junctions $width [dict get $switch_fingers n]]"
        set psize "w=$width l=$length nf=[dict get $switch_fingers p] [::pumgy::netlist::junctions $width [dict get $switch_fingers p]]"
        lappend switches "vdn$index dn$index 0 [Show $drop]" "xn$index dn$index v 0 0 $nmos $size" \
            "vdp$index v dp$index [Show $drop]" "xp$index dp$index 0 v v $pmos $psize"
        lappend off "vcd$index cd$index 0 1u ac 1" "vcs$index cs$index 0 0" \
            "xc$index cd$index 0 cs$index 0 $nmos $size" \
            "ved$index ed$index 0 1u" "ves$index es$index 0 0 ac 1" \
            "xe$index ed$index 0 es$index 0 $nmos $size"
        lappend capacitances "let cnoff_$index = imag(-i(vcd$index)) / $omega" \
            "let cnds_$index = -imag(-i(ved$index)) / $omega" "print cnoff_$index cnds_$index"
    }
    set part [list "* switches of W $width um: the nMOS gate and the pMOS source and body are on v," \
        "* and each drain sits [Show [expr {$drop * 1e3}]] mV from its source through a source that carries its current" \
        "vv v 0 [lindex $rails 0]" {*}$switches "" \
        "* off nMOS with every terminal at 0 V, driven at its drain (c) or source (e)." \
        "* At exactly 0 V the model takes either end for its drain, and the charge" \
        "* partition with it, and L 1.5 um flips, so the drain sits 1 uV up." \
        {*}$off]
    set step [list "dc vv [lindex $rails 0] [lindex $rails end] [Show [expr {[lindex $rails 1] - [lindex $rails 0]}]]" \
        "wrdata switch.dat [join [SwitchCurrents $lengths]]" "ac lin 1 $frequency $frequency" {*}$capacitances]
    list [join $part \n] [join $step \n] [SwitchNames $lengths]
}

proc ::pumgy::tables::SwitchCurrents {lengths} {
    set currents {}
    for {set index 1} {$index <= [llength $lengths]} {incr index} {
        lappend currents i(vdn$index) i(vdp$index)
    }
    return $currents
}

proc ::pumgy::tables::SwitchNames {lengths} {
    set names {}
    for {set index 1} {$index <= [llength $lengths]} {incr index} {
        lappend names cnoff_$index cnds_$index
    }
    return $names
}

proc ::pumgy::tables::SwitchRows {corner lengths values dir} {
    variable rails
    variable width
    variable drop
    set data [ReadData [file join $dir switch.dat] [SwitchCurrents $lengths] $rails]
    set rows {}
    set index 0
    foreach length $lengths {
        incr index
        set point "tables: switch at [dict get $corner name] L $length um"
        foreach name [list cnoff_$index cnds_$index] {
            set value [Value $point $values $name]
            if {$value <= 0} {
                return -code error "$point: $name is $value F, not positive"
            }
        }
        set off [expr {[dict get $values cnoff_$index] * 1e15 / $width}]
        set coupling [expr {[dict get $values cnds_$index] * 1e15 / $width}]
        foreach gate $rails line $data {
            # Both drain currents leave their source's plus terminal.
            set currents [lrange $line [expr {2 * $index - 1}] [expr {2 * $index}]]
            foreach current $currents side {nMOS pMOS} {
                if {$current >= 0} {
                    return -code error "$point VG $gate V: $side current $current A, expected a negative source current"
                }
            }
            lassign $currents nmos pmos
            lappend rows [list $length $gate {*}[lmap value [list [expr {-$drop / $nmos * $width}] \
                [expr {-$drop / $pmos * $width}] $off $coupling] {format %.6g $value}]]
        }
    }
    return $rows
}

# A printed value of a run, which must be a number
proc ::pumgy::tables::Value {point values name} {
    if {![dict exists $values $name]} {
        return -code error "$point: the run gave no value $name"
    }
    set value [dict get $values $name]
    if {![regexp $::pumgy::spice::number $value]} {
        return -code error "$point: $name \"$value\" is not a number"
    }
    return $value
}

# MiM capacitor

proc ::pumgy::tables::CapacitorPart {} {
    variable capacitor_model
    variable capacitor_sizes
    variable frequency
    set capacitors [list "* MiM capacitors driven at c0"]
    set step [list "ac lin 1 $frequency $frequency"]
    set index 0
    foreach size $capacitor_sizes {
        incr index
        lassign $size w l
        lappend capacitors "vm$index mim$index 0 0 ac 1" "xm$index mim$index 0 $capacitor_model w=$w l=$l"
        lappend step "let cap_$index = imag(-i(vm$index)) / (2 * pi * $frequency)" "print cap_$index"
    }
    list [join $capacitors \n] [join $step \n] [CapacitorNames]
}

proc ::pumgy::tables::CapacitorNames {} {
    variable capacitor_sizes
    set names {}
    for {set index 1} {$index <= [llength $capacitor_sizes]} {incr index} {
        lappend names cap_$index
    }
    return $names
}

proc ::pumgy::tables::CapacitorRows {corner values} {
    variable capacitor_sizes
    set rows {}
    set index 0
    foreach size $capacitor_sizes {
        incr index
        lassign $size w l
        set point "tables: capacitor at [dict get $corner name] W $w um L $l um"
        set capacitance [Value $point $values cap_$index]
        if {$capacitance <= 0} {
            return -code error "$point: capacitance $capacitance F, not positive"
        }
        lappend rows [list $w $l [format %.6g [expr {$capacitance * 1e15}]]]
    }
    return $rows
}

# Every size of the generator once, and ca and dw of the kit's model
# C = ca (W + dw) (L + dw) fitted on the square sizes, where the root of C is
# linear in W. Every row must then lie within 0.1 % of the fit.
proc ::pumgy::tables::CapacitorData {shown rows} {
    variable capacitor_sizes
    set sizes [dict create]
    foreach row $rows {
        lassign $row w l capacitance
        set key "[Show $w] [Show $l]"
        if {[dict exists $sizes $key]} {
            return -code error "tables: $shown has two rows at W [Show $w] um L [Show $l] um"
        }
        if {$capacitance <= 0} {
            return -code error "tables: $shown: W [Show $w] um L [Show $l] um has capacitance [Show $capacitance] fF, not positive"
        }
        dict set sizes $key $capacitance
    }
    set expected [lmap size $capacitor_sizes {lmap side $size {Show $side}}]
    foreach size $expected {
        if {![dict exists $sizes $size]} {
            return -code error "tables: $shown has no row at W [lindex $size 0] um L [lindex $size 1] um"
        }
    }
    foreach size [dict keys $sizes] {
        if {$size ni $expected} {
            return -code error "tables: $shown has a row at W [lindex $size 0] um L [lindex $size 1] um, which is not a size of the generator"
        }
    }

    # least squares of the root of C on W over the squares
    set points {}
    dict for {size capacitance} $sizes {
        lassign $size w l
        if {$w == $l} {
            lappend points $w [expr {sqrt($capacitance)}]
        }
    }
    set count [expr {[llength $points] / 2}]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set ca [expr {$slope * $slope * 1e-15}]
    set dw [expr {$intercept / $slope}]
    dict for {size capacitance} $sizes {
        lassign $size w l
        set fitted [expr {$ca * ($w + $dw) * ($l + $dw) * 1e15}]
        if {abs($fitted / $capacitance - 1) > 1e-3} {
            return -code error "tables: $shown: W $w um L $l um has [Show $capacitance] fF, but the fit of C = ca (W + dw) (L + dw) gives [Show $fitted] fF"
        }
    }
    dict create sizes $sizes ca $ca dw $dw
}

# ca (F/um2) and dw (um) of the MiM capacitor at a corner (tt_27) or of a
# capacitor table (capacitor_tt_27 or a .tsv file)
proc ::pumgy::tables::capacitor {corner} {
    set data [Load [Named capacitor $corner]]
    Expect $data capacitor
    dict create ca [dict get $data ca] dw [dict get $data dw]
}

# Capacitance (F) of one MiM capacitor of W by L um
proc ::pumgy::tables::mim_capacitance {corner w l} {
    set data [Load [Named capacitor $corner]]
    Expect $data capacitor
    foreach {name value} [list W $w L $l] {
        if {![::pumgy::design::IsNumber $value] || $value <= 0} {
            return -code error "tables: [dict get $data name]: $name $value is not a positive number of um"
        }
    }
    set dw [dict get $data dw]
    expr {[dict get $data ca] * ($w + $dw) * ($l + $dw)}
}

# A table name from a corner name, a table name or a path
proc ::pumgy::tables::Named {kind name} {
    if {[file extension $name] eq ".tsv" || [string match ${kind}_* $name]} {
        return $name
    }
    return ${kind}_$name
}

# poly resistors

proc ::pumgy::tables::ResistorPart {} {
    variable resistor_types
    variable resistor_width
    variable resistor_lengths
    variable drop
    set resistors [list "* 1 mV across each resistor, its r1 end and substrate at 0 V"]
    set step [list op]
    set index 0
    foreach {code type} $resistor_types {
        foreach length $resistor_lengths {
            incr index
            lappend resistors "vr$index r$index 0 [Show $drop]" "xr$index r$index 0 0 [Model $type] w=$resistor_width l=$length"
            lappend step "let current_$index = -i(vr$index)" "print current_$index"
        }
    }
    list [join $resistors \n] [join $step \n] [ResistorNames]
}

proc ::pumgy::tables::ResistorNames {} {
    variable resistor_types
    variable resistor_lengths
    set names {}
    for {set index 1} {$index <= [dict size $resistor_types] * [llength $resistor_lengths]} {incr index} {
        lappend names current_$index
    }
    return $names
}

proc ::pumgy::tables::ResistorRows {corner values} {
    variable resistor_types
    variable resistor_width
    variable resistor_lengths
    variable drop
    set rows {}
    set index 0
    foreach {code type} $resistor_types {
        foreach length $resistor_lengths {
            incr index
            set point "tables: $type at [dict get $corner name] L $length um"
            set current [Value $point $values current_$index]
            if {$current <= 0} {
                return -code error "$point: current $current A, not positive"
            }
            lappend rows [list $code $resistor_width $length [format %.6g [expr {$drop / $current}]]]
        }
    }
    return $rows
}

# Both types at one width, each on the same two or more lengths
proc ::pumgy::tables::ResistorData {shown rows} {
    variable resistor_types
    set widths {}
    set byType [dict create]
    foreach row $rows {
        lassign $row code w l resistance
        if {![dict exists $resistor_types [Show $code]]} {
            return -code error "tables: $shown: type [Show $code] is unknown, expected one of: [join [dict keys $resistor_types] {, }]"
        }
        set code [Show $code]
        if {$resistance <= 0} {
            return -code error "tables: $shown: type $code L [Show $l] um has resistance [Show $resistance] ohm, not positive"
        }
        lappend widths [Show $w]
        dict lappend byType $code [list $l $resistance]
    }
    set widths [lsort -unique -real $widths]
    if {[llength $widths] != 1} {
        return -code error "tables: $shown has the widths [join $widths {, }] um, not one"
    }
    set lengths {}
    foreach code [dict keys $resistor_types] {
        if {![dict exists $byType $code]} {
            return -code error "tables: $shown has no row of type $code"
        }
        set points [lsort -real -index 0 [dict get $byType $code]]
        set axis [lmap point $points {lindex $point 0}]
        if {[llength [lsort -unique -real $axis]] != [llength $axis]} {
            return -code error "tables: $shown: type $code has two rows at one length"
        }
        if {[llength $axis] < 2} {
            return -code error "tables: $shown: type $code has fewer than two lengths"
        }
        if {$lengths eq ""} {
            set lengths $axis
        } elseif {$axis ne $lengths} {
            return -code error "tables: $shown: type $code has L [join [lmap x $axis {Show $x}] {, }] um, not those of the other type"
        }
        dict set byType $code $points
    }
    dict create width [lindex $widths 0] lengths $lengths resistances $byType
}

# Resistance (ohm) of res_high_po (high) or res_xhigh_po (xhigh) of W by L um
# at a corner (tt_27) or of a resistor table; only the table's width is
# held, and R is linear in L between and beyond the table's lengths.
proc ::pumgy::tables::resistance {corner type w l} {
    variable resistor_names
    set data [Load [Named resistor $corner]]
    Expect $data resistor
    set where [dict get $data name]
    if {![dict exists $resistor_names $type]} {
        return -code error "tables: resistor type $type is unknown, expected one of: [dict keys $resistor_names]"
    }
    foreach {name value} [list W $w L $l] {
        if {![::pumgy::design::IsNumber $value] || $value <= 0} {
            return -code error "tables: $where: $name $value is not a positive number of um"
        }
    }
    set width [dict get $data width]
    if {abs($w - $width) > 1e-9} {
        return -code error "tables: $where: W $w um is not the table's width of [Show $width] um"
    }
    set points [dict get $data resistances [dict get $resistor_names $type]]
    set lengths [dict get $data lengths]
    set upper 1
    while {$upper < [llength $lengths] - 1 && [lindex $lengths $upper] < $l} {
        incr upper
    }
    lassign [lindex $points $upper-1] low rlow
    lassign [lindex $points $upper] high rhigh
    expr {$rlow + ($rhigh - $rlow) * ($l - $low) / ($high - $low)}
}

# mismatch

proc ::pumgy::tables::MismatchDeck {corner lengths} {
    variable samples
    variable seed
    variable mismatch_rails
    variable inverter_widths
    variable inverter_fingers
    variable mismatch_deck
    set nmos [Model nfet_01v8_lvt]
    set pmos [Model pfet_01v8_lvt]

    set inverters {}
    set nodes {}
    set index 0
    foreach length $lengths {
        incr index
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set node m${index}_$sample
            lappend inverters "xn${index}_$sample $node $node 0 0 $nmos w=[dict get $inverter_widths n] l=$length nf=$inverter_fingers" \
                "xp${index}_$sample $node $node rail rail $pmos w=[dict get $inverter_widths p] l=$length nf=$inverter_fingers"
            lappend nodes v($node)
        }
    }
    # ngspice refuses long argument lists, so the saves go in groups
    set saves {}
    for {set first 0} {$first < [llength $nodes]} {incr first 20} {
        lappend saves "save [join [lrange $nodes $first $first+19]]"
    }
    set lines {}
    set step 0
    foreach rail $mismatch_rails {
        incr step
        lappend lines "alter vdd dc = $rail" op "write rail$step.raw" "show m : gm > gm$step.txt"
    }
    ::pumgy::spice::fill $mismatch_deck [dict create \
        TITLE "$samples inverters of $nmos W [dict get $inverter_widths n] um and $pmos W [dict get $inverter_widths p] um per length at [Describe $corner] with the kit's mismatch, input tied to output" \
        MODELS [MismatchModels $corner] SEED $seed INVERTERS [join $inverters \n] \
        SAVES [join $saves \n] RAILS [join $lines \n]]
}

# the corner's model lines with the kit's mismatch switched on
proc ::pumgy::tables::MismatchModels {corner} {
    set text [::pumgy::spice::models $corner]
    set off ".param MC_MM_SWITCH=0"
    if {[string first $off $text] < 0} {
        return -code error "tables: the model lines have no \"$off\" to switch the mismatch on"
    }
    string map [list $off ".param MC_MM_SWITCH=1"] $text
}

proc ::pumgy::tables::MismatchRows {corner lengths dir} {
    variable samples
    variable mismatch_rails
    set nodes {}
    set devices {}
    for {set index 1} {$index <= [llength $lengths]} {incr index} {
        for {set sample 1} {$sample <= $samples} {incr sample} {
            lappend nodes v(m${index}_$sample)
            lappend devices xn${index}_$sample xp${index}_$sample
        }
    }
    set rows {}
    set step 0
    foreach rail $mismatch_rails {
        incr step
        set voltages [ReadRaw [file join $dir rail$step.raw] $nodes]
        set gms [ReadShow [file join $dir gm$step.txt] $devices]
        set index 0
        foreach length $lengths {
            incr index
            set point "tables: mismatch at [dict get $corner name] L $length um VDD $rail V"
            set trips {}
            set gains {}
            for {set sample 1} {$sample <= $samples} {incr sample} {
                lappend trips [dict get $voltages v(m${index}_$sample)]
                lappend gains [expr {[dict get $gms xn${index}_$sample] + [dict get $gms xp${index}_$sample]}]
            }
            set mean [expr {[tcl::mathop::+ {*}$gains] / double($samples)}]
            set gm [Deviation $gains]
            set trip [Deviation $trips]
            # Without the kit's mismatch the samples differ only by the
            # solver's tolerance, far below these limits.
            if {$gm < 1e-4 * $mean || $trip < 1e-5} {
                return -code error "$point: the samples spread by [Show [expr {100 * $gm / $mean}]] % in gm and [Show [expr {1e3 * $trip}]] mV in the trip point, so the kit's mismatch is not on"
            }
            lappend rows [list $length $rail $samples [format %.6g [expr {100 * $gm / $mean}]] \
                [format %.6g [expr {1e3 * $trip}]]]
        }
    }
    lsort -real -index 0 $rows
}

# sample standard deviation, with N - 1
proc ::pumgy::tables::Deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        return -code error "tables: a standard deviation needs two values or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# The values of the named vectors in an ASCII raw file of one operating
# point. Every variable must be listed once and have a number.
proc ::pumgy::tables::ReadRaw {path names} {
    set shown [::pumgy::display $path]
    if {![file isfile $path]} {
        return -code error "tables: $shown: ngspice wrote no raw file"
    }
    set lines [split [string trimright [::pumgy::read_file $path] \n] \n]
    set count {}
    set at 0
    foreach line $lines {
        incr at
        if {[regexp {^No\. Variables:\s*([0-9]+)$} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\S+)$} $line -> points] && $points ne "1"} {
            return -code error "tables: $shown holds $points points, expected 1"
        }
        if {$line eq "Variables:"} {
            break
        }
    }
    if {$count eq "" || $at + 2 * $count + 1 != [llength $lines] || [lindex $lines $at+$count] ne "Values:"} {
        return -code error "tables: $shown is not a raw file of one point"
    }
    set variables {}
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $at+$index]
        if {![regexp {^\t([0-9]+)\t(\S+)\t\S+$} $line -> number name] || $number != $index} {
            return -code error "tables: $shown line [expr {$at + $index + 1}]: cannot read \"$line\""
        }
        lappend variables $name
    }
    set values [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set number [expr {$at + $count + 2 + $index}]
        set line [lindex $lines $number-1]
        set pattern [expr {$index == 0 ? {^ 0\t(\S+)$} : {^\t(\S+)$}}]
        if {![regexp $pattern $line -> value] || ![regexp $::pumgy::spice::number $value]} {
            return -code error "tables: $shown line $number: cannot read \"$line\""
        }
        dict set values [lindex $variables $index] $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            return -code error "tables: $shown has no $name"
        }
    }
    return $values
}

# The gm of every named device from the output of "show m : gm", which
# prints blocks of a device, a model and a gm line. The names are cut after
# 21 characters, which leaves the instance.
proc ::pumgy::tables::ReadShow {path devices} {
    set shown [::pumgy::display $path]
    if {![file isfile $path]} {
        return -code error "tables: $shown: ngspice wrote no device listing"
    }
    set values [dict create]
    set names {}
    set expect device
    set number 0
    foreach line [split [::pumgy::read_file $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set first [lindex $fields 0]
        if {[llength $fields] == 0 || ([string match BSIM4* $first] && $expect eq "device")} {
            continue
        }
        if {$first ne $expect || [llength $fields] < 2} {
            return -code error "tables: $shown line $number: expected a $expect line, not \"[string trim $line]\""
        }
        set rest [lrange $fields 1 end]
        switch -- $expect {
            device {
                set names {}
                foreach field $rest {
                    if {![regexp {^m\.(x[np][0-9]+_[0-9]+)\.} $field -> name]} {
                        return -code error "tables: $shown line $number: cannot read the device \"$field\""
                    }
                    lappend names $name
                }
                set expect model
            }
            model {
                if {[llength $rest] != [llength $names]} {
                    return -code error "tables: $shown line $number has [llength $rest] models for [llength $names] devices"
                }
                set expect gm
            }
            gm {
                if {[llength $rest] != [llength $names]} {
                    return -code error "tables: $shown line $number has [llength $rest] values for [llength $names] devices"
                }
                foreach name $names value $rest {
                    if {![regexp $::pumgy::spice::number $value] || $value <= 0} {
                        return -code error "tables: $shown line $number: gm \"$value\" of $name is not a positive number"
                    }
                    if {[dict exists $values $name]} {
                        return -code error "tables: $shown line $number: $name is listed twice"
                    }
                    dict set values $name $value
                }
                set expect device
            }
        }
    }
    if {$expect ne "device"} {
        return -code error "tables: $shown ends inside a block"
    }
    foreach name $devices {
        if {![dict exists $values $name]} {
            return -code error "tables: $shown has no gm of $name"
        }
    }
    if {[dict size $values] != [llength $devices]} {
        return -code error "tables: $shown lists [dict size $values] devices, expected [llength $devices]"
    }
    return $values
}

# lookup

# A switch figure (rnw, rpw in ohm um; cnoff, cnds in fF/um) at a length and
# gate drive, linear between the bracketing table points
proc ::pumgy::tables::lookup_switch {table figure args} {
    Across switch $table $figure -vg VG $args
}

# A mismatch figure (sigma_gm in %, sigma_vtrip in mV) at a length and rail,
# linear between the bracketing table points
proc ::pumgy::tables::lookup_mismatch {table figure args} {
    Across mismatch $table $figure -rail VDD $args
}

# The fit of a capacitor table, ca (F/um2) or dw (um), or with -w and -l the
# capacitance c (F) of one capacitor
proc ::pumgy::tables::lookup_capacitor {table figure args} {
    switch -- $figure {
        ca - dw {
            if {[llength $args] > 0} {
                return -code error "tables: figure $figure takes no options"
            }
            return [dict get [capacitor $table] $figure]
        }
        c {
            set options [Options $args {-w -l} {}]
            return [mim_capacitance $table [dict get $options -w] [dict get $options -l]]
        }
    }
    return -code error "tables: figure $figure is unknown, expected one of: ca dw c"
}

# The resistance (ohm) of a type (high, xhigh) of a resistor table
proc ::pumgy::tables::lookup_resistor {table type args} {
    set options [Options $args {-w -l} {}]
    resistance $table $type [dict get $options -w] [dict get $options -l]
}

# comment line of a table file
proc ::pumgy::tables::About {kind described} {
    variable width
    variable frequency
    variable drop
    variable capacitor_model
    variable resistor_types
    variable resistor_width
    variable samples
    variable seed
    variable inverter_widths
    variable inverter_fingers
    variable switch_fingers
    set megahertz [Show [expr {$frequency / 1e6}]]
    switch -- $kind {
        switch {
            return "# [Model nfet_01v8_lvt] of W $width um in [dict get $switch_fingers n] fingers and [Model pfet_01v8_lvt] of W $width um in [dict get $switch_fingers p] at $described;\
                RnW at VGS = VG and VDS [Show [expr {$drop * 1e3}]] mV, RpW with source and body at VG, gate at 0 V and\
                VSD [Show [expr {$drop * 1e3}]] mV, R times W; CnOff = Im(ydd)/omega and CnDS = -Im(yds)/omega per um of\
                width of the nMOS with every terminal at 0 V, from AC at $megahertz MHz"
        }
        capacitor {
            return "# $capacitor_model at $described; C = Im(y)/omega from AC at $megahertz MHz"
        }
        resistor {
            set types [join [lmap {code type} $resistor_types {format "%s %s" $code [Model $type]}] {, }]
            return "# resistors at $described, type $types, W $resistor_width um, substrate at 0 V;\
                R is [Show [expr {$drop * 1e3}]] mV over the current of an operating point"
        }
        mismatch {
            return "# inverter of [Model nfet_01v8_lvt] W [dict get $inverter_widths n] um and\
                [Model pfet_01v8_lvt] W [dict get $inverter_widths p] um, $inverter_fingers fingers each, at $described with the kit's mismatch\
                (MC_MM_SWITCH=1, seed $seed), $samples samples per length, input tied to output;\
                sigma_gm is the sample standard deviation (N - 1) of gm over its mean, sigma_vtrip that of the trip voltage"
        }
    }
}
