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
    variable init
    set shown [::pumgy::display $deck]
    if {![file isfile $deck]} {
        return -code error "spice: $shown: no such deck"
    }
    set deck [file normalize $deck]
    set dir [file normalize $dir]
    file mkdir $dir

    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join $init \n]
    close $channel

    # stdout and stderr go to separate files, so that a message on stderr
    # cannot land in the middle of a printed number
    set log [file join $dir run.log]
    set stderr [file join $dir run.err]
    set settings [dict create SPICE_USERINIT_DIR $dir OMP_NUM_THREADS 1]
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    set status 0
    try {
        cd $dir
        if {[catch {exec ngspice -b $deck > $log 2> $stderr} message options]} {
            set code [dict get $options -errorcode]
            if {$code eq {POSIX ENOENT {no such file or directory}}} {
                return -code error "spice: ngspice is not on the PATH"
            } elseif {[lindex $code 0] ne "CHILDSTATUS"} {
                return -code error "spice: $shown: $message"
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
        dict for {name value} $settings {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
    }

    set output [Slurp $log]
    set found [concat [errors $output] [errors [Slurp $stderr]]]
    if {[llength $found] > 0} {
        return -code error "spice: $shown: ngspice error: [lindex $found 0]"
    }
    if {$status != 0} {
        return -code error "spice: $shown: ngspice exit status $status"
    }
    if {[catch {parse $output $names} message]} {
        return -code error "spice: $shown: $message"
    }
    return $message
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
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]
                && $name in $names} {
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

proc ::pumgy::spice::Slurp {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
