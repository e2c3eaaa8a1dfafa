# ratioed current mirror: fingers two to a diffusion island about a shared
# source, every group interdigitated about one centroid in every row

proc oshmatch::mirror_defaults {} {
    return [dict create type "" w "" l "" ratio "" rows 1 dummies 1 body ring]
}

proc oshmatch::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc oshmatch::mirror_check {caller o} {
    dict with o {}
    need_choice $caller type $type {n p}
    need_size $caller w $w [rule difftap.2]
    need_size $caller l $l [rule poly.13]
    need_counts $caller ratio $ratio
    need_count $caller rows $rows 1
    need_count $caller dummies $dummies 1
    if {$type eq "n"} {
        need_choice $caller body $body {ring}
    } else {
        need_choice $caller body $body {ring source}
    }

    # every row holds the same count of each group
    set common 0
    foreach count $ratio {
        set common [gcd $common $count]
    }
    if {$common % $rows} {
        set divisors {}
        for {set k 1} {$k <= $common} {incr k} {
            if {$common % $k == 0} {
                lappend divisors $k
            }
        }
        error "$caller: -rows $rows cannot hold an equal share of every count of -ratio {$ratio}, allowed [join $divisors {, }]"
    }
    if {[lindex [mirror_split $o] 2]} {
        set least [expr {2 * [rule difftap.2]}]
        if {$w < $least - 1e-9 || ![on_grid [expr {$w / 2.0}]]} {
            error "$caller: -w $w cannot be split into two fingers for the odd counts of -ratio {$ratio}, allowed [fmt $least] um or more on the [fmt [expr {2000 * [rule grid]}]] nm grid"
        }
    }
}

# counts of each group in one row, the finger width, and 1 where every
# finger is split in two at half width so that every count is even
proc oshmatch::mirror_split {o} {
    dict with o {}
    set counts [lmap count $ratio {expr {$count / $rows}}]
    foreach count $counts {
        if {$count % 2} {
            return [list [lmap count $counts {expr {2 * $count}}] [expr {$w / 2.0}] 1]
        }
    }
    return [list $counts $w 0]
}

proc oshmatch::mirror_name {o} {
    dict with o {}
    set name mirror_${type}_w[tag $w]_l[tag $l]_r[join $ratio x]
    if {$rows != 1} {
        append name _rows$rows
    }
    if {$dummies != 1} {
        append name _d$dummies
    }
    if {[lindex [mirror_split $o] 2]} {
        append name _half
    }
    if {$body eq "source"} {
        append name _bs
    }
    return $name
}

proc oshmatch::mirror_ports {o} {
    set ports G
    for {set k 2} {$k <= [llength [dict get $o ratio]]} {incr k} {
        lappend ports D$k
    }
    lappend ports S
    set ring [pair_ring_net $o]
    if {$ring ne "S"} {
        lappend ports $ring
    }
    return $ports
}

# group letters A B C .. for 1 2 3 ..
proc oshmatch::group_letter {group} {
    return [format %c [expr {64 + $group}]]
}

# groups of one row left to right: the left half spreads each group evenly,
# taking at each place the group furthest behind its share, the group of odd
# count (one at most) takes the middle, and the right half is the mirror
# image. With inner, groups of one element a side stand next to the middle
# instead, so that their two elements lie close together
proc oshmatch::centred_sequence {counts {inner 0}} {
    set half [lmap count $counts {expr {$count / 2}}]
    set close {}
    if {$inner} {
        set group 0
        foreach share $half {
            incr group
            if {$share == 1} {
                lappend close $group
            }
        }
        set half [lmap share $half {expr {$share == 1 ? 0 : $share}}]
    }
    set middle {}
    set group 0
    foreach count $counts {
        incr group
        if {$count % 2} {
            lappend middle $group
        }
    }
    if {[llength $middle] > 1} {
        error "centred_sequence: counts $counts have more than one odd count"
    }
    set left [concat [spread_sequence $half] $close]
    return [concat $left $middle [lreverse $left]]
}

# each group spread evenly along a row: at each place the group furthest
# behind its share
proc oshmatch::spread_sequence {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set placed [lrepeat [llength $counts] 0]
    set sequence {}
    for {set k 1} {$k <= $total} {incr k} {
        set best -1
        set lag 0
        set group 0
        foreach share $counts done $placed {
            incr group
            set behind [expr {$share * $k - $done * $total}]
            if {$done < $share && ($best < 0 || $behind > $lag)} {
                set best $group
                set lag $behind
            }
        }
        lappend sequence $best
        lset placed $best-1 [expr {[lindex $placed $best-1] + 1}]
    }
    return $sequence
}

# the groups of an array in a cell name: a8b4c2 for {8 4 2}
proc oshmatch::groups_tag {groups} {
    set tag ""
    set group 0
    foreach count $groups {
        incr group
        append tag [string tolower [group_letter $group]]$count
    }
    return $tag
}

# rows of islands, lowest first, each {gate nets} {strip nets}: a dummy island
# at each end and between them the groups two fingers to an island, drain
# S drain. Every row is the same, and D1 is the reference drain, joined to G
proc oshmatch::mirror_rows {o} {
    dict with o {}
    set ring [pair_ring_net $o]
    set end [list [lrepeat $dummies $ring] [lrepeat [expr {$dummies + 1}] $ring]]
    set islands [list $end]
    foreach {left right} [centred_sequence [lindex [mirror_split $o] 0]] {
        lappend islands [list {G G} [list D$left S D$right]]
    }
    lappend islands $end
    return [lrepeat $rows $islands]
}

# letter map of one row: a gap between islands, d for a dummy finger
proc oshmatch::mirror_map {o} {
    set ring [pair_ring_net $o]
    set words {}
    foreach island [lindex [mirror_rows $o] 0] {
        lassign $island gates strips
        if {[lindex $gates 0] eq $ring} {
            lappend words [string repeat d [llength $gates]]
        } else {
            lappend words [group_letter [string range [lindex $strips 0] 1 end]][group_letter [string range [lindex $strips 2] 1 end]]
        }
    }
    return [join $words]
}

# bands of buses and rows, bottom to top. Even rows are flipped (gate
# contacts below), so rows 0 and 1 face one band of source and drain buses and
# rows 1 and 2 one band of gate buses. Returns the row y and flip of each row,
# each band {side buses} with side G or D and buses {net y ..}, and the inner
# height of the ring
proc oshmatch::mirror_frame {o} {
    variable bus_width
    variable bus_space
    set rows [dict get $o rows]
    set fw [lindex [mirror_split $o] 1]
    set pitch [expr {$bus_width + $bus_space}]
    set drains S
    for {set k 1} {$k <= [llength [dict get $o ratio]]} {incr k} {
        lappend drains D$k
    }
    set y 0.0
    set bands {}
    set placed {}
    for {set r 0} {$r <= $rows} {incr r} {
        # the band below row r: gate buses under a flipped row
        set side [expr {$r % 2 ? "D" : "G"}]
        set nets [expr {$side eq "G" ? "G" : $drains}]
        set buses {}
        set k 0
        foreach net $nets {
            lappend buses $net [expr {$y + $bus_space + $bus_width / 2.0 + $k * $pitch}]
            incr k
        }
        lappend bands [list $side $buses]
        set y [expr {$y + $bus_space + [llength $nets] * $pitch}]
        if {$r == $rows} {
            break
        }
        set flip [expr {$r % 2 == 0}]
        set y0 [expr {$flip ? $y + [gate_head] : $y}]
        lappend placed [list $y0 $flip]
        set y [expr {$y0 + $fw + ($flip ? 0 : [gate_head])}]
    }
    return [dict create rows $placed bands $bands height $y]
}

# every gate of a mirror as {group x y sa sb}, group 0 for a dummy: x at the
# gate's middle, y at the middle of its diffusion, sa and sb from the gate
# edges to the island ends
proc oshmatch::mirror_gates {o} {
    set l [dict get $o l]
    set fw [lindex [mirror_split $o] 1]
    set ring [pair_ring_net $o]
    set gates {}
    foreach islands [mirror_rows $o] place [dict get [mirror_frame $o] rows] {
        set y [expr {[lindex $place 0] + $fw / 2.0}]
        foreach island $islands x0 [island_edges $islands $l] {
            lassign $island nets strips
            set width [row_width [llength $nets] $l]
            set k 0
            foreach net $nets {
                set left [expr {$x0 + [end_strip] + $k * ($l + [inner_strip])}]
                set group [expr {$net eq $ring ? 0 : [string range [lindex $strips [expr {2 * $k}]] 1 end]}]
                lappend gates [list $group [expr {$left + $l / 2.0}] $y [expr {$left - $x0}] [expr {$x0 + $width - $left - $l}]]
                incr k
            }
        }
    }
    return $gates
}

proc oshmatch::mirror {args} {
    variable ring_width
    variable ring_pitch
    variable bus_width
    variable bus_space
    set o [options mirror [mirror_defaults] $args]
    mirror_check mirror $o
    dict with o {}
    set name [mirror_name $o]
    set ring [pair_ring_net $o]
    set fw [lindex [mirror_split $o] 1]
    set frame [mirror_frame $o]
    set bands [dict get $frame bands]
    set half [expr {$bus_width / 2.0}]
    set half_via [expr {[via1_size] / 2.0}]

    cell_open $name
    set drawn {}
    foreach islands [mirror_rows $o] place [dict get $frame rows] {
        lassign $place y0 flip
        set placed {}
        foreach island $islands x [island_edges $islands $l] {
            lappend placed [list $island [mos_row $type $fw $l [lindex $island 0] $x $y0 $flip]]
        }
        lappend drawn $placed
    }
    set x0 0.0
    set x1 [lindex [dict get [lindex $drawn 0 end 1] box] 2]
    set middle [snap [expr {($x0 + $x1) / 2.0}]]

    # one ring around every row and band
    set clear [rule difftap.15b]
    set inner [list [expr {$x0 - $clear}] 0.0 [expr {$x1 + $clear}] [dict get $frame height]]
    lassign $inner ix0 iy0 ix1 iy1
    lassign [guard [expr {$type eq "n" ? "ptap" : "nwell"}] $inner $ring_width $ring_pitch] X0 Y0 X1 Y1

    # with more than one band of drain buses, S and the outputs are joined by
    # metal3 columns outside the ring, mirrored left and right
    set straps [dict create]
    set drain_bands [lmap band $bands {expr {[lindex $band 0] eq "D" ? $band : [continue]}}]
    if {[llength $drain_bands] > 1} {
        set step [expr {$bus_width + $bus_space}]
        set first [expr {$bus_space + $half}]
        set nets [lmap net [dict keys [lindex $drain_bands 0 1]] {expr {$net eq "D1" ? [continue] : $net}}]
        set k 0
        foreach net $nets {
            dict set straps $net [list [expr {$X0 - $first - $k * $step}] [expr {$X1 + $first + $k * $step}]]
            incr k
        }
    }
    foreach band $bands {
        dict for {net y} [lindex $band 1] {
            set left $X0
            set right $X1
            if {[dict exists $straps $net]} {
                lassign [dict get $straps $net] left right
                set left [expr {$left - $half}]
                set right [expr {$right + $half}]
            }
            rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
        }
    }
    dict for {net columns} $straps {
        set ys [lmap band $drain_bands {dict get [lindex $band 1] $net}]
        foreach x $columns {
            rect metal3 [expr {$x - $half}] [expr {[lindex $ys 0] - $half}] [expr {$x + $half}] [expr {[lindex $ys end] + $half}]
            foreach y $ys {
                via2 $x $y
            }
        }
    }

    # the diode: one metal3 strap at the middle joins every G and D1 bus, so
    # that no current flows along a gate bus
    set joined {}
    foreach band $bands {
        dict for {net y} [lindex $band 1] {
            if {$net in {G D1}} {
                lappend joined $y
                via2 $middle $y
            }
        }
    }
    set joined [lsort -real $joined]
    rect metal3 [expr {$middle - $half}] [expr {[lindex $joined 0] - $half}] [expr {$middle + $half}] [expr {[lindex $joined end] + $half}]

    # drops run from the row to the far edge of the far bus of their band
    set r -1
    foreach placed $drawn place [dict get $frame rows] {
        incr r
        set flip [lindex $place 1]
        set gate_band [lindex $bands [expr {$flip ? $r : $r + 1}] 1]
        set drain_band [lindex $bands [expr {$flip ? $r + 1 : $r}] 1]
        set gate_y [dict get $gate_band G]
        set gate_end [expr {$flip ? $gate_y - $half : $gate_y + $half}]
        set ys [dict values $drain_band]
        set strip_end [expr {$flip ? [lindex $ys end] + $half : [lindex $ys 0] - $half}]
        foreach item $placed {
            lassign $item island row
            lassign $island gates strips
            lassign [dict get $row box] - ry0 - ry1
            lassign [dict get $row pads] pad_low pad_high
            set xs [dict get $row strips]
            set gate_xs [dict get $row gates]
            if {[lindex $gates 0] ne $ring} {
                foreach x $xs net $strips {
                    drop $x [expr {$flip ? $ry1 : $ry0}] [dict get $drain_band $net] $strip_end
                }
                foreach x $gate_xs {
                    drop $x [expr {$flip ? $pad_high : $pad_low}] $gate_y $gate_end
                }
                continue
            }

            # a dummy island joins the near side of the ring with one metal1
            # bar over its strips, along the diffusion edge away from the gate
            # contacts, and one over its gate contacts
            set edge [expr {$flip ? $ry1 - [via1_size] : $ry0}]
            if {[lindex $xs 0] < $middle} {
                rect metal1 $ix0 $edge [expr {[lindex $xs end] + $half_via}] [expr {$edge + [via1_size]}]
                rect metal1 $ix0 $pad_low [expr {[lindex $gate_xs end] + $half_via}] $pad_high
            } else {
                rect metal1 [expr {[lindex $xs 0] - $half_via}] $edge $ix1 [expr {$edge + [via1_size]}]
                rect metal1 [expr {[lindex $gate_xs 0] - $half_via}] $pad_low $ix1 $pad_high
            }
        }
    }

    if {$ring eq "S"} {
        foreach band $drain_bands {
            foreach x [list [expr {$X0 + $ring_width / 2.0}] [expr {$X1 - $ring_width / 2.0}]] {
                via1 $x [dict get [lindex $band 1] S]
            }
        }
    }

    # ports at the middle of the lowest drain band, G on the strap beside
    # the via of the lowest gate bus
    set buses [lindex $drain_bands 0 1]
    set index 1
    foreach net [mirror_ports $o] {
        if {$net eq "G"} {
            set y [expr {[dict get [lindex $bands 0 1] G] + $bus_width}]
            port G metal3 [expr {$middle - 0.1}] [expr {$y - 0.1}] [expr {$middle + 0.1}] [expr {$y + 0.1}] $index
        } elseif {[dict exists $buses $net]} {
            set y [dict get $buses $net]
            port $net metal2 [expr {$middle - 0.1}] [expr {$y - 0.1}] [expr {$middle + 0.1}] [expr {$y + 0.1}] $index
        } else {
            port $net metal1 $X0 $Y0 $X1 $iy0 $index
        }
        incr index
    }
    cell_write $name
    write_text [file join $::oshmatch::build spice $name.spice] [netlist_mirror $name $o]
    set matched {}
    for {set k 1} {$k <= [llength $ratio]} {incr k} {
        lappend matched [group_letter $k] [expr {$k == 1 ? "G" : "D$k"}]
    }
    write_text [file join $::oshmatch::build roles $name.tcl] [roles_text $name $matched $ring drain]
    return $name
}
