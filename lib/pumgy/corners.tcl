# Corners of the specification, read from its limits file
namespace eval ::pumgy::corners {
    variable keys {name process vdd temp res cap}
}

# Returns the corners of a limits file in order, each a dict of the keys
# above. Only the [[corner]] tables are read; a line in one that is not
# key = value fails.
proc ::pumgy::corners::read {path} {
    variable keys
    set shown [::pumgy::display $path]
    if {[catch {::pumgy::read_file $path} text]} {
        return -code error "corners: $text"
    }
    set lines [split $text \n]

    set corners {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} continue
        if {[string match {\[*} $text]} {
            if {$inside} {
                lappend corners [Complete $current $shown]
            }
            set inside [expr {$text eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            return -code error "corners: $shown line $number: cannot read \"$text\""
        }
        if {$key ni $keys} {
            return -code error "corners: $shown line $number: unknown key $key"
        }
        if {[regexp {^"([^"]*)"$} $value -> string]} {
            set value $string
        } elseif {![string is double -strict $value]} {
            return -code error "corners: $shown line $number: $key value $value is neither a string nor a number"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners [Complete $current $shown]
    }
    if {[llength $corners] == 0} {
        return -code error "corners: $shown has no \[\[corner\]\]"
    }
    return $corners
}

proc ::pumgy::corners::Complete {corner shown} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            return -code error "corners: $shown: a corner has no $key"
        }
    }
    return $corner
}

# The corner of a given name
proc ::pumgy::corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    return -code error "corners: no corner named $name, expected one of: [lmap c $corners {dict get $c name}]"
}

# The bounds of the specification's rows: a dict of row name to its min and
# max, where given. Other keys of a [[spec]] table are passed over, but every
# line in one must still read as key = value, and a bound must be a number.
proc ::pumgy::corners::rows {path} {
    set shown [::pumgy::display $path]
    if {[catch {::pumgy::read_file $path} text]} {
        return -code error "corners: $text"
    }
    set rows [dict create]
    set current {}
    set inside 0
    set number 0
    foreach line [concat [split $text \n] {{[end]}}] {
        incr number
        set text [string trim [regsub {#[^"]*$} $line ""]]
        if {$text eq ""} continue
        if {[string match {\[*} $text]} {
            if {$inside} {
                if {![dict exists $current name]} {
                    return -code error "corners: $shown: a row has no name"
                }
                set name [dict get $current name]
                if {[dict exists $rows $name]} {
                    return -code error "corners: $shown: row $name is given twice"
                }
                dict set rows $name [dict remove $current name]
            }
            set inside [expr {$text eq {[[spec]]}}]
            set current {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            return -code error "corners: $shown line $number: cannot read \"$text\""
        }
        switch -- $key {
            name {
                if {![regexp {^"([A-Za-z0-9_]+)"$} $value -> value]} {
                    return -code error "corners: $shown line $number: row name $value is not a quoted name"
                }
                dict set current name $value
            }
            min - max {
                if {![string is double -strict $value]} {
                    return -code error "corners: $shown line $number: $key value $value is not a number"
                }
                dict set current $key $value
            }
        }
    }
    return $rows
}
