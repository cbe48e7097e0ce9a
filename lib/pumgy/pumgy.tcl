# PUMGY package, sizing and generation of the gyrator notch
package require Tcl 8.6
package require fileutil

namespace eval ::pumgy {
    variable lib [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $lib]]
}

# Paths inside the project are shown relative to its top, so messages and
# generated files carry no machine path.
proc ::pumgy::display {path} {
    variable root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

# Writes text under a temporary name and renames it, so a failed write leaves
# no empty or partial file behind
proc ::pumgy::write_file {path text} {
    set temporary [file join [file dirname $path] .[file tail $path].[pid]]
    try {
        file mkdir [file dirname $path]
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } on error {message} {
        catch {close $channel}
        catch {file delete $temporary}
        return -code error $message
    }
    return $path
}

# Reads a whole text file; a missing or unreadable file fails with its
# project-relative name
proc ::pumgy::read_file {path} {
    if {![file isfile $path]} {
        return -code error "[display $path]: no such file"
    }
    if {[catch {fileutil::cat $path} text]} {
        return -code error "[display $path]: $text"
    }
    return $text
}

source [file join $::pumgy::lib cells.tcl]
source [file join $::pumgy::lib design.tcl]
source [file join $::pumgy::lib netlist.tcl]
source [file join $::pumgy::lib spice.tcl]
source [file join $::pumgy::lib corners.tcl]
source [file join $::pumgy::lib equations.tcl]
source [file join $::pumgy::lib tables.tcl]
source [file join $::pumgy::lib kit_tables.tcl]
source [file join $::pumgy::lib gyrator.tcl]
source [file join $::pumgy::lib sizer.tcl]
source [file join $::pumgy::lib measure.tcl]
source [file join $::pumgy::lib regulator.tcl]
source [file join $::pumgy::lib words.tcl]
source [file join $::pumgy::lib notch.tcl]
source [file join $::pumgy::lib mismatch.tcl]
source [file join $::pumgy::lib settling.tcl]
source [file join $::pumgy::lib startup.tcl]
source [file join $::pumgy::lib montecarlo.tcl]

package provide pumgy 0.1
