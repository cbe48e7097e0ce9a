# The regulator's own bench: rail_regulator with the units of the design file as its load
namespace eval ::pumgy::regulator {
    variable template [file join $::pumgy::root benches regulator.sp]
    variable printed {
        lo_vddg lo_vsg lo_drop lo_idd lo_vset lo_gm hi_vddg hi_vsg hi_drop hi_idd hi_vset hi_gm
        offset_vddg offset_vset offset_gm
    }
    # events of the bench's transients (s): the word step up and down, and
    # turn-on; each is judged over the 20 us after it in windows of 2 us
    variable step_up 1.01e-6
    variable step_down 21.01e-6
    variable turn_on 1.01e-6
    variable span 19.9e-6
    variable window 2e-6

    # the strap of an I/Q pair: the kit's met5 resistor, at most 50 mohm
    variable strap_model sky130_fd_pr__res_generic_m5
    variable strap_max 0.05
}

# A copy of the regulator's netlist with the bench's probes: a source in
# series with the buffer's feedback input (the injection point of both loop
# probes, and the planted offset) and capacitors that hold vset and the
# pass device's gate in AC when the bench sets them to 1 F
proc ::pumgy::regulator::probe_copy {netlist} {
    set lines [split $netlist \n]
    set start [lsearch -regexp $lines {^\.subckt\s+rail_regulator\s}]
    if {$start < 0} {
        return -code error "regulator: the netlist has no subcircuit rail_regulator"
    }
    set end [lsearch -start $start -regexp $lines {^\.ends}]
    set found 0
    for {set index $start} {$index < $end} {incr index} {
        set tokens [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[string tolower [lindex $tokens 0]] eq "xa2"} {
            if {[lindex $tokens 2] ne "fb"} {
                return -code error "regulator: xa2's gate is [lindex $tokens 2], not fb"
            }
            lset tokens 2 fbg
            lset lines $index [join $tokens]
            incr found
        }
    }
    if {$found != 1} {
        return -code error "regulator: the netlist has $found buffer input devices xa2, not one"
    }
    set probes {
        {* bench probes}
        {vprobe fbg fb dc 0 ac 0}
        {iprobe 0 fbg dc 0 ac 0}
        {cprobe_vset vset vss 1e-18}
        {cprobe_pg pg vss 1e-18}
    }
    join [linsert $lines $end {*}$probes] \n
}

# The units of the design's word structure: x0 is Gm1's first unit, the one
# measured, x1 Gm2's first, whose free ports give the trip point; both are
# in the lowest word, on the enable low, and every other unit is on rest.
# The follower's units (copy q) sit on vddgq, each with its ports at its own
# trip point, and none is measured.
proc ::pumgy::regulator::Units {design {copy ""}} {
    set notch [::pumgy::design::notch $design]
    set enable [dict get $notch enable]
    set rail [expr {$copy eq "" ? "vddg" : "vddg$copy"}]
    set enables {}
    set units {}
    set order {}
    foreach group {1 2} {
        for {set index 0} {$index < [dict get $notch gm$group]} {incr index} {
            lappend enables [expr {$index == 0 ? "low" : "rest"}]
        }
    }
    set first [dict get $notch gm1]
    set order [list 0 $first]
    for {set index 1} {$index < [llength $enables]} {incr index} {
        if {$index != $first} {
            lappend order $index
        }
    }
    set number 0
    foreach index $order {
        set en [lindex $enables $index]
        set trip $copy$number
        set ports [expr {$number == 0 && $copy eq "" ? "mp mn op on" : "c$trip c$trip c$trip c$trip"}]
        lappend units "x$copy$number $ports $en eb$trip $rail vss gm_unit"
        foreach side {n p} supply {vss vdd} {
            set size [dict get $enable $side]
            set width [expr {[dict get $size w] * [dict get $size nf]}]
            lappend units "x${copy}e$side$number eb$trip $en $supply $supply [::pumgy::design::model $design $side]\
                w=[::pumgy::netlist::Number $width] l=[::pumgy::netlist::Number [dict get $size l]]\
                nf=[dict get $size nf] [::pumgy::netlist::junctions $width [dict get $size nf]]"
        }
        incr number
    }
    list [join $enables] [join $units \n]
}

# The met5 strap between the vddg pins of an I/Q pair, from nodes a to b,
# as the kit's metal resistor of the design's width and length
proc ::pumgy::regulator::strap {design a b} {
    variable strap_model
    set size [dict get [::pumgy::design::regulation $design] strap]
    format "rstrap %s %s %s w=%s l=%s" $a $b $strap_model \
        [::pumgy::netlist::Number [dict get $size w]] [::pumgy::netlist::Number [dict get $size l]]
}

# The follower of a pair: a second regulator with follow high, so shut down,
# its units on vddgq and the strap from the leader's vddg
proc ::pumgy::regulator::Follower {design} {
    lassign [Units $design q] enables units
    join [list "* the follower: follow high, its regulator shut down and its units on vddgq" \
        "xregq $enables vdd vddgq vdd vss rail_regulator" $units [strap $design vddg vddgq]] \n
}

# the share of vddg that the rail divider feeds the buffer, from the
# resistors' lengths (equal width and type), which the design file may
# give as whole numbers
proc ::pumgy::regulator::Divider {design} {
    set devices [dict get [::pumgy::design::regulation $design] devices]
    set top [dict get $devices divider_top high l]
    set bottom [dict get $devices divider_bottom high l]
    expr {double($bottom) / ($top + $bottom)}
}

# The rows of a file that ngspice's wrdata wrote, after its line of names,
# flattened; each row must hold columns numbers
proc ::pumgy::regulator::Waveform {path columns} {
    set lines [split [string trim [::pumgy::read_file $path]] \n]
    set values {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            return -code error "regulator: [::pumgy::display $path]: row \"$line\" has [llength $row] columns, not $columns"
        }
        foreach value $row {
            # string is double takes nan and inf, which ngspice can write
            if {![regexp $::pumgy::spice::number $value]} {
                return -code error "regulator: [::pumgy::display $path]: $value is not a number"
            }
        }
        lappend values {*}$row
    }
    if {[llength $values] < 4 * $columns} {
        return -code error "regulator: [::pumgy::display $path] holds too few rows"
    }
    return $values
}

# Runs the bench in dir for one copy (copies 1) or for an I/Q pair (copies
# 2) and returns its figures and a dict of reasons for the verdicts and for
# a figure left out. models is the text of the model lines (with .temp),
# cells the netlist of rail_regulator and gm_unit, target the design's gm
# target at the corner (mS) and rail its predicted vddg (V), where the
# operating point search starts.
proc ::pumgy::regulator::run {design models cells supply target rail dir {copies 1}} {
    variable template
    variable printed

    if {$copies ni {1 2}} {
        return -code error "regulator: the bench runs one copy or a pair, not $copies copies"
    }
    lassign [Units $design] enables units
    set names $printed
    if {$copies == 2} {
        set follower [Follower $design]
        set follower_print {let {$name}_vddgq = v(vddgq)
  print {$name}_vddgq}
        lappend names lo_vddgq hi_vddgq
    } else {
        set follower "* one copy alone"
        set follower_print "* one copy alone"
    }
    file mkdir $dir
    set deck [::pumgy::spice::fill [::pumgy::read_file $template] [dict create \
        MODELS $models CELLS [probe_copy $cells] SUPPLY $supply ENABLES $enables UNITS $units \
        FOLLOWER $follower FOLLOWER_PRINT $follower_print RAIL $rail \
        SETPOINT [format %.4f [expr {$rail * [Divider $design]}]] DIR [file normalize $dir]]]
    set path [file join $dir regulator.sp]
    ::pumgy::write_file $path $deck
    set values [::pumgy::spice::run $path $dir $names]
    figures $dir $values $target
}

# The figures and reasons from the values that the bench printed and the
# waveforms that it wrote in dir
proc ::pumgy::regulator::figures {dir values target} {
    variable step_up
    variable step_down
    variable turn_on
    variable span
    variable window

    set figures [dict create target_ms $target]
    set reasons [dict create]
    foreach word {lo hi} {
        set gm [expr {[dict get $values ${word}_gm] * 1e3}]
        dict set figures gm_${word}_ms $gm
        dict set figures gm_ratio_$word [expr {$gm / $target}]
        dict set figures vddg_${word}_v [dict get $values ${word}_vddg]
        dict set figures supply_${word}_ma [expr {[dict get $values ${word}_idd] * 1e3}]
        dict set figures vsg_${word}_v [dict get $values ${word}_vsg]
        dict set figures drop_${word}_mv [expr {[dict get $values ${word}_drop] * 1e3}]
        # a pair's strap drop, from the leader's rail to the follower's
        if {[dict exists $values ${word}_vddgq]} {
            dict set figures strap_${word}_mv [expr {1e3 * ([dict get $values ${word}_vddg] - [dict get $values ${word}_vddgq])}]
        }

        set tv [Waveform [file join $dir ${word}_tv] 3]
        set ti [Waveform [file join $dir ${word}_ti] 3]
        if {[lmap {f re im} $tv {set f}] ne [lmap {f re im} $ti {set f}]} {
            return -code error "regulator: the two probes' sweeps differ"
        }
        set frequencies [lmap {f re im} $tv {set f}]
        set gains [::pumgy::measure::loop_gain [lmap {f re im} $tv {list $re $im}] [lmap {f re im} $ti {list $re $im}]]
        set loop [::pumgy::measure::crossover $frequencies $gains]
        set z [Waveform [file join $dir ${word}_z] 3]
        set pole [::pumgy::measure::pole [lmap {f re im} $z {set f}] [lmap {f re im} $z {list $re $im}]]
        dict set figures dc_${word}_db [dict get $loop dc_db]
        dict set figures rail_pole_${word}_mhz [expr {$pole * 1e-6}]
        set regulated [dict get $loop found]
        dict set figures saturated_$word [expr {!$regulated}]
        set verdict [dict create regulated $regulated]
        if {$regulated} {
            dict set figures pm_$word [dict get $loop margin]
            dict set figures fc_${word}_mhz [expr {[dict get $loop frequency] * 1e-6}]
            dict set verdict margin [dict get $loop margin]
            dict set verdict frequency [dict get $loop frequency]
            dict set verdict rail_pole $pole
        } else {
            dict set verdict vsg [dict get $values ${word}_vsg]
            dict set verdict drop [dict get $values ${word}_drop]
        }
        set judged [::pumgy::measure::loop_verdict $verdict]
        dict set figures loop_$word [dict get $judged ok]
        dict set reasons loop_$word [dict get $judged reason]
    }

    dict set figures offset_gm_pct [expr {100 * ([dict get $values offset_gm] / [dict get $values hi_gm] - 1)}]
    dict set figures offset_vddg_mv [expr {1e3 * ([dict get $values offset_vddg] - [dict get $values hi_vddg])}]
    dict set figures offset_vset_mv [expr {1e3 * ([dict get $values offset_vset] - [dict get $values hi_vset])}]

    set step [Waveform [file join $dir step] 2]
    foreach {event start settled} [list step_up $step_up hi step_down $step_down lo] {
        set ring [::pumgy::measure::ringing $step $start [expr {$start + $span}] $window]
        dict set figures ${event}_decay [dict get $ring decay]
        dict set figures ${event}_ripple_mv [expr {1e3 * [dict get $ring late]}]
        dict set figures ${event}_settle_mv [expr {1e3 * ([dict get $ring settled] - [dict get $values ${settled}_vddg])}]
    }

    set turnon [Waveform [file join $dir turnon] 3]
    set rail [concat {*}[lmap {t v i} $turnon {list $t $v}]]
    set current [concat {*}[lmap {t v i} $turnon {list $t $i}]]
    set stop [expr {$turn_on + $span}]
    # a rail that never moves has no decay to judge; its settled value and current fail instead
    if {[catch {::pumgy::measure::ringing $rail $turn_on $stop $window} ring]} {
        dict set reasons turnon_decay $ring
    } else {
        dict set figures turnon_decay [dict get $ring decay]
    }
    set late [::pumgy::measure::window $rail [expr {$stop - $window}] $stop]
    dict set figures turnon_settle_mv [expr {1e3 * ([dict get $late mean] - [dict get $values hi_vddg])}]
    dict set figures turnon_ripple_mv [expr {1e3 * [dict get $late peak]}]
    set drawn [::pumgy::measure::window $current [expr {$stop - $window}] $stop]
    dict set figures turnon_current [expr {[dict get $drawn mean] / [dict get $values hi_idd]}]
    list $figures $reasons
}
