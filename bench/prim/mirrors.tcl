# tclsh bench/prim/mirrors.tcl -run [CELL ..] | -selftest DECK NETLIST_FOLDER | -expected

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen load.tcl]
source [file join $root bench prim command.tcl]

# current a unit, and the volts that the diode should leave between its gate
# and the other rail for the stack that the mirror feeds (an input pair's VGS
# near 1 V and two VDSAT of about 0.25 V). the headroom is printed, never
# judged: the ratio is measured wherever the unit current can be set
set unit 10u
set headroom 1.5

# one mirror; the reference takes K1 units into G (out of G for a pfet
# mirror) and every output drain is held at V(G) through an ammeter
proc mirror_block {index name o} {
    set k $index
    set ratio [dict get $o ratio]
    set type [dict get $o type]
    set rail [expr {$type eq "n" ? "0" : "vdd"}]
    set text "\n* $name\n"
    set pins {}
    foreach port [oshmatch::mirror_ports $o] {
        switch -glob -- $port {
            G {lappend pins g$k}
            D* {lappend pins d${k}_[string range $port 1 end]}
            S {lappend pins $rail}
            VSUB {lappend pins 0}
            VNW {lappend pins vdd}
        }
    }
    append text "x$k [join $pins] $name\n"
    set reference "[lindex $ratio 0]*unit"
    if {$type eq "n"} {
        append text "iref$k vdd g$k {$reference}\n"
    } else {
        append text "iref$k g$k 0 {$reference}\n"
    }
    for {set out 2} {$out <= [llength $ratio]} {incr out} {
        append text "e${k}_$out h${k}_$out 0 g$k 0 1\n"
        append text "vm${k}_$out h${k}_$out d${k}_$out 0\n"
    }
    return $text
}

# ratio error of every output, then the diode voltage. every drain sits at
# V(G), so each finger has VDS = VGS and stays in saturation; the unit current
# cannot be set only where the diode needs the supply or more
proc measure_block {index name o} {
    set k $index
    set ratio [dict get $o ratio]
    set type [dict get $o type]
    set sense [expr {$type eq "n" ? "" : "-"}]
    set text ""
    for {set out 2} {$out <= [llength $ratio]} {incr out} {
        set expected "[lindex $ratio [expr {$out - 1}]] * unit"
        append text "let r${k}_$out = 100 * (${sense}i(vm${k}_$out) / ($expected) - 1)\n"
        append text "echo \"ratio_err_pct = \$&r${k}_$out\"\n"
    }
    if {$type eq "n"} {
        append text "let vgs$k = v(g$k)\n"
    } else {
        append text "let vgs$k = v(vdd) - v(g$k)\n"
    }
    append text "let room$k = v(vdd) - vgs$k\n"
    append text "echo \"diode_vgs_v = \$&vgs$k\"\n"
    append text "if room$k <= 0\n"
    append text "  echo \"bias not set: $name needs |VGS| of \$&vgs$k V for the unit current, at or past the supply of \$&supply V\"\n"
    append text "  let failed = failed + 1\n"
    append text "else\n"
    append text "  if room$k < headroom\n"
    append text "    echo \"headroom short: $name leaves \$&room$k V of the supply, \$&headroom V wanted\"\n"
    append text "  end\n"
    append text "end\n"
    return $text
}

# prologue sets vdd and brings the models and the cells
proc deck {title mirrors prologue} {
    set text "* $title\n"
    append text ".param unit=$::unit\n"
    append text $prologue
    append text "vdd vdd 0 {vdd}\n"
    # magic names the p substrate under a pfet cell VSUBS and ties it to
    # nothing but capacitors, so it is held at ground here
    append text ".global vsubs\n"
    append text "vsubs vsubs 0 0\n"
    set control ""
    set k 0
    foreach {name o} $mirrors {
        incr k
        append text [mirror_block $k $name $o]
        append control [measure_block $k $name $o]
    }
    append text "\n.option reltol=1e-6 abstol=1e-15 vntol=1e-9\n"
    append text ".control\n"
    # bsim4 takes two threads unless told
    append text "set num_threads=1\n"
    append text "op\n"
    append text "let unit = $::unit\n"
    append text "let headroom = $::headroom\n"
    append text "let supply = v(vdd)\n"
    append text "let failed = 0\n"
    append text $control
    append text "if failed > 0\n  quit 1\nend\n"
    append text ".endc\n.end\n"
    return $text
}

# the deck of one cell under signoff, its vdd and models from the header
proc cell_deck {options name prologue} {
    return [deck "ratio error of $name, written by bench/prim/mirrors.tcl" \
        [list $name [dict get $options $name]] $prologue]
}

proc sweep_mirrors {} {
    set mirrors {}
    foreach {generator arguments} $::oshmatch::sweep {
        if {$generator eq "mirror"} {
            set o [oshmatch::options mirror [oshmatch::mirror_defaults] $arguments]
            lappend mirrors [oshmatch::mirror_name $o] $o
        }
    }
    return $mirrors
}

# a copy of a reference netlist, renamed, with one more finger in one group.
# the fingers of a reference netlist are equal and carry no wiring, so the
# group's current grows by exactly one finger's share, whatever the model
# does with W (the pfet model bends near 0.75 um)
proc extended {path name group suffix} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set letter [oshmatch::group_letter $group]
    set out {}
    set added 0
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp -nocase "^\\.(subckt|ends) $name\\M" $line]} {
            regsub "$name\\M" $line $name$suffix line
        }
        lappend out $line
        if {!$added && [regexp "^X$letter\\d+ (.*)$" $line - rest]} {
            lappend out "X${letter}extra $rest"
            set added 1
        }
    }
    if {!$added} {
        error "$path holds no finger of group $letter"
    }
    return [join $out \n]\n
}

# drawn fingers of each group
proc fingers {o} {
    set factor [expr {[lindex [oshmatch::mirror_split $o] 2] ? 2 : 1}]
    return [lmap count [dict get $o ratio] {expr {$count * $factor}}]
}

# hand values of the self-test: one more finger in the first output reads
# 100 / n2 % there and 0 on the others; one more in the reference gives every
# output 100 (n1 / (n1 + 1) - 1)
if {[lindex $argv 0] eq "-expected"} {
    set values {}
    foreach {name o} [sweep_mirrors] {
        set counts [fingers $o]
        set outputs [expr {[llength $counts] - 1}]
        lappend values [format %.4f [expr {100.0 / [lindex $counts 1]}]] {*}[lrepeat [expr {$outputs - 1}] 0]
        set first [lindex $counts 0]
        lappend values {*}[lrepeat $outputs [format %.4f [expr {100.0 * ($first / ($first + 1.0) - 1)}]]]
    }
    puts [join $values]
} elseif {[lindex $argv 0] eq "-selftest"} {
    lassign $argv - path folder
    set extra ".param vdd=3.3\n"
    append extra ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
    set mirrors {}
    foreach {name o} [sweep_mirrors] {
        set netlist [file join $folder $name.spice]
        append extra [extended $netlist $name 2 _out] [extended $netlist $name 1 _ref]
        lappend mirrors ${name}_out $o ${name}_ref $o
    }
    oshmatch::write_text $path [deck "self-test of the mirror ratio measurement" $mirrors $extra]
} elseif {[lindex $argv 0] eq "-run"} {
    set options [dict create {*}[sweep_mirrors]]
    set cells [dict create]
    foreach name [chosen_cells mirrors.tcl mirror $options [lrange $argv 1 end]] {
        set outputs [expr {[llength [dict get $options $name ratio]] - 1}]
        dict set cells $name [list ratio_err_pct $outputs diode_vgs_v 1]
    }
    exit [run_cells $cells [list cell_deck $options] {^bias not set: } {^headroom short: }]
} else {
    puts stderr "usage: tclsh bench/prim/mirrors.tcl -run \[CELL ..\] | -selftest DECK NETLIST_FOLDER | -expected"
    exit 2
}
