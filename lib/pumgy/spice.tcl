# ngspice in batch, one thread, and the values that a deck prints
namespace eval ::pumgy::spice {
    # The kit's models need ngbehavior=hsa (nf against W), and ngspice reads
    # this start-up file from the run folder in place of the user's own.
    variable init {
        {set num_threads=1}
        {set ng_nomodcheck}
        {set ngbehavior=hsa}
    }

    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # lines after which a run's values are worthless
    variable errors {
        {^\s*(?:error|fatal)\M(?!\s*=)}
        {error:}
        {\mfailed!}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {timestep too small}
        {no such command}
        {is not a valid .* line, ignored}
        {^\s*undefined parameter}
        {unable to open}
        {could not find}
        {^\s*too (?:few|many) parameters for subcircuit}
    }
}

# Runs deck in batch in the folder dir and returns a dict of the values
# printed under names. The folder keeps the start-up file and the logs.
proc ::pumgy::spice::run {deck dir names} {
    lindex [run_all 1 [list [list $deck $dir $names]]] 0
}

# Runs every {deck dir names} of runs, at most jobs ngspice processes at a
# time, and returns their value dicts in the same order. Every run is waited
# for; the first failure is then raised.
proc ::pumgy::spice::run_all {jobs runs} {
    variable pending
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error "spice: jobs must be a whole number of processes, not $jobs"
    }
    set results {}
    set failures {}
    set active [dict create]
    set next 0
    set total [llength $runs]
    set pending [dict create]
    while {$next < $total || [dict size $active] > 0} {
        while {$next < $total && [dict size $active] < $jobs} {
            lassign [lindex $runs $next] deck dir names
            if {[catch {Start $deck $dir} channel]} {
                dict set failures $next $channel
            } else {
                dict set active $channel [list $next $deck $dir $names]
                fileevent $channel readable [list ::pumgy::spice::Ended $channel]
            }
            incr next
        }
        if {[dict size $active] == 0} {
            continue
        }
        vwait ::pumgy::spice::pending
        dict for {channel status} $pending {
            lassign [dict get $active $channel] index deck dir names
            dict unset active $channel
            if {[catch {Finish $deck $dir $names $status} values]} {
                dict set failures $index $values
            } else {
                dict set results $index $values
            }
        }
        set pending [dict create]
    }
    if {[dict size $failures] > 0} {
        set first [lindex [lsort -integer [dict keys $failures]] 0]
        set more [expr {[dict size $failures] - 1}]
        set message [dict get $failures $first]
        if {$more > 0} {
            append message " (and $more more failed runs)"
        }
        return -code error $message
    }
    lmap index [lsort -integer [dict keys $results]] {dict get $results $index}
}

# Starts one ngspice process in its folder; its channel ends when it exits
proc ::pumgy::spice::Start {deck dir} {
    variable init
    set shown [::pumgy::display $deck]
    if {![file isfile $deck]} {
        return -code error "spice: $shown: no such deck"
    }
    if {![OnPath ngspice]} {
        return -code error "spice: ngspice is not on the PATH"
    }
    set deck [file normalize $deck]
    set dir [file normalize $dir]
    file mkdir $dir

    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join $init \n]
    close $channel

    # stdout and stderr go to separate files, so that a message on stderr
    # cannot land in the middle of a printed number
    # The shell stays until ngspice ends, so the pipe closes only then
    set command {cd "$1" && ngspice -b "$2" > run.log 2> run.err}
    set settings [dict create SPICE_USERINIT_DIR $dir OMP_NUM_THREADS 1]
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    try {
        set channel [open |[list /bin/sh -c $command sh $dir $deck] r]
    } finally {
        dict for {name value} $settings {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
    }
    fconfigure $channel -blocking 0
    return $channel
}

proc ::pumgy::spice::Ended {channel} {
    variable pending
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    dict set pending $channel $status
}

# Judges a finished run from its logs
proc ::pumgy::spice::Finish {deck dir names status} {
    set shown [::pumgy::display $deck]
    set output [Slurp [file join $dir run.log]]
    set found [concat [errors $output] [errors [Slurp [file join $dir run.err]]]]
    if {[llength $found] > 0} {
        return -code error "spice: $shown: ngspice error: [lindex $found 0]"
    }
    if {$status ne "0"} {
        return -code error "spice: $shown: ngspice exit status $status"
    }
    if {[catch {parse $output $names} message]} {
        return -code error "spice: $shown: $message"
    }
    return $message
}

# A deck from a template whose placeholders are written {{NAME}}. Every
# placeholder needs a value and every value a placeholder.
proc ::pumgy::spice::fill {template values} {
    set used [lsort -unique [regexp -all -inline -- {\{\{[A-Za-z_][A-Za-z0-9_]*\}\}} $template]]
    set map {}
    foreach placeholder $used {
        set name [string range $placeholder 2 end-2]
        if {![dict exists $values $name]} {
            return -code error "spice: template value $name is not given"
        }
        lappend map $placeholder [dict get $values $name]
    }
    foreach name [dict keys $values] {
        if {"\{\{$name\}\}" ni $used} {
            return -code error "spice: template has no placeholder for $name"
        }
    }
    string map $map $template
}

# Model lines and temperature of a corner of the specification, a dict with
# process, temp and optionally res and cap (high or low; nominal if absent).
# A seed turns the kit's mismatch on and seeds it, as signoff's samples do.
proc ::pumgy::spice::models {corner {seed ""}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error "spice: PDK_ROOT is not set, so the kit's models cannot be found"
    }
    foreach key {process temp} {
        if {![dict exists $corner $key]} {
            return -code error "spice: corner has no $key"
        }
    }
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {
        return -code error "spice: process corner $process is not one of tt ss ff sf fs"
    }
    set temp [dict get $corner temp]
    if {![string is double -strict $temp]} {
        return -code error "spice: temperature $temp is not a number"
    }
    foreach key {res cap} {
        set $key nom
        if {[dict exists $corner $key]} {
            set $key [dict get $corner $key]
            if {[set $key] ni {high low}} {
                return -code error "spice: $key corner [set $key] is not high or low"
            }
        }
    }
    set base [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $base]} {
        return -code error "spice: the kit's combined models are not under PDK_ROOT ($::env(PDK_ROOT))"
    }
    set rescap [expr {$res eq "nom" ? "typical" : $res}]__cap_[expr {$cap eq "nom" ? "typical" : $cap}]
    if {$seed ne "" && (![string is integer -strict $seed] || $seed < 1)} {
        return -code error "spice: seed $seed is not a whole number of 1 or more"
    }
    set lines [list ".param MC_MM_SWITCH=[expr {$seed eq "" ? 0 : 1}]"]
    lappend lines {*}{
        {.param MC_PR_SWITCH=0}
        {.param corner_factor=1}
        {.param process_mc_factor=1}
        {.param mismatch_factor=1}
    }
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice continuous/models_global.spice \
            continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
            continuous/models_resistors.spice continuous/models_capacitors.spice \
            corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_$rescap.spice rescap/res_${rescap}__lin.spice] {
        lappend lines ".include [file join $base $file]"
    }
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp $temp"
    join $lines \n
}

# the error lines of a log
proc ::pumgy::spice::errors {text} {
    variable errors
    set found {}
    foreach line [split $text \n] {
        foreach pattern $errors {
            if {[regexp -nocase -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# A dict of the values printed as "name = number" for every name, each of
# which must be printed exactly once.
proc ::pumgy::spice::parse {text names} {
    variable number
    set printed [dict create]
    set wanted [dict create]
    foreach name $names {
        dict set wanted $name 1
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]
                && [dict exists $wanted $name]} {
            dict lappend printed $name $value
        }
    }

    set values [dict create]
    foreach name $names {
        if {![dict exists $printed $name]} {
            return -code error "no value printed for $name"
        }
        set every [dict get $printed $name]
        if {[llength $every] > 1} {
            return -code error "$name is printed [llength $every] times"
        }
        set value [lindex $every 0]
        if {![regexp $number $value]} {
            return -code error "$name value \"$value\" is not a number"
        }
        dict set values $name $value
    }
    return $values
}

# The nets inside instances of a netlist's subcircuits, as ngspice names
# them (xi.xreg.pb), for instances {{name subcircuit} ...} at the top.
# Ports are left out, since they are the caller's nets, and so are the nets
# inside devices of the kit's models, whose subcircuits are not in text. A
# device line is its name, its nodes, then its model or subcircuit and any
# parameters (name=value).
proc ::pumgy::spice::inner_nets {text instances} {
    set subcircuits [dict create]
    set name ""
    foreach line [split $text \n] {
        set tokens [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $tokens] == 0 || [string index [lindex $tokens 0] 0] eq "*"} {
            continue
        }
        switch -- [lindex $tokens 0] {
            .subckt {
                set name [lindex $tokens 1]
                dict set subcircuits $name [dict create ports [lrange $tokens 2 end] devices {}]
            }
            .ends {
                set name ""
            }
            default {
                if {$name ne "" && [string index [lindex $tokens 0] 0] ne "."} {
                    dict with subcircuits $name {
                        lappend devices $tokens
                    }
                }
            }
        }
    }
    set nets {}
    foreach instance $instances {
        lassign $instance prefix subcircuit
        if {![dict exists $subcircuits [string tolower $subcircuit]]} {
            return -code error "spice: the netlist has no subcircuit $subcircuit"
        }
        lappend nets {*}[InnerNets $subcircuits [string tolower $prefix] [string tolower $subcircuit]]
    }
    return $nets
}

proc ::pumgy::spice::InnerNets {subcircuits prefix subcircuit} {
    set body [dict get $subcircuits $subcircuit]
    set ports [dict get $body ports]
    set nets {}
    set calls {}
    foreach tokens [dict get $body devices] {
        set first [lsearch -glob $tokens *=*]
        set last [expr {$first < 0 ? [llength $tokens] - 1 : $first - 1}]
        if {$last < 2} {
            return -code error "spice: device line \"[join $tokens]\" of $subcircuit has no nodes"
        }
        foreach node [lrange $tokens 1 $last-1] {
            if {$node ni $ports && $node ni {0 gnd} && $node ni $nets} {
                lappend nets $node
            }
        }
        if {[dict exists $subcircuits [lindex $tokens $last]]} {
            lappend calls [list [lindex $tokens 0] [lindex $tokens $last]]
        }
    }
    set named [lmap net $nets {expr {"$prefix.$net"}}]
    foreach call $calls {
        lassign $call instance inner
        lappend named {*}[InnerNets $subcircuits $prefix.$instance $inner]
    }
    return $named
}

# Looked up on every start, because a test may change PATH
proc ::pumgy::spice::OnPath {program} {
    if {![info exists ::env(PATH)]} {
        return 0
    }
    foreach dir [split $::env(PATH) :] {
        if {$dir ne "" && [file executable [file join $dir $program]]} {
            return 1
        }
    }
    return 0
}

proc ::pumgy::spice::Slurp {path} {
    if {![file exists $path]} {
        return ""
    }
    ::pumgy::read_file $path
}
