# The notch's start-up bench: power-up with every Gm unit on, and turn-on from all-off at the lowest and the highest word
namespace eval ::pumgy::startup {
    variable template [file join $::pumgy::root benches notch_startup.sp]
    variable tia_model [file join $::pumgy::root benches tia_model.sp]

    # Events (s): vdd reaches full at 1 us on power-up, the enables at
    # 1.01 us on turn-on. Each is judged over the 20 us after it, in windows
    # of 2 us.
    variable events {powerup 1e-6 lo_turnon 1.01e-6 hi_turnon 1.01e-6}
    variable span 20e-6
    variable window 2e-6

    # the events of the start-up rows; lo_turnon is there for the rail alone
    variable judged {powerup hi_turnon}

    # A rail above this at t = 0 means that the event did not start from
    # all-off (V). All-off at ff 85 C, the pass device's leakage holds one
    # copy's vddg at 23 mV, and a pair's at 45 mV, since both pass devices
    # leak and only the leader's pull-down is on. The lowest regulated rail
    # is about 0.74 V.
    variable start_max 0.3

    # The copies of each configuration as {instance suffix follow}. The
    # single copy leads alone. In the pair, I leads and Q follows on the
    # leader's rail through the strap. Each runs in its own folder, the
    # pair's under the single copy's.
    variable configurations {
        single {{xdut "" vss}}
        pair {{xi i vss} {xq q vdd}}
    }
    variable folders {single {} pair pair}

    # largest difference between the follower's vddg and the leader's in a
    # late window (V); the strap is milliohms
    variable split_max 5e-3
}

# The net of every enable pin: en_low for the pins of the lowest word,
# en_rest for the other pins of the highest word, vss for the rest
proc ::pumgy::startup::Pins {notch low high} {
    set lows [::pumgy::words::levels $notch $low]
    set highs [::pumgy::words::levels $notch $high]
    set nets {}
    foreach pin [::pumgy::words::pins $notch] {
        set on [dict get $lows $pin]
        set full [dict get $highs $pin]
        if {$on && !$full} {
            return -code error "startup: $pin is on in [::pumgy::words::name $low] and off in [::pumgy::words::name $high]"
        }
        lappend nets [expr {$on ? "en_low" : ($full ? "en_rest" : "vss")}]
    }
    join $nets
}

proc ::pumgy::startup::Copies {configuration} {
    variable configurations
    if {![dict exists $configurations $configuration]} {
        return -code error "startup: configuration \"$configuration\" is not one of: [dict keys $configurations]"
    }
    dict get $configurations $configuration
}

# The run folder of a configuration under dir
proc ::pumgy::startup::Folder {dir configuration} {
    variable folders
    Copies $configuration
    file join $dir {*}[dict get $folders $configuration]
}

# The signals written after each event, in the order of the wrdata
# columns after time: every copy's rail, the supply current, then every
# copy's differential voltages at P and G
proc ::pumgy::startup::Columns {configuration} {
    set rails {}
    set differences {}
    foreach copy [Copies $configuration] {
        set suffix [lindex $copy 1]
        lappend rails vddg$suffix
        lappend differences vp$suffix vg$suffix
    }
    concat $rails idd $differences
}

# The deck's notch with its TIA loads and kicks, the search's start, and
# the lines that write the signals
proc ::pumgy::startup::Netlist {design configuration pins rail setpoint} {
    set copies [Copies $configuration]
    set lines [list [expr {[llength $copies] == 1 ? "* follow low: the copy makes its own rail, vddg" :
        "* I leads (follow low) and makes the rail, Q follows (follow high) and runs from it through the met5 strap"}]]
    set loads {}
    set nodesets {}
    set signals {}
    foreach copy $copies {
        lassign $copy instance suffix follow
        lappend lines "$instance inp$suffix inn$suffix $pins $follow vddg$suffix vdd vss notch"
        lappend loads "xtiap$suffix inp$suffix outp$suffix tia_model" "xtian$suffix inn$suffix outn$suffix tia_model" \
            "ikick$suffix inn$suffix inp$suffix dc 0 pwl(0 0 1.01u 0 1.011u 100u 1.021u 100u 1.022u 0)"
        lappend nodesets "v(vddg$suffix)=$rail"
        lappend signals "let vp$suffix = v($instance.xcore.pp) - v($instance.xcore.pn)" \
            "let vg$suffix = v($instance.xcore.gp) - v($instance.xcore.gn)"
    }
    if {[llength $copies] == 2} {
        lappend lines [::pumgy::regulator::strap $design vddgi vddgq]
    }
    set leader [lindex $copies 0 0]
    lappend nodesets [format "v(%s.xreg.vset)=%.4f" $leader $setpoint]
    set columns [lmap column [Columns $configuration] {
        expr {[string match vddg* $column] ? "v($column)" : $column}
    }]
    set rails [lsearch -all -inline -glob $columns v(*]
    dict create NOTCH [join [concat $lines $loads] \n] NODESETS ".nodeset [join $nodesets]" \
        RAILS [join $rails] OP_RAIL [lindex $rails 0] SIGNALS [join $signals \n] COLUMNS [join $columns]
}

# The columns of one event's wrdata file as a dict of {t v ...} lists, one
# for each name of Columns
proc ::pumgy::startup::Signals {path {configuration single}} {
    set names [Columns $configuration]
    set width [expr {[llength $names] + 1}]
    set rows [::pumgy::regulator::Waveform $path $width]
    set signals [dict create]
    foreach name $names {
        dict set signals $name {}
    }
    for {set index 0} {$index < [llength $rows]} {incr index $width} {
        set row [lassign [lrange $rows $index [expr {$index + $width - 1}]] time]
        foreach name $names value $row {
            dict lappend signals $name $time $value
        }
    }
    return $signals
}

# The entry of values (a dict name -> number) farthest from centre, as
# {value name}; on a tie the first stays
proc ::pumgy::startup::worst {values centre} {
    if {[catch {dict size $values} size] || $size == 0} {
        return -code error "startup: no values to pick from"
    }
    set best {}
    dict for {name value} $values {
        if {![regexp $::pumgy::spice::number $value]} {
            return -code error "startup: $name value \"$value\" is not a number"
        }
        set distance [expr {abs($value - $centre)}]
        if {$best eq "" || $distance > [lindex $best 2]} {
            set best [list $value $name $distance]
        }
    }
    lrange $best 0 1
}

# One configuration's waveforms in its folder against its operating
# current reference (A), as a dict of figures, notes, ratios (event ->
# ratio) and differences (where -> mV). The pair's names carry a prefix.
proc ::pumgy::startup::Configuration {configuration folder reference} {
    variable events
    variable span
    variable window
    variable judged
    variable start_max
    variable split_max

    set copies [Copies $configuration]
    set prefix [expr {$configuration eq "single" ? "" : "${configuration}_"}]
    set label [expr {$configuration eq "single" ? "" : "$configuration "}]
    if {![regexp $::pumgy::spice::number $reference] || $reference <= 0} {
        return -code error "startup: the ${label}supply current at the highest word's operating point is \"$reference\" A"
    }
    set leader vddg[lindex $copies 0 1]
    set figures [dict create]
    set notes [dict create]
    set ratios [dict create]
    set differences [dict create]
    set splits {}
    dict for {event start} $events {
        set signals [Signals [file join $folder $event] $configuration]
        set vddg [dict get $signals $leader]
        set stop [expr {$start + $span}]
        set late_start [expr {$stop - $window}]
        if {[lindex $vddg 1] > $start_max} {
            return -code error "startup: $label$event: vddg is [format %.4g [lindex $vddg 1]] V at t = 0, so the notch was not off"
        }

        # late means
        set late [dict create]
        foreach name [Columns $configuration] {
            dict set late $name [dict get [::pumgy::measure::window [dict get $signals $name] $late_start $stop] mean]
        }
        if {$event in $judged} {
            dict set ratios $label$event [expr {[dict get $late idd] / $reference}]
            foreach copy $copies {
                set suffix [lindex $copy 1]
                set of [expr {$suffix eq "" ? "" : " of [string toupper $suffix]"}]
                dict set differences "P$of after $label$event" [expr {1e3 * [dict get $late vp$suffix]}]
                dict set differences "G$of after $label$event" [expr {1e3 * [dict get $late vg$suffix]}]
            }
        }

        # follower's rail against the leader's, sample by sample
        set slack [expr {1e-9 * $window}]
        foreach copy [lrange $copies 1 end] {
            set follower vddg[lindex $copy 1]
            set split 0.0
            foreach {time lead} $vddg {- follow} [dict get $signals $follower] {
                if {$time >= $late_start - $slack && $time <= $stop + $slack} {
                    set split [expr {max($split, abs($follow - $lead))}]
                }
            }
            if {$split > $split_max} {
                return -code error [format "startup: %s%s: %s differs from %s by %.4g mV in the late window, more than %.4g mV" \
                    $label $event $follower $leader [expr {1e3 * $split}] [expr {1e3 * $split_max}]]
            }
            lappend splits $split
        }
        if {$event eq "powerup"} {
            continue
        }

        # rail ringing and undershoot after turn-on
        if {[catch {::pumgy::measure::ringing $vddg $start $stop $window} ring]} {
            # a rail that never moves has no decay to judge; the figure is left out
            if {![string match "*early window is flat*" $ring]} {
                return -code error $ring
            }
            dict set notes $prefix${event}_decay $ring
        } else {
            dict set figures $prefix${event}_decay [dict get $ring decay]
        }
        set tail [::pumgy::measure::window $vddg $late_start $stop]
        dict set figures $prefix${event}_ripple_mv [expr {1e3 * [dict get $tail peak]}]
        dict set figures $prefix${event}_vddg_min_v [expr {double([tcl::mathfunc::min {*}[lmap {time value} $vddg {set value}]])}]
    }
    dict set figures ${prefix}idd_op_ma [expr {1e3 * $reference}]
    if {[llength $splits] > 0} {
        dict set notes ${prefix}vddg_split [format "the follower's vddg is within %.4g mV of the leader's in every late window" \
            [expr {1e3 * [tcl::mathfunc::max {*}$splits]}]]
    }
    dict create figures $figures notes $notes ratios $ratios differences $differences
}

# The figures and notes from the waveforms of every event of every
# configuration under dir, and references, the supply current of each
# configuration at the highest word's operating point (A). vdiff_mv and
# idd_ratio are the worst over every configuration.
proc ::pumgy::startup::figures {dir references} {
    variable configurations
    set figures [dict create]
    set notes [dict create]
    set ratios [dict create]
    set differences [dict create]
    foreach configuration [dict keys $configurations] {
        if {![dict exists $references $configuration]} {
            return -code error "startup: no supply current at the operating point for the $configuration configuration"
        }
        set found [Configuration $configuration [Folder $dir $configuration] [dict get $references $configuration]]
        foreach name {figures notes ratios differences} {
            set $name [dict merge [set $name] [dict get $found $name]]
        }
    }

    lassign [worst $differences 0] difference where
    lassign [worst $ratios 1] ratio event
    dict set figures vdiff_mv [expr {abs($difference)}]
    dict set figures idd_ratio $ratio
    dict set notes vdiff_mv [format "at %s (%.4g mV)" $where $difference]
    dict set notes idd_ratio "after $event; [join [lmap {name value} $ratios {format "%s %.4f" $name $value}] {, }]"
    list $figures $notes
}

# The bench at one corner: the single copy and the pair in two ngspice
# runs, each with its operating point at the highest word, started from the
# design's predicted rail and set point as the other benches are, then the
# three events
proc ::pumgy::startup::run {design models cells supply corner dir} {
    variable template
    variable tia_model
    variable events
    variable configurations

    set notch [::pumgy::design::notch $design]
    lassign [::pumgy::notch::start_point $design $corner] rail setpoint
    set pins [Pins $notch {1 1 0} [::pumgy::words::full $notch 0]]
    set runs {}
    foreach configuration [dict keys $configurations] {
        set folder [Folder $dir $configuration]
        file mkdir $folder
        foreach event [dict keys $events] {
            file delete [file join $folder $event]
        }
        set deck [::pumgy::spice::fill [::pumgy::read_file $template] [dict merge [dict create \
            MODELS $models CELLS $cells TIA [::pumgy::read_file $tia_model] SUPPLY $supply \
            DIR [file normalize $folder]] [Netlist $design $configuration $pins $rail $setpoint]]]
        set path [::pumgy::write_file [file join $folder startup.sp] $deck]
        lappend runs [list $path $folder {op_idd op_rail}]
    }

    # The two runs go side by side, one thread each. signoff plants the
    # start-up fault at two corners at a time, and there the pair's run
    # would otherwise wait for the single copy's.
    set references [dict create]
    foreach configuration [dict keys $configurations] values [::pumgy::spice::run_all 2 $runs] {
        ::pumgy::notch::regulated $design $corner [dict get $values op_rail]
        dict set references $configuration [dict get $values op_idd]
    }
    lassign [figures $dir $references] figures notes
    list $figures $notes {}
}
