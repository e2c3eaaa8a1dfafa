# reference netlists, written from the parameters (never from the layout)

proc oshmatch::netlist_pair {name o} {
    dict with o {}
    set model [layer $type model]
    set ring [pair_ring_net $o]
    set body [expr {$type eq "n" ? "VSUB" : $ring}]
    set text "* $name: written by gen/netlist.tcl from the parameters of gen/pair.tcl\n"
    append text ".subckt $name [join [pair_ports $o]]\n"
    set k 0
    foreach island [concat {*}[pair_rows $o]] {
        lassign $island gates strips
        foreach gate $gates left [lrange $strips 0 end-1] right [lrange $strips 1 end] {
            incr k
            # drain first: the strip that is not a source or the ring
            if {$left eq "S" || ($left eq $ring && $right ne $ring)} {
                lassign [list $right $left] drain source
            } else {
                lassign [list $left $right] drain source
            }
            set kind [expr {$gate eq $ring ? "D" : [string index $gate 1]}]
            append text "X$kind$k $drain $gate $source $body $model w=[fmt $w] l=[fmt $l] nf=1\n"
        }
    }
    append text ".ends $name\n"
    return $text
}

proc oshmatch::netlist_mirror {name o} {
    dict with o {}
    set model [layer $type model]
    set ring [pair_ring_net $o]
    set body [expr {$type eq "n" ? "VSUB" : $ring}]
    set fw [fmt [lindex [mirror_split $o] 1]]
    set text "* $name: written by gen/netlist.tcl from the parameters of gen/mirror.tcl\n"
    append text ".subckt $name [join [mirror_ports $o]]\n"
    set k 0
    foreach island [concat {*}[mirror_rows $o]] {
        lassign $island gates strips
        foreach gate $gates left [lrange $strips 0 end-1] right [lrange $strips 1 end] {
            incr k
            if {$gate eq $ring} {
                append text "XDUM$k $ring $ring $ring $body $model w=$fw l=[fmt $l] nf=1\n"
                continue
            }
            # the drain is the end strip of the island, D1 the diode
            set drain [expr {$left eq "S" ? $right : $left}]
            set group [string range $drain 1 end]
            set net [expr {$group == 1 ? "G" : $drain}]
            append text "X[group_letter $group]$k $net G S $body $model w=$fw l=[fmt $l] nf=1\n"
        }
    }
    append text ".ends $name\n"
    return $text
}

proc oshmatch::netlist_resarray {name o} {
    set model [res_model $o]
    set l [fmt [res_element_l $o]]
    set text "* $name: written by gen/netlist.tcl from the parameters of gen/resarray.tcl\n"
    append text ".subckt $name [join [resarray_ports $o]]\n"
    set row [resarray_row $o]
    set k 0
    foreach entry [dict get [resarray_layout $o] nets] {
        lassign $entry element from to
        append text "X[group_letter [lindex $row [lindex $element 1]]][incr k] $from $to VSUB $model l=$l\n"
    }
    set dummies [expr {[dict get $o rows] * 2 * [dict get $o dummies]}]
    for {set d 0} {$d < $dummies} {incr d} {
        append text "XDUM[incr k] VSUB VSUB VSUB $model l=$l\n"
    }
    append text ".ends $name\n"
    return $text
}

# top plate first, every element and every dummy on a line of its own
proc oshmatch::netlist_caparray {name o} {
    set grid [caparray_grid $o]
    dict with grid {}
    set size "w=[fmt $ew] l=[fmt $el]"
    set text "* $name: written by gen/netlist.tcl from the parameters of gen/caparray.tcl\n"
    append text ".subckt $name [join [caparray_ports $o]]\n"
    set k 0
    foreach plate [caparray_plates $o] {
        set group [lindex $plate 2]
        incr k
        if {!$group} {
            append text "XDUM$k VSUB VSUB sky130_fd_pr__cap_mim_m3_1 $size\n"
        } else {
            set letter [group_letter $group]
            append text "X$letter$k $letter BOT sky130_fd_pr__cap_mim_m3_1 $size\n"
        }
    }
    append text ".ends $name\n"
    return $text
}

# a copy of a reference netlist under the name NAME SUFFIX, with the size
# KEY (l or w) of the first COUNT elements of one group times FACTOR; the
# self-tests of the array benches read it
proc oshmatch::netlist_scaled {path name group count key factor suffix} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set letter [group_letter $group]
    set left $count
    set out {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp -nocase "^\\.(subckt|ends) $name\\M" $line]} {
            regsub "$name\\M" $line $name$suffix line
        } elseif {$left && [regexp "^X$letter\\d+ " $line]} {
            if {![regexp "^(.* $key=)(\\S+)(.*)\$" $line - head value tail] || ![string is double -strict $value]} {
                error "no $key= in '$line' of $path"
            }
            set line "$head[expr {$factor * $value}]$tail"
            incr left -1
        }
        lappend out $line
    }
    if {$left} {
        error "$path holds too few elements of group $letter"
    }
    return [join $out \n]\n
}

proc oshmatch::netlist_ring {name net} {
    return "* $name: written by gen/netlist.tcl, a guard ring holds no device\n.subckt $name $net\n.ends $name\n"
}

# matched is {group net ..}, the net being the group's gate or drain
proc oshmatch::roles_text {name matched dummy {terminal gate}} {
    set text "# $name: written by the generator, read by check/geometry.tcl\n"
    append text [list set matched $matched]\n
    append text [list set terminal $terminal]\n
    append text [list set dummy $dummy]\n
    return $text
}
