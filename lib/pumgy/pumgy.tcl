# PUMGY package, sizing and generation of the gyrator notch
package require Tcl 8.6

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

source [file join $::pumgy::lib design.tcl]
source [file join $::pumgy::lib netlist.tcl]
source [file join $::pumgy::lib spice.tcl]
source [file join $::pumgy::lib corners.tcl]
source [file join $::pumgy::lib equations.tcl]
source [file join $::pumgy::lib tables.tcl]

package provide pumgy 0.1
