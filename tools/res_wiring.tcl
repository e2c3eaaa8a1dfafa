# tclsh tools/res_wiring.tcl CELL NETLIST FOLDER
#
# the wiring ohms of each group of a resistor array of the sweep at tt and
# 27 C: its ohms between pins on NETLIST (an rc extraction) less its ohms
# with every wiring resistor of the netlist at 0.1 mohm, beside the
# generator's hand ohms of its tracks and columns. One rst table row a group

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen load.tcl]
source [file join $root bench prim resarrays.tcl]

proc fail {message} {
    puts stderr "res_wiring: $message"
    exit 1
}

# the netlist with every wiring resistor at 0.1 mohm, under another name
proc shorted {text name} {
    set out {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.(subckt|ends) $name\\M" $line]} {
            regsub "$name\\M" $line ${name}_shorted line
        } elseif {[regexp -nocase {^r\S*\s} $line]} {
            if {![regexp -nocase {^(r\S*\s+\S+\s+\S+\s+)([0-9.eE+-]+[a-zA-Z]*)\s*$} $line - head value]} {
                fail "cannot read the resistor line '$line'"
            }
            set line "${head}1e-4"
            incr count
        }
        lappend out $line
    }
    if {!$count} {
        fail "the netlist holds no wiring resistor"
    }
    return [join $out \n]
}

if {[llength $argv] != 3} {
    fail "usage: tclsh tools/res_wiring.tcl CELL NETLIST FOLDER"
}
lassign $argv cell netlist folder
set sets [oshmatch::sweep_sets resarray]
if {![dict exists $sets $cell]} {
    fail "$cell is no resistor array of the sweep"
}
set o [dict get $sets $cell]
if {[catch {open $netlist} channel]} {
    fail "cannot read $netlist"
}
set text [read $channel]
close $channel
if {![regexp -nocase -line "^\\.subckt $cell\\M" $text]} {
    fail "$netlist holds no subcircuit $cell"
}

set models ".param vdd=3.3\n"
append models ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
append models "$text\n[shorted $text $cell]\n"
set deck [deck "wiring of $cell" [list $cell $o ${cell}_shorted $o] $models]
set groups [dict get $o groups]
set lines {}
for {set group 1} {$group <= [llength $groups]} {incr group} {
    lappend lines "let wiring_$group = r1_$group - r2_$group"
    lappend lines "echo \"wiring_ohm $group = \$&wiring_$group\""
}
set deck [string map [list ".endc\n" "[join $lines \n]\n.endc\n"] $deck]
file mkdir $folder
oshmatch::write_text [file join $folder wiring.sp] $deck
if {[catch {exec ngspice -b [file join $folder wiring.sp] 2>@1} output]} {
    fail "ngspice failed on [file join $folder wiring.sp]: [lindex [split $output \n] end]"
}
set ohms [dict create]
foreach line [split $output \n] {
    if {[regexp {^wiring_ohm (\d+) = (\S+)$} $line - group value]} {
        if {![string is double -strict $value]} {
            fail "unreadable value in '$line'"
        }
        dict set ohms $group [expr {double($value)}]
    }
}

set hand [oshmatch::resarray_wiring_ohms $o]
set group 0
foreach units $groups estimate $hand {
    incr group
    if {![dict exists $ohms $group]} {
        fail "no value of group $group in the ngspice output"
    }
    set wiring [dict get $ohms $group]
    puts [format "   * - %s\n     - %d\n     - %.2f\n     - %.3f\n     - %.2f\n     - %.3f" \
        [oshmatch::group_letter $group] $units $wiring [expr {$wiring / $units}] $estimate [expr {$estimate / $units}]]
}
