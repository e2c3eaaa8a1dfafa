# tclsh bench/prim/pairs.tcl -run [CELL ..] | -selftest DECK NETLIST_FOLDER

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen load.tcl]
source [file join $root bench prim command.tcl]

# volts across each tail, room for a 10/1 thick-oxide tail at 20 uA (a hand
# VDSAT of 0.18 V n, 0.25 V p). a run that ends outside min to max fails
set headroom {target 0.5 min 0.4 max 0.6}

proc bias {type} {
    if {$type eq "n"} {
        return [dict create drain {vdd*0.8} tail "s%1\$s 0"]
    }
    return [dict create drain {vdd*0.2} tail "vdd s%1\$s"]
}

# voltage across one tail
proc tail_voltage {index type} {
    if {$type eq "n"} {
        return "v(s$index)"
    }
    return "(v(vdd) - v(s$index))"
}

# one pair; inject is {} or {A 1m} for a source in series with that gate
proc pair_block {index name o {inject {}}} {
    set type [dict get $o type]
    set b [bias $type]
    set k $index
    set text "\n* $name\n"
    set pins {}
    foreach port [oshmatch::pair_ports $o] {
        switch -- $port {
            DA {lappend pins da$k}
            DB {lappend pins db$k}
            GA {lappend pins [expr {[lindex $inject 0] eq "A" ? "gia$k" : "ga$k"}]}
            GB {lappend pins [expr {[lindex $inject 0] eq "B" ? "gib$k" : "gb$k"}]}
            S {lappend pins s$k}
            VSUB {lappend pins 0}
            VNW {lappend pins vdd}
        }
    }
    append text "x$k [join $pins] $name\n"
    append text "vda$k dr$type da$k 0\n"
    append text "vdb$k dr$type db$k 0\n"
    append text "vga$k ga$k 0 {vdd/2}\n"
    append text "egb$k gb$k ga$k dif 0 1\n"
    append text "it$k [format [dict get $b tail] $k] 20u\n"
    if {[llength $inject]} {
        lassign $inject gate value
        set lower [string tolower $gate]
        append text "vinj$k gi$lower$k g$lower$k $value\n"
    }
    return $text
}

# each pass moves the gate by the headroom error; dV(S)/dV(G) is 0.75 to 1, so
# the error falls to a quarter or less a pass
proc search_line {index type} {
    set k $index
    set sign [expr {$type eq "n" ? "+" : "-"}]
    return "alter vga$k dc = @vga$k\[dc\] $sign (headroom - [tail_voltage $k $type])\n"
}

# offset_sys_mv is v(GB) - v(GA) where the drain currents cross
proc measure_block {index type} {
    set k $index
    set sense [expr {$type eq "n" ? "" : "-"}]
    set text "let d$k = ${sense}(i(vda$k) - i(vdb$k))\n"
    append text "meas dc x$k when d$k=0\n"
    append text "let o$k = x$k * 1000\n"
    append text "echo \"offset_sys_mv = \$&o$k\"\n"
    return $text
}

# V(S) where the currents cross, against the range
proc range_block {index name type} {
    set k $index
    set text "meas dc vs$k find v(s$k) when d$k=0\n"
    if {$type eq "n"} {
        append text "let h$k = vs$k\n"
        set low headroom_min
        set high headroom_max
    } else {
        append text "let h$k = v(vdd)\[0\] - vs$k\n"
        set low "v(vdd)\[0\] - headroom_max"
        set high "v(vdd)\[0\] - headroom_min"
    }
    append text "echo \"tail_headroom_v = \$&h$k\"\n"
    append text "if h$k < headroom_min | h$k > headroom_max\n"
    append text "  let low$k = $low\n"
    append text "  let high$k = $high\n"
    append text "  echo \"bias out of range: $name has V(S) = \$&vs$k V, allowed \$&low$k to \$&high$k V\"\n"
    append text "  let failed = failed + 1\n"
    append text "end\n"
    return $text
}

# prologue sets vdd and brings the models and the cells
proc deck {title pairs prologue} {
    set text "* $title\n"
    append text $prologue
    append text "vdd vdd 0 {vdd}\n"
    # magic names the p substrate under a pfet pair VSUBS and ties it to
    # nothing but capacitors, so it is held at ground here to keep the
    # operating point from floating
    append text ".global vsubs\n"
    append text "vsubs vsubs 0 0\n"
    append text "vdrn drn 0 {vdd*0.8}\n"
    append text "vdrp drp 0 {vdd*0.2}\n"
    append text "vdif dif 0 0\n"
    set search ""
    set control ""
    set check ""
    set k 0
    foreach {name o inject} $pairs {
        incr k
        set type [dict get $o type]
        append text [pair_block $k $name $o $inject]
        append search [search_line $k $type]
        append control [measure_block $k $type]
        append check [range_block $k $name $type]
    }
    append text "\n.option reltol=1e-6 abstol=1e-15 vntol=1e-9\n"
    append text ".control\n"
    # bsim4 takes two threads unless told
    append text "set num_threads=1\n"
    dict with ::headroom {
        append text "let headroom = $target\n"
        append text "let headroom_min = $min\n"
        append text "let headroom_max = $max\n"
    }
    append text "repeat 10\nop\n$search" "end\n"
    append text "dc vdif -0.01 0.01 0.0001\n"
    append text $control
    append text "let failed = 0\n"
    append text $check
    append text "if failed > 0\n  quit 1\nend\n"
    append text ".endc\n.end\n"
    return $text
}

proc sweep_pairs {} {
    set pairs {}
    foreach {generator arguments} $::oshmatch::sweep {
        if {$generator ne "pair"} {
            continue
        }
        set o [oshmatch::options pair [oshmatch::pair_defaults] $arguments]
        lappend pairs [oshmatch::pair_name $o] $o {}
    }
    return $pairs
}

# the deck of one cell under signoff, its vdd and models from the header
proc cell_deck {options name prologue} {
    return [deck "systematic offset of $name, written by bench/prim/pairs.tcl" \
        [list $name [dict get $options $name] {}] $prologue]
}

switch -- [lindex $argv 0] {
    -run {
        set options [dict create]
        foreach {name o -} [sweep_pairs] {
            dict set options $name $o
        }
        set cells [dict create]
        foreach name [chosen_cells pairs.tcl pair $options [lrange $argv 1 end]] {
            dict set cells $name {offset_sys_mv 1 tail_headroom_v 1}
        }
        exit [run_cells $cells [list cell_deck $options] {^bias out of range: }]
    }
    -selftest {
        lassign $argv - path folder
        set models ".param vdd=3.3\n"
        append models ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
        set pairs {}
        foreach {name o -} [sweep_pairs] {
            append models ".include \"[file join $folder $name.spice]\"\n"
            lappend pairs $name $o {A 1m} $name $o {B 1m}
        }
        oshmatch::write_text $path [deck "self-test of the pair offset measurement" $pairs $models]
    }
    default {
        puts stderr "usage: tclsh bench/prim/pairs.tcl -run \[CELL ..\] | -selftest DECK NETLIST_FOLDER"
        exit 2
    }
}
