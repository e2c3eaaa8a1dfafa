# tclsh bench/prim/caparrays.tcl -run [CELL ..] | -selftest DECK NETLIST_FOLDER | -expected

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen load.tcl]

namespace eval caparrays {
    variable frequency 1e6
}

# one array: the shared plate driven by 1 V ac, every group's own plate held
# at 0 V by a source that reads its current
proc array_block {index name o} {
    set k $index
    set text "\n* $name\n"
    set pins {}
    foreach port [oshmatch::caparray_ports $o] {
        lappend pins [expr {$port eq "VSUB" ? 0 : "${port}_$k"}]
    }
    append text "x$k [join $pins] $name\n"
    append text "vBOT_$k BOT_$k 0 dc 0 ac 1\n"
    foreach port [lrange [oshmatch::caparray_ports $o] 0 end-2] {
        append text "v${port}_$k ${port}_$k 0 0\n"
    }
    return $text
}

# capacitance of every group from the imaginary part of its current, the
# error of groups 2 on against group 1, and one unit of group 1 in fF
proc measure_block {index o} {
    set k $index
    set groups [dict get $o groups]
    set text ""
    for {set group 1} {$group <= [llength $groups]} {incr group} {
        set letter [oshmatch::group_letter $group]
        append text "let c${k}_$group = imag(i(v${letter}_$k)) / (2 * pi * $::caparrays::frequency)\n"
    }
    set first [lindex $groups 0]
    for {set group 2} {$group <= [llength $groups]} {incr group} {
        set count [lindex $groups [expr {$group - 1}]]
        append text "let e${k}_$group = 100 * ((c${k}_$group / c${k}_1) / ($count / $first) - 1)\n"
        append text "echo \"ratio_err_pct = \$&e${k}_$group\"\n"
    }
    append text "let u$k = 1e15 * c${k}_1 / $first\n"
    append text "echo \"unit_ff = \$&u$k\"\n"
    return $text
}

# prologue sets vdd and brings the models and the cells
proc deck {title arrays prologue} {
    set text "* $title\n"
    append text $prologue
    append text "vdd vdd 0 {vdd}\n"
    set control ""
    set k 0
    foreach {name o} $arrays {
        incr k
        append text [array_block $k $name $o]
        append control [measure_block $k $o]
    }
    append text "\n.option reltol=1e-6 abstol=1e-18 vntol=1e-9\n"
    append text ".control\n"
    append text "set num_threads=1\n"
    append text "ac lin 1 $::caparrays::frequency $::caparrays::frequency\n"
    append text $control
    append text ".endc\n.end\n"
    return $text
}

# the deck of one array under signoff, its vdd and models from the header
proc cell_deck {options name prologue} {
    return [deck "ratio error of $name, written by bench/prim/caparrays.tcl" [list $name [dict get $options $name]] $prologue]
}

# share of one unit that 2 % more width adds, from the kit's area model
proc added_share {o} {
    set w [dict get $o w]
    return [expr {0.02 * $w / ($w + $::oshmatch::cap_offset)}]
}

# the procs alone when another script sources this one
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

# hand values of the self-test at tt: the last group's first unit widened
# reads its added share over the group's count, and group 1's first unit
# widened lowers every other group by as much
if {[lindex $argv 0] eq "-expected"} {
    set values {}
    foreach {name o} [oshmatch::sweep_sets caparray] {
        set groups [dict get $o groups]
        set share [added_share $o]
        lappend values {*}[lrepeat [expr {[llength $groups] - 2}] 0.000]
        lappend values [format %.3f [expr {100 * $share / [lindex $groups end]}]]
        lappend values {*}[lrepeat [expr {[llength $groups] - 1}] \
            [format %.3f [expr {100 * (1 / (1 + $share / [lindex $groups 0])) - 100}]]]
    }
    puts [join $values]
} elseif {[lindex $argv 0] eq "-selftest"} {
    lassign $argv - path folder
    set extra ".param vdd=3.3\n"
    append extra ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
    set arrays {}
    foreach {name o} [oshmatch::sweep_sets caparray] {
        set netlist [file join $folder $name.spice]
        # the first unit of a group, both plates of it with -half 1
        set plates [expr {[dict get $o half] ? 2 : 1}]
        append extra [oshmatch::netlist_scaled $netlist $name [llength [dict get $o groups]] $plates w 1.02 _last] \
            [oshmatch::netlist_scaled $netlist $name 1 $plates w 1.02 _first]
        lappend arrays ${name}_last $o ${name}_first $o
    }
    oshmatch::write_text $path [deck "self-test of the capacitor ratio measurement" $arrays $extra]
} elseif {[lindex $argv 0] eq "-run"} {
    source [file join $root bench prim command.tcl]
    exit [run_arrays caparrays.tcl "capacitor array" caparray unit_ff [lrange $argv 1 end]]
} else {
    puts stderr "usage: tclsh bench/prim/caparrays.tcl -run \[CELL ..\] | -selftest DECK NETLIST_FOLDER | -expected"
    exit 2
}
