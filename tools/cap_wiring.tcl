# tclsh tools/cap_wiring.tcl CELL NETLIST
#
# the wiring capacitance of each group of a capacitor array of the sweep:
# every capacitor of NETLIST (an extraction) between a piece of the group's
# net and a piece of BOT, beside the kit's plate capacitance of the group at
# tt by hand. One rst table row a group

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen load.tcl]

proc fail {message} {
    puts stderr "cap_wiring: $message"
    exit 1
}

# femtofarads between the pieces of two nets; a capacitor line that cannot
# be read is an error
proc coupling_ff {text one other} {
    set total 0.0
    foreach line [split $text \n] {
        if {![string match -nocase c* $line]} {
            continue
        }
        if {![regexp {^[cC]\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpa]?)F?\s*$} $line - a b value unit]
                || ![string is double -strict $value]} {
            error "cannot read the capacitor line '$line'"
        }
        set nets [lmap node [list $a $b] {regsub {__.*$} $node {}}]
        if {[lsort $nets] eq [lsort [list $one $other]]} {
            set total [expr {$total + $value * [dict get {f 1.0 p 1e3 a 1e-3 {} 1e15} $unit]}]
        }
    }
    return $total
}

# one unit at tt: the kit's area over w and l each grown by its offset
proc unit_ff {o} {
    lassign [oshmatch::caparray_elements $o] - ew el
    set split [expr {[dict get $o half] ? 2 : 1}]
    return [expr {$split * $::oshmatch::cap_area * ($ew + $::oshmatch::cap_offset) * ($el + $::oshmatch::cap_offset)}]
}

# the procs alone when another script sources this one
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

if {[llength $argv] != 2} {
    fail "usage: tclsh tools/cap_wiring.tcl CELL NETLIST"
}
lassign $argv cell path
set sets [oshmatch::sweep_sets caparray]
if {![dict exists $sets $cell]} {
    fail "$cell is no capacitor array of the sweep"
}
set found [dict get $sets $cell]
if {[catch {open $path} channel]} {
    fail "cannot open $path"
}
set text [read $channel]
close $channel
if {![regexp -line "^\\.subckt $cell\\M" $text]} {
    fail "$path holds no subcircuit $cell"
}

set group 0
foreach count [dict get $found groups] {
    incr group
    set letter [oshmatch::group_letter $group]
    if {[catch {coupling_ff $text $letter BOT} wiring]} {
        fail $wiring
    }
    set plates [expr {$count * [unit_ff $found]}]
    puts "   * - $letter"
    puts "     - $count"
    puts "     - [format %.1f $plates]"
    puts "     - [format %.2f $wiring]"
    puts "     - [format %.3f [expr {$wiring / $count}]]"
    puts "     - [format %.2f [expr {100 * $wiring / $plates}]]"
}
