# tclsh bench/prim/resarrays.tcl -run [CELL ..] | -selftest DECK NETLIST_FOLDER | -expected

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen load.tcl]

# one array: every group of a separate array across 1 V, or a chain across
# 1 V from TOP to BOT with its taps open
proc array_block {index name o} {
    set k $index
    set text "\n* $name\n"
    set chain [expr {[dict get $o wiring] eq "chain"}]
    set pins {}
    set driven {}
    foreach port [oshmatch::resarray_ports $o] {
        if {$port in {VSUB BOT} || (!$chain && [string index $port end] eq "2")} {
            lappend pins 0
        } else {
            lappend pins ${port}_$k
            if {$port eq "TOP" || (!$chain && [string index $port end] eq "1")} {
                lappend driven $port
            }
        }
    }
    append text "x$k [join $pins] $name\n"
    foreach port $driven {
        append text "v${port}_$k ${port}_$k 0 1\n"
    }
    return $text
}

# the ohms of every group, the error of groups 2 on against group 1, and
# the ohms of one unit of group 1
proc measure_block {index o} {
    set k $index
    set groups [dict get $o groups]
    set text ""
    if {[dict get $o wiring] eq "chain"} {
        set nodes [concat TOP_$k [lmap tap [oshmatch::resarray_taps $o] {string cat ${tap}_$k}] 0]
        append text "let total$k = 1 / abs(i(vTOP_$k))\n"
        set group 0
        foreach from [lrange $nodes 0 end-1] to [lrange $nodes 1 end] {
            incr group
            set vto [expr {$to eq "0" ? "0" : "v($to)"}]
            append text "let r${k}_$group = total$k * (v($from) - $vto)\n"
        }
    } else {
        for {set group 1} {$group <= [llength $groups]} {incr group} {
            set letter [oshmatch::group_letter $group]
            append text "let r${k}_$group = 1 / abs(i(v${letter}1_$k))\n"
        }
    }
    set first [lindex $groups 0]
    for {set group 2} {$group <= [llength $groups]} {incr group} {
        set count [lindex $groups [expr {$group - 1}]]
        append text "let e${k}_$group = 100 * ((r${k}_$group / r${k}_1) / ($count / $first) - 1)\n"
        append text "echo \"ratio_err_pct = \$&e${k}_$group\"\n"
    }
    append text "let u$k = r${k}_1 / $first\n"
    append text "echo \"unit_ohm = \$&u$k\"\n"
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
    append text "\n.option reltol=1e-6 abstol=1e-15 vntol=1e-9\n"
    append text ".control\n"
    append text "set num_threads=1\n"
    append text "op\n"
    append text $control
    append text ".endc\n.end\n"
    return $text
}

# the deck of one array under signoff, its vdd and models from the header
proc cell_deck {options name prologue} {
    return [deck "ratio error of $name, written by bench/prim/resarrays.tcl" [list $name [dict get $options $name]] $prologue]
}

# the procs alone when another script sources this one
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

# hand values of the self-test at tt: the last group's first unit lengthened
# reads the body added over the group's resistance, and group 1's first unit
# lengthened lowers every other group by as much
if {[lindex $argv 0] eq "-expected"} {
    set values {}
    foreach {name o} [oshmatch::sweep_sets resarray] {
        set w [dict get $o width]
        set l [oshmatch::res_element_l $o]
        set element [oshmatch::res_element_ohms $w $l]
        set added [expr {[oshmatch::res_element_ohms $w [expr {2 * $l}]] - $element}]
        set groups [dict get $o groups]
        set share [expr {$added / $element}]
        lappend values {*}[lrepeat [expr {[llength $groups] - 2}] 0.00]
        lappend values [format %.2f [expr {100 * $share / [lindex $groups end]}]]
        lappend values {*}[lrepeat [expr {[llength $groups] - 1}] \
            [format %.2f [expr {100 * (1 / (1 + $share / [lindex $groups 0])) - 100}]]]
    }
    puts [join $values]
} elseif {[lindex $argv 0] eq "-selftest"} {
    lassign $argv - path folder
    set extra ".param vdd=3.3\n"
    append extra ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
    set arrays {}
    foreach {name o} [oshmatch::sweep_sets resarray] {
        set netlist [file join $folder $name.spice]
        # the first unit of a group, both halves of it with -half 1
        set elements [expr {[dict get $o half] ? 2 : 1}]
        append extra [oshmatch::netlist_scaled $netlist $name [llength [dict get $o groups]] $elements l 2 _last] \
            [oshmatch::netlist_scaled $netlist $name 1 $elements l 2 _first]
        lappend arrays ${name}_last $o ${name}_first $o
    }
    oshmatch::write_text $path [deck "self-test of the resistor ratio measurement" $arrays $extra]
} elseif {[lindex $argv 0] eq "-run"} {
    source [file join $root bench prim command.tcl]
    exit [run_arrays resarrays.tcl "resistor array" resarray unit_ohm [lrange $argv 1 end]]
} else {
    puts stderr "usage: tclsh bench/prim/resarrays.tcl -run \[CELL ..\] | -selftest DECK NETLIST_FOLDER | -expected"
    exit 2
}
