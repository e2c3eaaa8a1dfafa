# unit res_high_po array: elements side by side in rows, groups centred on
# the middle of every row, dummies at both row ends, series links on metal2
# tracks above and below the rows, widened so that every group carries
# about the same wiring ohms a unit

namespace eval oshmatch {
    variable res_widths {0.69 1.41 2.85 5.73}
    # magic reports the body and 0.08 um into each head as the kit's l
    variable res_head_extra 0.16
    variable res_gap 0.6
    variable link_width 0.8
    variable res_widest 16.0
    variable track_space 0.3
    # sheet ohms and ohms a cut of the tech file's extraction, cut size and
    # spacing in um
    variable res_sheet
    array set res_sheet {metal1 0.125 metal2 0.125 metal3 0.047}
    variable res_via
    array set res_via {via2 3.41}
    variable res_cut
    array set res_cut {via2 {0.2 0.2}}
    # the kit's res_high_po at tt and 27 C: a body of 325 ohm/sq over
    # l + 0.247 um and w - 0.001 um, and heads of 345.83 ohm um over
    # w + 0.155 um. At ff with low resistors and -40 C, the lowest point of
    # the specification, an element keeps 0.829 of that or more
    variable res_low 0.829
    # hand wiring spread over the lowest unit: the smallest layout below the
    # goal or within the slack of the least is drawn, and an array whose
    # least is above the bound is refused
    variable res_wiring_goal 0.0005
    variable res_wiring_slack 0.00025
    variable res_wiring_bound 0.0015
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

# the least hand wiring spread that the layout can reach must stay within
# the bound of the lowest unit; the shortest l that holds it is named
proc oshmatch::resarray_check_wiring {caller o} {
    variable res_wiring_bound
    variable res_low
    set least [dict get [resarray_layout $o] least]
    set low [res_unit_low $o]
    if {$least <= $res_wiring_bound * $low} {
        return
    }
    set w [dict get $o width]
    set count [expr {[dict get $o half] ? 2 : 1}]
    # an element's ohms are linear in its l
    set base [res_element_ohms $w 0]
    set slope [expr {[res_element_ohms $w 1] - $base}]
    set element [expr {(($least / $res_wiring_bound) / ($res_low * $count) - $base) / $slope}]
    set step [expr {$count * [rule grid]}]
    set shortest [expr {$step * ceil($count * $element / $step - 1e-6)}]
    error "$caller: -l [dict get $o l] gives a unit of [format %.0f $low] ohm at the lowest corner, where the wiring of -groups {[dict get $o groups]} differs by [format %.2f $least] ohm a unit between groups, more than [fmt [expr {100 * $res_wiring_bound}]] %; allowed [fmt $shortest] um or more"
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

# the least ohms of one unit over the specification's corners
proc oshmatch::res_unit_low {o} {
    variable res_low
    set count [expr {[dict get $o half] ? 2 : 1}]
    return [expr {$res_low * $count * [res_element_ohms [dict get $o width] [res_element_l $o]]}]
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

# the series paths: each {pin elements pin}, elements {row index} in order.
# A group's elements are taken row by row, left to right in one row and right
# to left in the next; a chain takes its groups in the order given, each
# starting from the end where the one before it stopped
proc oshmatch::resarray_paths {o} {
    dict with o {}
    set row [resarray_row $o]
    set places [dict create]
    set index 0
    foreach group $row {
        if {$group} {
            dict lappend places $group $index
        }
        incr index
    }
    set paths {}
    set forward 1
    set row_order [indices $rows]
    for {set group 1} {$group <= [llength $groups]} {incr group} {
        set elements {}
        foreach r $row_order {
            set order [dict get $places $group]
            if {!$forward} {
                set order [lreverse $order]
            }
            foreach index $order {
                lappend elements [list $r $index]
            }
            set forward [expr {!$forward}]
        }
        if {$wiring eq "chain"} {
            set row_order [lreverse $row_order]
        } else {
            set forward 1
        }
        lappend paths $elements
    }
    if {$wiring eq "separate"} {
        return [lmap elements $paths group [indices [llength $groups]] {
            list [group_letter [expr {$group + 1}]]1 $elements [group_letter [expr {$group + 1}]]2
        }]
    }
    return [list [list TOP [concat {*}$paths] BOT]]
}

# the connections of every path: each head gets one via to a metal2 track.
# Returns links {band from to net label} with from and to {row index}, pins
# {band at name}, and the net on each side of every element in path order
proc oshmatch::resarray_wiring {o} {
    dict with o {}
    set links {}
    set pins {}
    set nets {}
    set taps [resarray_taps $o]
    set node 0
    foreach path [resarray_paths $o] {
        lassign $path first elements last
        # start on the side that reaches the band between the rows when the
        # path changes row
        set run 0
        foreach element $elements {
            if {[lindex $element 0] != [lindex $elements 0 0]} {
                break
            }
            incr run
        }
        set r [lindex $elements 0 0]
        set band [expr {$rows == 2 && $run < [llength $elements] && $run % 2 == 0 ? $r + 1 : $r}]
        lappend pins [list $band [lindex $elements 0] $first]
        set net $first
        set count 0
        set segment 0
        set sizes [lmap count_k $groups {expr {$count_k * ($half ? 2 : 1)}}]
        foreach element $elements next [lrange $elements 1 end] {
            lassign $element r index
            if {$band != $r && $band != $r + 1} {
                error "resarray_wiring: element $element cannot be reached from band $band"
            }
            set exit [expr {$band == $r ? $r + 1 : $r}]
            incr count
            if {$next eq ""} {
                lappend nets [list $element $net $last]
                lappend pins [list $exit $element $last]
                break
            }
            # a chain's tap sits on the link between two groups
            set label ""
            if {$wiring eq "chain" && $count == [lindex $sizes $segment]} {
                set label [lindex $taps $segment]
                incr segment
                set count 0
                set out $label
            } else {
                set out n[incr node]
            }
            lappend nets [list $element $net $out]
            lappend links [list $exit $element $next $out $label]
            set net $out
            set band $exit
        }
    }
    return [dict create links $links pins $pins nets $nets]
}

# each span {left right} on the first track free of it, taken in order of
# rank and then of left edge; returns the track of each span and the count
# of tracks
proc oshmatch::assign_tracks {spans {ranks ""}} {
    variable track_space
    if {$ranks eq ""} {
        set ranks [lrepeat [llength $spans] 0]
    }
    set taken {}
    set tracks [lrepeat [llength $spans] 0]
    set keys [lmap span $spans rank $ranks k [indices [llength $spans]] {
        list $k $rank [units [lindex $span 0]]
    }]
    foreach key [lsort -real -index 1 [lsort -integer -index 2 $keys]] {
        set k [lindex $key 0]
        lassign [lindex $spans $k] left right
        set chosen -1
        set t 0
        foreach used $taken {
            set free 1
            foreach span $used {
                lassign $span a b
                if {$left < $b + $track_space - 1e-9 && $a < $right + $track_space - 1e-9} {
                    set free 0
                    break
                }
            }
            if {$free} {
                set chosen $t
                break
            }
            incr t
        }
        if {$chosen < 0} {
            set chosen [llength $taken]
            lappend taken {}
        }
        lset taken $chosen [concat [lindex $taken $chosen] [list [list $left $right]]]
        lset tracks $k $chosen
    }
    return [list $tracks [llength $taken]]
}

# where everything goes. Elements stand on a pitch of width plus res_gap.
# Each band of tracks holds one part, or two in the band between the rows:
# the lower part for heads of row 0, the upper for row 1. A link from row 0
# to row 1 runs on a lower track to the x of its row 1 head and rises there
# on metal3 to a stub on an upper track. Items are
# {band part left right kind data length width track}, kind link, stub or
# pin, length the run between its heads' middles, or from a pin's head to
# its label. A track's edge that faces its heads is at {edge side}: the
# track spreads from there by side times its width, and every via sits in
# the link_width next to that edge
proc oshmatch::resarray_layout {o} {
    variable res_gap
    variable link_width
    dict with o {}
    set pitch [expr {$width + $res_gap}]
    set stub $::oshmatch::res_stub
    set plan [resarray_wiring $o]

    set items {}
    foreach link [dict get $plan links] {
        lassign $link band from to net label
        set xs [list [expr {[lindex $from 1] * $pitch}] [expr {[lindex $to 1] * $pitch}]]
        set left [tcl::mathfunc::min {*}$xs]
        set right [expr {[tcl::mathfunc::max {*}$xs] + $width}]
        set length [expr {abs([lindex $to 1] - [lindex $from 1]) * $pitch}]
        # a tap sits halfway between its heads, so that the link is shared
        # by the groups on either side, or past the right head when they
        # stand one above the other
        if {$label ne "" && $right - $left < $pitch + $width - 1e-9} {
            set right [expr {$right + $stub}]
        }
        set sides [lsort -unique [list [lindex $from 0] [lindex $to 0]]]
        if {$band == 1 && $rows == 2 && [llength $sides] == 2} {
            set upper [expr {[lindex $from 0] == 1 ? $from : $to}]
            set x [expr {[lindex $upper 1] * $pitch}]
            lappend items [list $band lower $left $right link $link $length]
            lappend items [list $band upper $x [expr {$x + $width}] stub $link 0.0]
        } else {
            set part [expr {$band == 1 && $rows == 2 && $sides == 1 ? "upper" : "lower"}]
            lappend items [list $band $part $left $right link $link $length]
        }
    }
    foreach pin [dict get $plan pins] {
        lassign $pin band at name
        set part [expr {$band == 1 && $rows == 2 && [lindex $at 0] == 1 ? "upper" : "lower"}]
        set x [expr {[lindex $at 1] * $pitch}]
        lappend items [list $band $part $x [expr {$x + $width + $stub}] pin $pin [expr {$pitch / 2.0}]]
    }

    # a rank for each item: the units of the smallest group it serves
    set row [resarray_row $o]
    set ranks [lmap item $items {
        set data [lindex $item 5]
        set heads [expr {[lindex $item 4] eq "pin" ? [list [lindex $data 1]] : [lrange $data 1 2]}]
        tcl::mathfunc::min {*}[lmap at $heads {lindex $groups [lindex $row [lindex $at 1]]-1}]
    }]

    # tracks taken left to right, or for the smallest groups first, so that
    # their columns stay short; widths of three kinds: every track at
    # link_width twice; every link as many link_widths wide as it is
    # pitches long; and every link the same ohms with its columns, every pin
    # half of it, until no width moves
    set geometry [dict create pitch $pitch body [expr {[res_element_l $o] - $::oshmatch::res_head_extra}] \
        head [res_head] stub $stub]
    set plain [lrepeat [llength $items] [expr {2 * $link_width}]]
    set scaled [lmap item $items {
        expr {max(1, round([lindex $item 6] / $pitch)) * $link_width}
    }]
    set candidates {}
    foreach order [list [lrepeat [llength $items] 0] $ranks] {
        lassign [resarray_tracks $o $items $order] tracks counts
        dict set geometry counts $counts
        foreach widths [list $plain $scaled $scaled] kind {plain scaled balanced} {
            for {set pass 0} {$pass < 20} {incr pass} {
                set placed [lmap item $items width $widths t $tracks {concat $item $width $t}]
                set layout [resarray_place $o [dict merge $geometry [dict create items $placed]]]
                if {$kind ne "balanced"} {
                    break
                }
                set next [resarray_widths $o $layout]
                if {$next eq $widths} {
                    break
                }
                set widths $next
            }
            lappend candidates [list [resarray_spread $o $layout] [dict get $layout height] $layout]
        }
    }

    # the lowest whose spread is below the goal, or near the least
    variable res_wiring_goal
    variable res_wiring_slack
    variable res_wiring_bound
    set least [tcl::mathfunc::min {*}[lmap candidate $candidates {lindex $candidate 0}]]
    set low [res_unit_low $o]
    set enough [expr {min($res_wiring_bound * $low, max($res_wiring_goal * $low, $least + $res_wiring_slack * $low))}]
    foreach candidate [lsort -real -index 1 $candidates] {
        lassign $candidate spread - layout
        if {$spread <= $enough + 1e-9} {
            break
        }
    }
    set count [llength $row]
    return [dict merge $layout [dict create span [expr {$count * $pitch - $res_gap}] nets [dict get $plan nets] \
        spread $spread least $least]]
}

# the track of each item in its part of its band, and the count of tracks
# of each part
proc oshmatch::resarray_tracks {o items ranks} {
    set counts [dict create]
    set tracks [lrepeat [llength $items] 0]
    for {set band 0} {$band <= [dict get $o rows]} {incr band} {
        foreach part {lower upper} {
            set mine {}
            set k 0
            foreach item $items {
                if {[lindex $item 0] == $band && [lindex $item 1] eq $part} {
                    lappend mine $k
                }
                incr k
            }
            lassign [assign_tracks [lmap k $mine {lrange [lindex $items $k] 2 3}] \
                [lmap k $mine {lindex $ranks $k}]] chosen count
            dict set counts $band,$part $count
            foreach k $mine t $chosen {
                lset tracks $k $t
            }
        }
    }
    return [list $tracks $counts]
}

# hand ohms a unit, most less least over the groups
proc oshmatch::resarray_spread {o layout} {
    set each [lmap ohms [resarray_wiring_ohms $o $layout] units [dict get $o groups] {
        expr {$ohms / $units}
    }]
    return [expr {[tcl::mathfunc::max {*}$each] - [tcl::mathfunc::min {*}$each]}]
}

# heights bottom to top: band 0, row 0, band 1, .., band rows. Band 0
# counts its tracks down from row 0, the upper part of the middle band
# down from row 1, the others up from the row below
proc oshmatch::resarray_place {o layout} {
    variable track_space
    set clear $::oshmatch::res_clear
    set rows [dict get $o rows]
    set counts [dict get $layout counts]
    set heights [dict create]
    foreach item [dict get $layout items] {
        lassign $item band part - - - - - width t
        set key $band,$part,$t
        if {![dict exists $heights $key] || [dict get $heights $key] < $width} {
            dict set heights $key $width
        }
    }
    set y 0.0
    set row_y {}
    set track_y [dict create]
    for {set band 0} {$band <= $rows} {incr band} {
        set n 0
        set sum 0.0
        foreach part {lower upper} {
            for {set t 0} {$t < [dict get $counts $band,$part]} {incr t} {
                set sum [expr {$sum + [dict get $heights $band,$part,$t]}]
                incr n
            }
        }
        set top [expr {$y + ($n ? 2 * $clear + $sum + ($n - 1) * $track_space : $clear)}]
        if {$band == 0} {
            set edge [expr {$top - $clear}]
            set side -1
        } else {
            set edge [expr {$y + $clear}]
            set side 1
        }
        for {set t 0} {$t < [dict get $counts $band,lower]} {incr t} {
            dict set track_y $band,lower,$t [list $edge $side]
            set edge [expr {$edge + $side * ([dict get $heights $band,lower,$t] + $track_space)}]
        }
        set edge [expr {$top - $clear}]
        for {set t 0} {$t < [dict get $counts $band,upper]} {incr t} {
            dict set track_y $band,upper,$t [list $edge -1]
            set edge [expr {$edge - [dict get $heights $band,upper,$t] - $track_space}]
        }
        set y $top
        if {$band < $rows} {
            lappend row_y $y
            set y [expr {$y + 2 * [dict get $layout head] + [dict get $layout body]}]
        }
    }
    return [dict merge $layout [dict create row_y $row_y track_y $track_y height $y]]
}

# the y of the face of a head that looks at a band
proc oshmatch::res_face {layout r band} {
    set y [lindex [dict get $layout row_y] $r]
    if {$band == $r} {
        return $y
    }
    return [expr {$y + 2 * [dict get $layout head] + [dict get $layout body]}]
}

# ohms of one item that do not lie along its track: the metal1 columns of
# its heads and, for a link between rows, the metal3 jump and its vias
proc oshmatch::res_item_fixed {o layout item} {
    variable link_width
    variable res_sheet
    variable res_via
    lassign $item band part left right kind data length width t
    set w [dict get $o width]
    set track_y [dict get $layout track_y]
    lassign [dict get $track_y $band,$part,$t] edge side
    set middle [expr {$edge + $side * $link_width / 2.0}]
    switch -- $kind {
        pin {
            set heads [list [lindex $data 1]]
        }
        stub {
            return 0.0
        }
        default {
            set heads [lrange $data 1 2]
        }
    }
    set ohms 0.0
    foreach at $heads {
        lassign $at r index
        if {$kind eq "link" && $part eq "lower" && $band == 1 && [dict get $o rows] == 2 && $r == 1} {
            # up the jump to the stub, and down the row 1 head's column
            set stub [lsearch -inline -index 4 -all [dict get $layout items] stub]
            set stub [lsearch -inline -index 5 -exact $stub $data]
            lassign [dict get $track_y 1,upper,[lindex $stub 8]] upper_edge upper_side
            set upper [expr {$upper_edge + $upper_side * $link_width / 2.0}]
            set jump [expr {min($w, 2 * $link_width)}]
            set ohms [expr {$ohms + $res_sheet(metal3) * abs($upper - $middle) / $jump \
                + 2 * $res_via(via2) / [via_cuts via2 $jump]}]
            set ohms [expr {$ohms + $res_sheet(metal1) * abs($upper - [res_face $layout 1 1]) / $w}]
            continue
        }
        set ohms [expr {$ohms + $res_sheet(metal1) * abs($middle - [res_face $layout $r $band]) / $w}]
    }
    return $ohms
}

# cuts that magic counts in a via band across a run of the given length
proc oshmatch::via_cuts {layer run} {
    variable link_width
    variable res_cut
    lassign $res_cut($layer) size space
    set inset $::oshmatch::res_inset
    set across [expr {int(($run - 2 * $inset - $size) / ($size + $space) + 1e-9) + 1}]
    set along [expr {int(($link_width - 2 * $inset - $size) / ($size + $space) + 1e-9) + 1}]
    return [expr {$across * $along}]
}

# the widths that give every link the same ohms as the lowest link or
# twice pin can reach at link_width, and every pin half of that
proc oshmatch::resarray_widths {o layout} {
    variable link_width
    variable res_sheet
    variable res_widest
    set items [dict get $layout items]
    set target ""
    set fixed {}
    foreach item $items {
        lassign $item - - - - kind - length
        set ohms [res_item_fixed $o $layout $item]
        lappend fixed $ohms
        if {$kind eq "stub" || $length == 0} {
            continue
        }
        set least [expr {$res_sheet(metal2) * $length / $link_width + $ohms}]
        if {$kind eq "pin"} {
            set least [expr {2 * $least}]
        }
        if {$target eq "" || $least < $target} {
            set target $least
        }
    }
    set widths {}
    foreach item $items ohms $fixed {
        lassign $item - - - - kind - length
        set share [expr {$kind eq "pin" ? $target / 2.0 : $target}]
        if {$kind eq "stub" || $length == 0} {
            lappend widths $link_width
        } elseif {$share - $ohms <= $res_sheet(metal2) * $length / $res_widest} {
            lappend widths $res_widest
        } else {
            set width [expr {$res_sheet(metal2) * $length / ($share - $ohms)}]
            lappend widths [expr {max($link_width, [rule grid] * ceil($width / [rule grid] - 1e-6))}]
        }
    }
    return $widths
}

# the hand ohms of each group's wiring outside its heads: tracks, their
# columns, and the jumps between rows; a chain's tap link is shared by the
# groups on either side
proc oshmatch::resarray_wiring_ohms {o {layout ""}} {
    variable res_sheet
    if {$layout eq ""} {
        set layout [resarray_layout $o]
    }
    set groups [dict get $o groups]
    set row [resarray_row $o]
    set ohms [lrepeat [llength $groups] 0.0]
    foreach item [dict get $layout items] {
        lassign $item - - - - kind data length width
        if {$kind eq "stub"} {
            continue
        }
        set value [expr {[res_item_fixed $o $layout $item] + $res_sheet(metal2) * $length / $width}]
        set heads [expr {$kind eq "pin" ? [list [lindex $data 1]] : [lrange $data 1 2]}]
        foreach at $heads {
            set group [lindex $row [lindex $at 1]]
            lset ohms $group-1 [expr {[lindex $ohms $group-1] + $value / [llength $heads]}]
        }
    }
    return $ohms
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
