# unit res_high_po array: elements side by side in rows, groups centred on
# the middle of every row, dummies at both row ends, series links on metal2
# tracks above and below the rows (planned in gen/reswiring.tcl)

namespace eval oshmatch {
    variable res_widths {0.69 1.41 2.85 5.73}
    # magic reports the body and 0.08 um into each head as the kit's l
    variable res_head_extra 0.16
    variable res_gap 0.6
    variable link_width 0.8
    variable res_widest 16.0
    variable track_space 0.3
    # the shortest l draws a body of 0.35 um, the least that magic's
    # poly.1a check takes in either direction; room to the tap ring, where
    # poly.9 asks 0.48
    variable res_min_l 0.51
    variable res_clear 0.6
    # vias and contacts stand this far inside their metal, a pin or a tap
    # stub runs on past its head to hold the label, and the mcon of a head
    # fills a band this deep along its outer end
    variable res_inset 0.06
    variable res_stub 0.6
    variable res_contact 0.5
}

# 0 to count - 1
proc oshmatch::indices {count} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list $k
    }
    return $list
}

proc oshmatch::resarray_defaults {} {
    return [dict create width "" l "" groups "" wiring separate half 0 rows 1 dummies 1]
}

# the poly contact head: the licon slot and li around it
proc oshmatch::res_head {} {
    return [expr {[rule licon.1c] + 2 * [rule li.5]}]
}

proc oshmatch::resarray_check {caller o} {
    variable res_widths
    dict with o {}
    if {![number $width] || [lsearch -exact [lmap w $res_widths {expr {abs($w - $width) < 1e-9}}] 1] < 0} {
        error "$caller: -width [shown $width], allowed [join $res_widths {, }]"
    }
    need_size $caller l $l $::oshmatch::res_min_l
    need_counts $caller groups $groups
    need_choice $caller wiring $wiring {separate chain}
    need_choice $caller half $half {0 1}
    need_count $caller rows $rows 1
    need_count $caller dummies $dummies 1
    if {$half} {
        set least [expr {2 * $::oshmatch::res_min_l}]
        if {$l < $least - 1e-9 || ![on_grid [expr {$l / 2.0}]]} {
            error "$caller: -l $l cannot be split into two half-units, allowed [fmt $least] um or more on the [fmt [expr {2000 * [rule grid]}]] nm grid"
        }
    }

    # every row holds the same count of each group, with one odd count at most
    set fits {}
    foreach r {1 2} {
        if {[resarray_fits $o $r] eq ""} {
            lappend fits $r
        }
    }
    set why [resarray_fits $o $rows]
    if {$why eq ""} {
        resarray_check_wiring $caller $o
        return
    }
    if {$rows == 1 && !$half} {
        error "$caller: -half 0 $why, allowed 1"
    }
    error "$caller: -rows $rows $why, allowed [expr {[llength $fits] ? [join $fits {, }] : "none with -half $half"}]"
}

# why a count of rows cannot hold the groups, or nothing
proc oshmatch::resarray_fits {o count} {
    set groups [dict get $o groups]
    set half [dict get $o half]
    if {$count > 2} {
        return "is more than two rows, whose links would cross"
    }
    set odd 0
    foreach units $groups {
        set elements [expr {$units * ($half ? 2 : 1)}]
        if {$elements % $count} {
            return "cannot share every group of -groups {$groups} equally"
        }
        incr odd [expr {($elements / $count) % 2}]
    }
    if {$odd > 1} {
        return "leaves $odd groups of -groups {$groups} with an odd count in a row, which cannot share its middle"
    }
    if {$odd && $count == 2 && [dict get $o wiring] eq "chain"} {
        return "leaves an odd count in a row, so a chain cannot pass between the rows"
    }
    return ""
}

proc oshmatch::resarray_name {o} {
    dict with o {}
    set name resarray_w[tag $width]_l[tag $l]_[groups_tag $groups]
    if {$wiring eq "chain"} {
        append name _chain
    }
    if {$half} {
        append name _half
    }
    if {$rows != 1} {
        append name _rows$rows
    }
    if {$dummies != 1} {
        append name _d$dummies
    }
    return $name
}

proc oshmatch::res_model {o} {
    return sky130_fd_pr__res_high_po_[tag [dict get $o width]]
}

# the kit's l of one element: a unit, or half of one
proc oshmatch::res_element_l {o} {
    return [expr {[dict get $o l] / ([dict get $o half] ? 2.0 : 1.0)}]
}

# hand ohms of one element at tt and 27 C
proc oshmatch::res_element_ohms {w l} {
    return [expr {325.0 * ($l + 0.247) / ($w - 0.001) + 345.8312 / ($w - 0.001 + 0.1558)}]
}

# groups of every element of one row, 0 for a dummy
proc oshmatch::resarray_row {o} {
    dict with o {}
    set counts [lmap count $groups {expr {$count * ($half ? 2 : 1) / $rows}}]
    return [concat [lrepeat $dummies 0] [centred_sequence $counts 1] [lrepeat $dummies 0]]
}

# tap pins of a chain, each named by the units below it
proc oshmatch::resarray_taps {o} {
    set below [tcl::mathop::+ {*}[dict get $o groups]]
    set taps {}
    foreach count [lrange [dict get $o groups] 0 end-1] {
        set below [expr {$below - $count}]
        lappend taps T$below
    }
    return $taps
}

proc oshmatch::resarray_ports {o} {
    if {[dict get $o wiring] eq "chain"} {
        return [concat TOP [resarray_taps $o] BOT VSUB]
    }
    set ports {}
    for {set group 1} {$group <= [llength [dict get $o groups]]} {incr group} {
        lappend ports [group_letter $group]1 [group_letter $group]2
    }
    return [concat $ports VSUB]
}

# every element as {group x y}, at the middle of its body
proc oshmatch::resarray_centres {o} {
    set layout [resarray_layout $o]
    set centres {}
    foreach y [dict get $layout row_y] {
        set index 0
        foreach group [resarray_row $o] {
            lappend centres [list $group \
                [expr {$index * [dict get $layout pitch] + [dict get $o width] / 2.0}] \
                [expr {$y + [dict get $layout head] + [dict get $layout body] / 2.0}]]
            incr index
        }
    }
    return $centres
}

# a metal1 column of the full head width from a head to the via band of a
# track, with the via in it
proc oshmatch::res_column {x0 x1 face edge side} {
    variable link_width
    set inset $::oshmatch::res_inset
    set far [expr {$edge + $side * $link_width}]
    rect metal1 $x0 [expr {min($face, $far)}] $x1 [expr {max($face, $far)}]
    via_band via1 $x0 $x1 $edge $side
}

# a via of the given layer across x0 to x1 in the via band of a track
proc oshmatch::via_band {layer x0 x1 edge side} {
    variable link_width
    set inset $::oshmatch::res_inset
    set near [expr {$edge + $side * $inset}]
    set far [expr {$edge + $side * ($link_width - $inset)}]
    rect $layer [expr {$x0 + $inset}] [expr {min($near, $far)}] [expr {$x1 - $inset}] [expr {max($near, $far)}]
}

proc oshmatch::resarray {args} {
    variable ring_width
    variable ring_pitch
    variable link_width
    set o [options resarray [resarray_defaults] $args]
    resarray_check resarray $o
    set name [resarray_name $o]
    set layout [resarray_layout $o]
    set w [dict get $o width]
    set rows [dict get $o rows]
    set pitch [dict get $layout pitch]
    set head [dict get $layout head]
    set body [dict get $layout body]
    set row_y [dict get $layout row_y]
    set track_y [dict get $layout track_y]
    set inset $::oshmatch::res_inset
    set contact $::oshmatch::res_contact

    cell_open $name
    set row [resarray_row $o]
    foreach y $row_y {
        set index 0
        foreach group $row {
            set x0 [expr {$index * $pitch}]
            set x1 [expr {$x0 + $w}]
            set top [expr {$y + $head + $body}]
            rect xhrpoly $x0 [expr {$y + $head}] $x1 $top
            # mcon only along the outer end of each head: magic's resistance
            # extraction then gives both heads of an element one value
            set cuts [list [list [expr {$y + $inset}] [expr {$y + $contact}]] \
                [list [expr {$top + $head - $contact}] [expr {$top + $head - $inset}]]]
            foreach ya [list $y $top] cut $cuts {
                set yb [expr {$ya + $head}]
                rect xpc $x0 $ya $x1 $yb
                rect locali $x0 $ya $x1 $yb
                rect viali [expr {$x0 + $inset}] [lindex $cut 0] [expr {$x1 - $inset}] [lindex $cut 1]
                rect metal1 $x0 $ya $x1 $yb
            }
            incr index
        }
    }

    # one ring around the rows and bands
    set clear $::oshmatch::res_clear
    set span [dict get $layout span]
    set inner [list [expr {-$clear}] 0.0 [expr {$span + $clear}] [dict get $layout height]]
    lassign $inner ix0 iy0 ix1 iy1
    lassign [guard ptap $inner $ring_width $ring_pitch] X0 Y0 X1 Y1

    # tracks, the columns of their heads, and the metal3 jumps between rows
    set labels {}
    foreach item [dict get $layout items] {
        lassign $item band part left right kind data - wide t
        lassign [dict get $track_y $band,$part,$t] edge side
        set y [expr {$edge + $side * $link_width / 2.0}]
        rect metal2 $left [expr {min($edge, $edge + $side * $wide)}] $right [expr {max($edge, $edge + $side * $wide)}]
        switch -- $kind {
            link {
                lassign $data - from to net label
                set heads [list $from $to]
                if {$label ne ""} {
                    set x [expr {($left + $right) / 2.0}]
                    if {[lindex $from 1] == [lindex $to 1]} {
                        set x [expr {$right - [dict get $layout stub] / 2.0}]
                    }
                    lappend labels $label [snap $x] $y
                }
            }
            stub {
                set heads [list [expr {[lindex $data 1 0] == 1 ? [lindex $data 1] : [lindex $data 2]}]]
            }
            pin {
                lassign $data - at label
                set heads [list $at]
                lappend labels $label [expr {$right - [dict get $layout stub] / 2.0}] $y
            }
        }
        foreach at $heads {
            lassign $at r index
            # a row 1 head on a lower track is the far end of a link between rows
            if {$kind eq "link" && $band == 1 && $rows == 2 && $part eq "lower" && $r == 1} {
                set x0 [expr {$index * $pitch}]
                set upper [lsearch -inline -index 4 -all [dict get $layout items] stub]
                set upper [lsearch -inline -index 5 -exact $upper $data]
                lassign [dict get $track_y 1,upper,[lindex $upper 8]] upper_edge upper_side
                set middle [expr {$x0 + $w / 2.0}]
                set jump [expr {min($w, 2 * $link_width)}]
                set xa [expr {$middle - $jump / 2.0}]
                set xb [expr {$middle + $jump / 2.0}]
                rect metal3 $xa $edge $xb $upper_edge
                via_band via2 $xa $xb $edge $side
                via_band via2 $xa $xb $upper_edge $upper_side
                continue
            }
            set x0 [expr {$index * $pitch}]
            set ry [lindex $row_y $r]
            set face [expr {$band == $r ? $ry : $ry + 2 * $head + $body}]
            res_column $x0 [expr {$x0 + $w}] $face $edge $side
        }
    }

    # dummies join the near side of the ring over both heads
    set dummies [dict get $o dummies]
    set inner_left [expr {($dummies - 1) * $pitch + $w}]
    set inner_right [expr {($dummies + [llength $row] - 2 * $dummies) * $pitch}]
    foreach y $row_y {
        foreach ya [list $y [expr {$y + $head + $body}]] {
            rect metal1 $ix0 $ya $inner_left [expr {$ya + $head}]
            rect metal1 $inner_right $ya $ix1 [expr {$ya + $head}]
        }
    }

    set index 1
    foreach port [resarray_ports $o] {
        if {$port eq "VSUB"} {
            port VSUB metal1 $X0 $Y0 $X1 $iy0 $index
        } else {
            set at [lsearch -exact $labels $port]
            lassign [lrange $labels $at+1 $at+2] x y
            port $port metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $index
        }
        incr index
    }
    cell_write $name
    write_text [file join $::oshmatch::build spice $name.spice] [netlist_resarray $name $o]
    set matched {}
    set ports [lrange [resarray_ports $o] 0 end-1]
    for {set group 1} {$group <= [llength [dict get $o groups]]} {incr group} {
        if {[dict get $o wiring] eq "chain"} {
            lappend matched [group_letter $group] [lrange $ports $group-1 $group]
        } else {
            lappend matched [group_letter $group] [lrange $ports [expr {2 * $group - 2}] [expr {2 * $group - 1}]]
        }
    }
    write_text [file join $::oshmatch::build roles $name.tcl] [roles_text $name $matched VSUB pins]
    return $name
}
