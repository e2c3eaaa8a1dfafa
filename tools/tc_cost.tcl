# tclsh tools/tc_cost.tcl FOLDER [CELL]
#
# ngspice's analysis seconds of one transient of a pair's stress netlist
# (make stress; the largest pair when no cell is named) as extracted, with
# the coefficients of extract/tc.tcl, and with a temper expression in every
# wiring resistor instead. The best of two runs each, at 125 C. Exits 1 when
# the annotated netlist takes more than 1.5 times the plain one. Seconds
# depend on the machine, so this is a run for the record, not a CI check.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen load.tcl]
source [file join $root extract tc.tcl]

proc fail {message} {
    puts stderr "tc_cost: $message"
    exit 2
}

# every wiring resistor's value as an expression of the temperature
proc with_temper {text tc1 tc2} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(R\S+ \S+ \S+) ([0-9.eE+-]+)$} $line - head value]} {
            set line "$head {$value * (1 + $tc1 * (temper - 27) + $tc2 * (temper - 27) ** 2)}"
        }
        lappend out $line
    }
    return [join $out \n]
}

# 10 mV at 100 kHz on gate A over 40 us, the tail at 20 uA; a ring pin
# goes to the rail of the pair's body
proc deck {cell netlist o} {
    set type [dict get $o type]
    set rail [expr {$type eq "p" ? "vdd" : "0"}]
    set pins [lmap port [oshmatch::pair_ports $o] {
        expr {$port in {DA DB GA GB S} ? [string tolower $port] : $rail}
    }]
    set text "* transient cost of $cell, written by tools/tc_cost.tcl\n"
    append text ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
    append text ".include \"$netlist\"\n.temp 125\n"
    append text ".global vsubs\nvsubs vsubs 0 0\nvdd vdd 0 3.3\n"
    if {$type eq "p"} {
        append text "itail vdd s 20u\nrda da 0 20k\nrdb db 0 20k\n"
    } else {
        append text "itail s 0 20u\nrda vdd da 20k\nrdb vdd db 20k\n"
    }
    append text "x1 [join $pins] $cell\n"
    append text "vga ga 0 dc 1.5 sin(1.5 10m 100k)\nvgb gb 0 1.5\n"
    append text ".option reltol=1e-4\n.control\nset num_threads=1\ntran 50n 40u\nrusage time\n.endc\n.end\n"
    return $text
}

# the annotated netlist may take at most 1.5 times the plain one
proc cost_ok {annotated plain} {
    return [expr {$annotated <= 1.5 * $plain}]
}

# the procs alone when another script sources this one
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh tools/tc_cost.tcl FOLDER \[CELL\]"
}
lassign $argv folder cell
if {$cell eq ""} {
    set sizes [lmap name [oshmatch::sweep_cells pair] {
        set path [file join $root build stress $name.spice]
        expr {[file exists $path] ? [list $name [file size $path]] : [fail "no $path: run make stress"]}
    }]
    set cell [lindex [lsort -integer -decreasing -index 1 $sizes] 0 0]
}
set pairs [oshmatch::sweep_sets pair]
if {![dict exists $pairs $cell]} {
    fail "$cell is no pair of the sweep"
}
set o [dict get $pairs $cell]
if {[catch {oshmatch::read_text [file join $root build stress $cell.spice] "stress netlist"} text]} {
    fail $text
}
lassign [tc::kit_bound] tc1 tc2
file mkdir $folder
set forms [dict create plain $text]
if {[catch {tc::annotate $text $cell $tc1 $tc2} annotated]} {
    fail $annotated
}
dict set forms annotated [lindex $annotated 0]
dict set forms temper [with_temper $text $tc1 $tc2]

set seconds [dict create]
dict for {form netlist} $forms {
    oshmatch::write_text [file join $folder $form.spice] $netlist
    oshmatch::write_text [file join $folder $form.sp] [deck $cell [file join $folder $form.spice] $o]
    set best ""
    foreach run {1 2} {
        if {[catch {exec ngspice -b [file join $folder $form.sp] 2>@1} output]} {
            fail "ngspice failed on $form.sp: [lindex [split $output \n] end]"
        }
        if {![regexp {Total analysis time \(seconds\) = (\S+)} $output - value]} {
            fail "no analysis time in the output of $form.sp"
        }
        if {$best eq "" || $value < $best} {
            set best $value
        }
    }
    dict set seconds $form $best
}
set plain [dict get $seconds plain]
foreach form {plain annotated temper} {
    puts [format "%-10s %7.2f s  %5.2f times plain" $form [dict get $seconds $form] [expr {[dict get $seconds $form] / $plain}]]
}
puts "cell $cell, [regexp -all -line {^R} $text] wiring resistors"
exit [expr {![cost_ok [dict get $seconds annotated] $plain]}]
