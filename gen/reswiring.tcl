# the track plan of a resistor array and its hand wiring model: series
# links on metal2 tracks, widened so that every group carries about the same
# wiring ohms a unit, and the bound that refuses an array whose groups
# cannot be wired alike

namespace eval oshmatch {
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
    # w + 0.155 um. At each end of the temperature range, the least an
    # element keeps of that with low resistors, and the most its wiring
    # grows with the kit's interconnect coefficients (extract/tc.tcl), both
    # against 27 C. Low resistors at -40 C are the lowest point of the
    # specification
    variable res_ends {-40 {0.829 0.982131} 125 {0.891 1.339808}}
    variable res_low [lindex [dict get $res_ends -40] 0]
    # hand wiring spread over the lowest unit: the smallest layout below the
    # goal or within the slack of the least is drawn, and an array whose
    # least is above the bound at either end is refused
    variable res_wiring_goal 0.0005
    variable res_wiring_slack 0.00025
    variable res_wiring_bound 0.0015
}

# the least hand wiring spread that the layout can reach must stay within
# the bound of the lowest unit at both ends of the temperature range; the
# shortest l that holds it is named
proc oshmatch::resarray_check_wiring {caller o} {
    variable res_wiring_bound
    lassign [res_wiring_end] temp share growth
    set least [dict get [resarray_layout $o] least]
    set low [res_unit_bound $o]
    if {$least <= $res_wiring_bound * $low} {
        return
    }
    set w [dict get $o width]
    set count [expr {[dict get $o half] ? 2 : 1}]
    # an element's ohms are linear in its l
    set base [res_element_ohms $w 0]
    set slope [expr {[res_element_ohms $w 1] - $base}]
    set element [expr {(($least / $res_wiring_bound) / ($share * $count) - $base) / $slope}]
    set step [expr {$count * [rule grid]}]
    set shortest [expr {$step * ceil($count * $element / $step - 1e-6)}]
    error "$caller: -l [dict get $o l] gives a unit of [format %.0f [expr {$low * $growth}]] ohm at the lowest corner and [fmt $temp] C, where the wiring of -groups {[dict get $o groups]} differs by [format %.2f [expr {$least * $growth}]] ohm a unit between groups ([format %.2f $least] ohm at 27 C), more than [fmt [expr {100 * $res_wiring_bound}]] %; allowed [fmt $shortest] um or more"
}

# the least ohms of one unit over the specification's corners
proc oshmatch::res_unit_low {o} {
    variable res_low
    set count [expr {[dict get $o half] ? 2 : 1}]
    return [expr {$res_low * $count * [res_element_ohms [dict get $o width] [res_element_l $o]]}]
}

# the end of the temperature range where the lowest unit is smallest against
# the growth of its wiring: {temp share growth}, share being that unit over
# the growth, as a fraction of the unit at tt and 27 C
proc oshmatch::res_wiring_end {} {
    variable res_ends
    set worst {}
    foreach {temp pair} $res_ends {
        lassign $pair unit growth
        set share [expr {$unit / $growth}]
        if {![llength $worst] || $share < [lindex $worst 1]} {
            set worst [list $temp $share $growth]
        }
    }
    return $worst
}

# the unit ohms at 27 C that the wiring bound is judged against: the lowest
# unit at the binding end over the growth of the wiring there
proc oshmatch::res_unit_bound {o} {
    set count [expr {[dict get $o half] ? 2 : 1}]
    return [expr {[lindex [res_wiring_end] 1] * $count * [res_element_ohms [dict get $o width] [res_element_l $o]]}]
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
    set enough [expr {min($res_wiring_bound * [res_unit_bound $o], max($res_wiring_goal * $low, $least + $res_wiring_slack * $low))}]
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
