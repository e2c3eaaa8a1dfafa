# tclsh tools/pin_caps.tcl NETLIST ..
#
# each pin's capacitance to VSUB and to the cell's other pins, summed over
# the pieces of its net in an extraction of one cell (signoff extract), as
# rows of an rst list-table: cell, pin, fF to VSUB, fF to the other pins

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools cap_wiring.tcl]

proc fail {message} {
    puts stderr "pin_caps: $message"
    exit 1
}

# {cell ports} of the one subcircuit of a netlist
proc subcircuit {text path} {
    set found [regexp -all -inline -line -nocase {^\.subckt\s+.*$} $text]
    if {[llength $found] != 1} {
        error "$path holds [llength $found] subcircuits, one expected"
    }
    set fields [regexp -all -inline {\S+} [lindex $found 0]]
    return [list [lindex $fields 1] [lrange $fields 2 end]]
}

# {pin to_vsub to_others} of every pin but VSUB, in fF
proc pin_caps {text path} {
    lassign [subcircuit $text $path] cell ports
    if {"VSUB" ni $ports} {
        error "$path: $cell has no port VSUB"
    }
    if {![regexp -line -nocase {^c\S*\s} $text]} {
        error "$path holds no capacitor"
    }
    set rows {}
    foreach pin $ports {
        if {$pin eq "VSUB"} {
            continue
        }
        set others 0.0
        foreach other $ports {
            if {$other ni [list $pin VSUB]} {
                set others [expr {$others + [coupling_ff $text $pin $other]}]
            }
        }
        lappend rows [list $pin [coupling_ff $text $pin VSUB] $others]
    }
    return [list $cell $rows]
}

if {![llength $argv]} {
    fail "usage: tclsh tools/pin_caps.tcl NETLIST .."
}
set lines {}
foreach path $argv {
    if {[catch {oshmatch::read_text $path netlist} text]} {
        fail $text
    }
    if {[catch {pin_caps $text $path} result]} {
        fail $result
    }
    lassign $result cell rows
    set first 1
    foreach row $rows {
        lassign $row pin vsub others
        lappend lines [expr {$first ? "   * - ``$cell``" : "   * -"}] "     - $pin" \
            "     - [format %.2f $vsub]" "     - [format %.2f $others]"
        set first 0
    }
}
puts [join $lines \n]
