# tclsh mismatch/decks.tcl steep FOLDER BUDGET_MV
# tclsh mismatch/decks.tcl pairs N FOLDER STEEP_OUTPUT SINGLE BUDGET_MV RATIO_PCT SERIES

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root mismatch geometries.tcl]
source [file join $root mismatch size.tcl]

proc fail {message} {
    puts stderr "decks: $message"
    exit 1
}

proc device_name {type} {
    if {$type eq "r"} {
        return sky130_fd_pr__res_high_po
    }
    return "sky130_fd_pr__${type}fet_g5v0d10v5"
}

proc sign {type} {
    return [expr {$type eq "n" ? "" : "-"}]
}

proc deck_head {title section} {
    set text "* $title\n"
    append text ".lib \"\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" $section\n"
    append text ".option scale=1u\n"
    return $text
}

proc write_deck {folder text} {
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel
}

proc name_of {type w l} {
    return [format "%s_w%s_l%s" $type [string map {. p} $w] [string map {. p} $l]]
}

# steepest point of sqrt(Id) against Vgs of one typical device a geometry;
# one deck a type, because the gate sweep is shared
proc steep_deck {type} {
    global geometries drain
    set s [sign $type]
    set device [device_name $type]
    set text [deck_head "steepest point of sqrt(id), $type type" tt]
    append text "vg g 0 0\n"
    append text "vd d 0 $s$drain\n"
    set measures ""
    set index 0
    foreach {t w l role} $geometries {
        if {$t ne $type} continue
        incr index
        append text "vd$index d d$index 0\n"
        append text "x$index d$index g 0 0 $device w=$w l=$l\n"
        append measures "let slope = abs(deriv(sqrt(abs(i(vd$index)))))\n"
        append measures "meas dc at$index max_at slope\n"
        append measures "let at = abs(at$index)\n"
        append measures "echo steep $type $w $l \$&at\n"
    }
    append text ".control\n"
    append text "set num_threads=1\n"
    append text "dc vg ${s}0.5 ${s}2.0 ${s}0.005\n"
    append text $measures
    append text "quit 0\n.endc\n.end\n"
    return $text
}

# dVT and dbeta/beta of COUNT pairs from the square law through two points
# that straddle the steepest point
proc pairs_deck {type w l vg1 vg2 count seed title} {
    global drain
    set s [sign $type]
    set device [device_name $type]
    set step [format %g [expr {$vg2 - $vg1}]]
    # delvto of a pfet raises VT toward zero, so its drawn shift of |VT| is the negative
    set drawn_sign [expr {$type eq "n" ? 1000 : -1000}]
    set text [deck_head $title tt_mm]
    append text ".option seed=$seed\n"
    append text "vg g 0 0\n"
    append text "vd d 0 $s$drain\n"
    for {set k 1} {$k <= $count} {incr k} {
        append text "vda$k d da$k 0\n"
        append text "vdb$k d db$k 0\n"
        append text "xa$k da$k g 0 0 $device w=$w l=$l\n"
        append text "xb$k db$k g 0 0 $device w=$w l=$l\n"
    }
    append text ".control\n"
    append text "set num_threads=1\n"
    append text "dc vg $s$vg1 $s$vg2 $s$step\n"
    append text "if length(v(g)) <> 2\n"
    append text "  echo deck error: the gate sweep does not hold two points\n"
    append text "  quit 1\n"
    append text "end\n"
    append text "let vg1 = $vg1\n"
    append text "let vg2 = $vg2\n"
    for {set k 1} {$k <= $count} {incr k} {
        foreach side {a b} {
            append text "let s$side = sqrt(abs(i(vd$side$k)))\n"
            append text "let vt$side = (vg1 * s$side\[1\] - vg2 * s$side\[0\]) / (s$side\[1\] - s$side\[0\])\n"
            append text "let beta$side = 2 * ((s$side\[1\] - s$side\[0\]) / (vg2 - vg1))^2\n"
            append text "let drawn$side = @m.x$side$k.m$device\[delvto\]\n"
        }
        append text "let dvt = 1000 * (vta - vtb)\n"
        append text "let dbeta = 200 * (betaa - betab) / (betaa + betab)\n"
        append text "let drawn = $drawn_sign * (drawna - drawnb)\n"
        append text "let vt = (vta + vtb) / 2\n"
        append text "let beta = 1e6 * (betaa + betab) / 2\n"
        append text "echo sample $type $w $l $seed $k \$&dvt \$&dbeta \$&drawn \$&vt \$&beta\n"
    }
    append text "quit 0\n.endc\n.end\n"
    return $text
}

# dR/R of COUNT resistor pairs from the current at a fixed voltage
proc resistor_deck {w l count seed title} {
    global across
    set device [device_name r]
    set text [deck_head $title tt_mm]
    append text ".option seed=$seed\n"
    append text "vr top 0 $across\n"
    for {set k 1} {$k <= $count} {incr k} {
        append text "vra$k top ta$k 0\n"
        append text "vrb$k top tb$k 0\n"
        append text "xa$k ta$k 0 0 $device w=$w l=$l\n"
        append text "xb$k tb$k 0 0 $device w=$w l=$l\n"
    }
    append text ".control\n"
    append text "set num_threads=1\n"
    append text "op\n"
    for {set k 1} {$k <= $count} {incr k} {
        append text "let ra = $across / abs(i(vra$k))\n"
        append text "let rb = $across / abs(i(vrb$k))\n"
        append text "let dr = 200 * (ra - rb) / (ra + rb)\n"
        append text "let r = (ra + rb) / 2\n"
        append text "echo sample r $w $l $seed $k \$&dr \$&r\n"
    }
    append text "quit 0\n.endc\n.end\n"
    return $text
}

# steep lines of the ngspice output, one for each MOS geometry
proc read_steep {path} {
    global geometries
    if {![file readable $path]} {
        fail "no steepest-point output $path"
    }
    set channel [open $path]
    set found [dict create]
    foreach line [split [read $channel] \n] {
        if {![string match "steep *" $line]} continue
        if {[llength $line] != 5 || ![string is double -strict [lindex $line 4]]} {
            fail "garbled line in $path: $line"
        }
        lassign $line - type w l at
        dict set found "$type $w $l" $at
    }
    close $channel
    foreach {type w l role} $geometries {
        if {$type eq "r"} continue
        if {![dict exists $found "$type $w $l"]} {
            fail "$path holds no steepest point for $type w=$w l=$l"
        }
        set at [dict get $found "$type $w $l"]
        if {$at <= 0.5 + $::gate_offset || $at >= 2.0 - $::gate_offset} {
            fail "steepest point of $type w=$w l=$l at the sweep's end ($at V)"
        }
    }
    return $found
}

# gate points on either side of the steepest point of one geometry
proc gate_points {steep type w l} {
    global gate_offset
    set at [dict get $steep "$type $w $l"]
    return [list [format %.3f [expr {$at - $gate_offset}]] [format %.3f [expr {$at + $gate_offset}]]]
}

proc write_list {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc need_budget {name value} {
    if {![oshmatch::number $value] || $value <= 0} {
        fail "$name wants a number above 0, got '$value'"
    }
}

# the sized pairs join the list, with W (MOS) or L (resistor) on the 5 nm grid
proc add_sized {budget {ratio ""}} {
    global geometries sized_length sized_width
    need_budget BUDGET_MV $budget
    foreach type {n p} {
        if {[catch {oshmatch::size_offset -type $type -budget3s [expr {$budget / 1000.0}] -l $sized_length} w]} {
            fail $w
        }
        lappend geometries $type [format %.3f [oshmatch::snap $w]] $sized_length sized
    }
    if {$ratio eq ""} {
        return
    }
    need_budget RATIO_PCT $ratio
    if {[catch {oshmatch::size_ratio -res -width $sized_width -budget3s [expr {$ratio / 100.0}]} l]} {
        fail $l
    }
    lappend geometries r $sized_width [format %.3f [oshmatch::snap $l]] sized
}

set command [lindex $argv 0]
if {$command eq "steep" && [llength $argv] == 3} {
    lassign $argv - out budget
    add_sized $budget
    set lines {}
    foreach type {n p} {
        set folder [file join $out steep $type]
        write_deck $folder [steep_deck $type]
        lappend lines [join [list $folder steep $type] \t]
    }
    write_list [file join $out steep.tsv] $lines
    puts "decks: [llength $lines] steepest-point decks in $out"
    exit 0
}
if {$command ne "pairs" || [llength $argv] != 8} {
    fail "usage: decks.tcl steep FOLDER BUDGET_MV | decks.tcl pairs N FOLDER STEEP_OUTPUT SINGLE BUDGET_MV RATIO_PCT SERIES"
}
lassign $argv - pairs out steep_output single budget ratio series
add_sized $budget $ratio
foreach {name value} [list N $pairs SINGLE $single SERIES $series] {
    if {![string is integer -strict $value] || $value < 0} {
        fail "$name wants a count, got '$value'"
    }
}
if {$pairs < 2} {
    fail "N must be at least 2 for a sigma"
}

# one seed a deck, 1000000 series + 1000 place in the geometry list + deck,
# and 1000000 series + 900000 + deck for the single-pair decks, so runs of
# different series share no seed
set decks [expr {($pairs + $deck_pairs - 1) / $deck_pairs}]
if {$decks > 999} {
    fail "N wants at most [expr {999 * $deck_pairs}] pairs, so that each geometry keeps its own block of seeds"
}
if {[llength $geometries] / 4 > 899} {
    fail "at most 899 geometries, so that their seeds stay below those of the single-pair decks"
}
if {$single > 99999} {
    fail "SINGLE wants at most 99999 decks, got $single"
}
if {$series > 999} {
    fail "SERIES wants at most 999, got $series"
}
set steep [read_steep $steep_output]
set first [expr {1000000 * $series}]

set lines {}
set index 0
foreach {type w l role} $geometries {
    incr index
    if {$type eq "r"} {
        lassign {- -} vg1 vg2
    } else {
        lassign [gate_points $steep $type $w $l] vg1 vg2
    }
    set left $pairs
    for {set k 1} {$k <= $decks} {incr k} {
        set count [expr {min($left, $deck_pairs)}]
        set left [expr {$left - $count}]
        set seed [expr {$first + 1000 * $index + $k}]
        set name [name_of $type $w $l]_$k
        set folder [file join $out $role $name]
        set title "mismatch pairs $name, seed $seed"
        if {$type eq "r"} {
            write_deck $folder [resistor_deck $w $l $count $seed $title]
        } else {
            write_deck $folder [pairs_deck $type $w $l $vg1 $vg2 $count $seed $title]
        }
        lappend lines [join [list $folder $role $type $w $l $count $seed $vg1 $vg2] \t]
    }
}

# single-pair decks for the speed figure, one ngspice process each
lassign [lrange $geometries 0 2] type w l
lassign [gate_points $steep $type $w $l] vg1 vg2
for {set k 1} {$k <= $single} {incr k} {
    set seed [expr {$first + 900000 + $k}]
    set folder [file join $out single one_$k]
    write_deck $folder [pairs_deck $type $w $l $vg1 $vg2 1 $seed "mismatch pair, one a process, seed $seed"]
    lappend lines [join [list $folder single $type $w $l 1 $seed $vg1 $vg2] \t]
}

write_list [file join $out decks.tsv] $lines
puts "decks: [llength $lines] decks in $out"
