# unit cap_mim_m3_1 array: two rows about a common centroid, a full ring of
# dummy plates at the same pitch, the bottom plate shared, and every plate's
# top taken out by a metal4 bridge of its own

namespace eval oshmatch {
    # the kit's device generator draws units up to this size
    variable cap_widest 30.0
    # every gap between units, dummies included: two plate margins and the
    # spacing of unrelated bottom plates
    variable cap_gap [expr {[rule capm.2b] + 2 * [rule capm.3]}]
    variable cap_bridge 0.5
    variable cap_bar 0.5
    variable cap_space 0.3
    # magic extracts coupling up to its sidehalo of 8 um, through the dummy
    # frame, so the group bars and risers stay this far from every metal of
    # the bottom plate
    variable cap_halo 8.0
    # the kit's cap_mim_m3_1 at tt: 2 fF/um2 over w and l each grown by 0.15 um
    variable cap_area 2.0
    variable cap_offset 0.15
}

proc oshmatch::caparray_defaults {} {
    return [dict create w "" l "" groups "" half 0 dummies 1]
}

proc oshmatch::caparray_check {caller o} {
    variable cap_widest
    dict with o {}
    set grid "[fmt [expr {[rule grid] * 1000}]] nm grid"
    foreach name {w l} {
        set value [set $name]
        if {![number $value] || $value < [rule capm.1] - 1e-9 || $value > $cap_widest + 1e-9
                || ![on_grid $value]} {
            error "$caller: -$name [shown $value], allowed [fmt [rule capm.1]] to [fmt $cap_widest] um on the $grid"
        }
    }
    need_counts $caller groups $groups
    if {[llength $groups] > 26} {
        error "$caller: -groups holds [llength $groups] groups, allowed 2 to 26"
    }
    need_choice $caller half $half {0 1}
    need_count $caller dummies $dummies 1
    if {$half} {
        set least [expr {2 * [rule capm.1]}]
        if {$l < $least - 1e-9 || ![on_grid [expr {$l / 2.0}]]} {
            error "$caller: -l $l cannot be split into two half-units, allowed [fmt $least] to [fmt $cap_widest] um on the [fmt [expr {2000 * [rule grid]}]] nm grid"
        }
    }

    # two rows turned about the centre pair every plate with its image
    set odd [lmap count $groups {expr {$count % 2 && !$half ? $count : [continue]}}]
    if {[llength $odd]} {
        error "$caller: -groups {$groups} has [llength $odd] odd [expr {[llength $odd] == 1 ? "count" : "counts"}], which two rows about one centre cannot hold; allowed every count even, or -half 1"
    }
}

proc oshmatch::caparray_name {o} {
    dict with o {}
    set name caparray_w[tag $w]_l[tag $l]_[groups_tag $groups]
    if {$half} {
        append name _half
    }
    if {$dummies != 1} {
        append name _d$dummies
    }
    return $name
}

proc oshmatch::caparray_ports {o} {
    set ports {}
    for {set group 1} {$group <= [llength [dict get $o groups]]} {incr group} {
        lappend ports [group_letter $group]
    }
    return [concat $ports BOT VSUB]
}

# elements of each group, the size of one element
proc oshmatch::caparray_elements {o} {
    set split [expr {[dict get $o half] ? 2 : 1}]
    return [list [lmap count [dict get $o groups] {expr {$count * $split}}] \
        [dict get $o w] [expr {[dict get $o l] / double($split)}]]
}

# the two active rows, lowest first, each the group of every plate left to
# right; the upper row is the lower one turned about the centre
proc oshmatch::caparray_rows {o} {
    set counts [lindex [caparray_elements $o] 0]
    set lower [spread_sequence [lmap count $counts {expr {$count / 2}}]]
    return [list $lower [lreverse $lower]]
}

# unit grid, dummies included: pitch, counts of columns and rows, and the
# first active column and row
proc oshmatch::caparray_grid {o} {
    variable cap_gap
    lassign [caparray_elements $o] - ew el
    set rows [caparray_rows $o]
    set n [dict get $o dummies]
    return [dict create px [expr {$ew + $cap_gap}] py [expr {$el + $cap_gap}] \
        columns [expr {[llength [lindex $rows 0]] + 2 * $n}] rows [expr {[llength $rows] + 2 * $n}] \
        first $n active $rows ew $ew el $el]
}

# inset of the top plate contact in a plate whose shorter side is m: the
# least near 1 um, up to 1 um on large units, so that the fringe of the
# top metal lands mostly on its own plate
proc oshmatch::cap_inset {m} {
    set inset [expr {[rule capm.4] - [rule via3.4] + ($m - [rule capm.1]) / 4.0}]
    return [snap [expr {min(1.0, max([rule capm.4] - [rule via3.4], $inset))}]]
}

# one plate with its contact and top metal; returns the top metal box
proc oshmatch::cap_plate {x y ew el} {
    set inset [cap_inset [expr {min($ew, $el)}]]
    set grow [expr {[rule via3.5] - [rule via3.4]}]
    set x0 [expr {$x + $inset}]
    set y0 [expr {$y + $inset}]
    set x1 [expr {$x + $ew - $inset}]
    set y1 [expr {$y + $el - $inset}]
    rect mimcap $x $y [expr {$x + $ew}] [expr {$y + $el}]
    set box [list [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]]
    rect metal4 {*}$box
    rect mimcc $x0 $y0 $x1 $y1
    return $box
}

proc oshmatch::via3 {x y} {
    set x [snap $x]
    set y [snap $y]
    set half [expr {([rule via3.1] + 2 * [rule via3.4]) / 2.0}]
    rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# every plate of the grid, lowest row first, left to right: {column row
# group dx dy}, group 0 for a dummy. An active plate's bridge leaves by side
# dy and turns to side dx in the gap: the upper row leaves upwards and the
# left half turns left. A dummy's top metal leaves by side dy, away from the
# array's centre line, and its dx is 0
proc oshmatch::caparray_plates {o} {
    set grid [caparray_grid $o]
    dict with grid {}
    set count [llength [lindex $active 0]]
    set plates {}
    for {set r 0} {$r < $rows} {incr r} {
        set row [lindex $active [expr {$r - $first}]]
        for {set c 0} {$c < $columns} {incr c} {
            set k [expr {$c - $first}]
            if {$r < $first || $r - $first >= [llength $active] || $k < 0 || $k >= $count} {
                lappend plates [list $c $r 0 0 [expr {$r > $first ? 1 : -1}]]
                continue
            }
            set dy [expr {$r > $first ? 1 : -1}]
            set dx [expr {2 * $k < $count - 1 ? -1 : 1}]
            lappend plates [list $c $r [lindex $row $k] $dx $dy]
        }
    }
    return $plates
}

# centre of every active plate, {group x y}
proc oshmatch::caparray_centres {o} {
    set grid [caparray_grid $o]
    dict with grid {}
    set centres {}
    foreach plate [caparray_plates $o] {
        lassign $plate c r group
        if {$group} {
            lappend centres [list $group [expr {$c * $px + $ew / 2.0}] [expr {$r * $py + $el / 2.0}]]
        }
    }
    return $centres
}

proc oshmatch::caparray {args} {
    variable cap_gap
    variable cap_bridge
    variable cap_bar
    variable cap_space
    variable cap_halo
    variable ring_width
    variable ring_pitch
    set o [options caparray [caparray_defaults] $args]
    caparray_check caparray $o
    set name [caparray_name $o]
    set grid [caparray_grid $o]
    dict with grid {}
    set groups [llength [dict get $o groups]]
    set margin [rule capm.3]
    set half_gap [expr {$cap_gap / 2.0}]
    set wide [expr {$cap_bridge / 2.0}]

    # corners of the plate grid and of the active plates
    set X0 [expr {-$cap_gap}]
    set Y0 [expr {-$cap_gap}]
    set X1 [expr {($columns - 1) * $px + $ew + $cap_gap}]
    set Y1 [expr {($rows - 1) * $py + $el + $cap_gap}]
    set a_rows [llength $active]
    set a_columns [llength [lindex $active 0]]
    set ax0 [expr {$first * $px}]
    set ay0 [expr {$first * $py}]
    set ax1 [expr {($first + $a_columns - 1) * $px + $ew}]
    set ay1 [expr {($first + $a_rows - 1) * $py + $el}]
    set ymid [expr {($ay0 + $ay1) / 2.0}]
    set keep [rule capm.11]

    cell_open $name

    # shared bottom plate: an island a plate, the rows joined across the gap
    # between them
    for {set r 0} {$r < $a_rows} {incr r} {
        for {set c 0} {$c < $a_columns} {incr c} {
            set x [expr {($first + $c) * $px}]
            set y [expr {($first + $r) * $py}]
            rect metal3 [expr {$x - $margin}] [expr {$y - $margin}] [expr {$x + $ew + $margin}] [expr {$y + $el + $margin}]
        }
    }
    rect metal3 [expr {$ax0 - $margin}] [expr {$ay0 + $el}] [expr {$ax1 + $margin}] [expr {$ay0 + $py}]

    # pin line of the bottom plate on metal2 at the centre line. Both ends
    # pass the gap beside the end column, so that both end columns see the
    # same, and the right one stops under the frame
    set gap_left [expr {$ax0 + $ew + $half_gap}]
    set gap_right [expr {$ax1 - $ew - $half_gap}]
    via2 $gap_left $ymid
    via2 $gap_right $ymid
    set pin_x0 [expr {$X0 - 1.0}]
    set pin_x1 [expr {$ax1 + $keep + $cap_bridge}]
    rect metal2 $pin_x0 [expr {$ymid - $wide}] $pin_x1 [expr {$ymid + $wide}]

    # dummy frame: one metal3 plate under every dummy and their gaps, kept
    # off the active plates by the bottom plate spacing
    set fx0 [expr {$ax0 - $keep}]
    set fy0 [expr {$ay0 - $keep}]
    set fx1 [expr {$ax1 + $keep}]
    set fy1 [expr {$ay1 + $keep}]
    rect metal3 $X0 $Y0 $fx0 $Y1
    rect metal3 $fx1 $Y0 $X1 $Y1
    rect metal3 $fx0 $Y0 $fx1 $fy0
    rect metal3 $fx0 $fy1 $fx1 $Y1

    # plates: every dummy's top metal goes off the array's side to a via3
    # on the frame in the gap beyond it
    foreach plate [caparray_plates $o] {
        lassign $plate c r group dx dy
        set x [expr {$c * $px}]
        set y [expr {$r * $py}]
        set box [cap_plate $x $y $ew $el]
        if {$group} {
            continue
        }
        set xc [expr {$x + $ew / 2.0}]
        if {$dy > 0} {
            rect metal4 [expr {$xc - $wide}] [lindex $box 3] [expr {$xc + $wide}] [expr {$y + $el + $half_gap + $wide}]
            via3 $xc [expr {$y + $el + $half_gap}]
        } else {
            rect metal4 [expr {$xc - $wide}] [expr {$y - $half_gap - $wide}] [expr {$xc + $wide}] [lindex $box 1]
            via3 $xc [expr {$y - $half_gap}]
        }
    }

    # group bars beyond the frame, group 1 nearest, above for the upper row
    # and below for the lower one, and each group's riser at the right, with
    # a VSUB shield between neighbours
    set shield $cap_bar
    set step [expr {2 * ($cap_bar + $cap_space)}]
    set riser_x0 [expr {max($X1 + $cap_space, $pin_x1 + $cap_halo)}]
    set above [expr {max($Y1 + [rule met3.3d], $ay1 + $margin + $cap_halo)}]
    set below [expr {min($Y0 - [rule met3.3d], $ay0 - $margin - $cap_halo)}]
    set apart [expr {$cap_bar + $cap_space}]
    for {set group 1} {$group <= $groups} {incr group} {
        set top($group) [expr {$above + ($group - 1) * $step + $cap_bar / 2.0}]
        set bottom($group) [expr {$below - ($group - 1) * $step - $cap_bar / 2.0}]
        set riser($group) [expr {$riser_x0 + ($group - 1) * $step + $cap_bar / 2.0}]
    }
    set lowest [expr {$bottom($groups) - $cap_bar / 2.0}]
    set highest [expr {$top($groups) + $cap_bar / 2.0}]

    # bridges: out of the plate, along the gap and off the array between
    # the dummies to the group's bar
    set reach [dict create]
    foreach plate [caparray_plates $o] {
        lassign $plate c r group dx dy
        if {!$group} {
            continue
        }
        set x [expr {$c * $px}]
        set y [expr {$r * $py}]
        set xc [expr {$x + $ew / 2.0}]
        set xg [expr {$dx < 0 ? $x - $half_gap : $x + $ew + $half_gap}]
        if {$dy > 0} {
            set yg [expr {$y + $el + $half_gap}]
            set bar $top($group)
        } else {
            set yg [expr {$y - $half_gap}]
            set bar $bottom($group)
        }
        set face [expr {$y + $el / 2.0}]
        rect metal4 [expr {$xc - $wide}] [expr {min($face, $yg)}] [expr {$xc + $wide}] [expr {max($face, $yg)}]
        rect metal4 [expr {min($xc, $xg) - $wide}] [expr {$yg - $wide}] [expr {max($xc, $xg) + $wide}] [expr {$yg + $wide}]
        rect metal4 [expr {$xg - $wide}] [expr {min($yg, $bar) - $wide}] [expr {$xg + $wide}] [expr {max($yg, $bar) + $wide}]
        via3 $xg $bar
        dict lappend reach $group,$dy $xg
    }
    set bar_x0 [tcl::mathfunc::min {*}[lmap key [dict keys $reach] {tcl::mathfunc::min {*}[dict get $reach $key]}]]
    set bar_x0 [expr {$bar_x0 - $wide}]
    for {set group 1} {$group <= $groups} {incr group} {
        foreach side {1 -1} {
            set y [expr {$side > 0 ? $top($group) : $bottom($group)}]
            set xs [dict get $reach $group,$side]
            rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - $wide}] [expr {$y - $cap_bar / 2.0}] \
                [expr {$riser($group) + $cap_bar / 2.0}] [expr {$y + $cap_bar / 2.0}]
            via3 $riser($group) $y
        }
        rect metal4 [expr {$riser($group) - $cap_bar / 2.0}] [expr {$bottom($group) - $cap_bar / 2.0}] \
            [expr {$riser($group) + $cap_bar / 2.0}] [expr {$top($group) + $cap_bar / 2.0}]
    }

    # the ring around it all. The frame and the bar shields reach its right
    # side through via stacks, and the frame covers the pin line's end
    set right [expr {$riser($groups) + $cap_bar / 2.0 + $cap_space}]
    set inner [list [expr {$pin_x0 - $cap_space}] [expr {$lowest - $cap_space}] \
        [expr {max($right, $pin_x1 + $cap_space)}] [expr {$highest + $cap_space}]]
    lassign $inner ix0 iy0 ix1 iy1
    lassign [guard ptap $inner $ring_width $ring_pitch] RX0 RY0 RX1 RY1
    set ring_x [expr {($ix1 + $RX1) / 2.0}]
    rect metal3 $X1 $Y0 [expr {$RX1 - 0.06}] $Y1
    set stacks [list [expr {($Y0 + $fy0) / 2.0}] [expr {($fy1 + $Y1) / 2.0}]]

    # shields: metal3 between the bars out to the ring, metal4 between the
    # risers down onto them
    for {set group 1} {$group < $groups} {incr group} {
        set ya [expr {$bottom($group) - $apart}]
        set yb [expr {$top($group) + $apart}]
        foreach y [list $ya $yb] {
            rect metal3 $bar_x0 [expr {$y - $shield / 2.0}] [expr {$RX1 - 0.06}] [expr {$y + $shield / 2.0}]
            lappend stacks $y
        }
        set x [expr {$riser($group) + $apart}]
        rect metal4 [expr {$x - $shield / 2.0}] [expr {$ya - $shield / 2.0}] [expr {$x + $shield / 2.0}] [expr {$yb + $shield / 2.0}]
        via3 $x $ya
        via3 $x $yb
    }
    foreach y $stacks {
        rect metal2 [expr {$ix1 - 0.6}] [expr {$y - 0.25}] [expr {$RX1 - 0.03}] [expr {$y + 0.25}]
        via2 [expr {$ix1 - 0.35}] $y
        via1 $ring_x $y
    }

    set index 1
    for {set group 1} {$group <= $groups} {incr group} {
        set x $riser($group)
        set y [expr {$top($group)}]
        port [group_letter $group] metal4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $index
        incr index
    }
    port BOT metal2 $pin_x0 [expr {$ymid - $wide}] [expr {$pin_x0 + 0.2}] [expr {$ymid + $wide}] $index
    port VSUB metal1 $RX0 $RY0 $RX1 $iy0 [incr index]
    cell_write $name
    write_text [file join $::oshmatch::build spice $name.spice] [netlist_caparray $name $o]
    set matched {}
    foreach port [lrange [caparray_ports $o] 0 end-2] {
        lappend matched $port [list $port]
    }
    write_text [file join $::oshmatch::build roles $name.tcl] [roles_text $name $matched VSUB top]
    return $name
}
